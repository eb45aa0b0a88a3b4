# Balun and band filter: amplitude, second attempt

## Design

The first cut differentiated the pg lobe in the band filter (27 fF into 300 ohm) and then amplified the spikes in a source-coupled pair. Half of the differentiator current went into the pair input capacitance, and the spikes had to stay short enough for the centre frequency, so bin carried only 81 mV pp from a 317 mV lobe (output_chain, tt, schematic).

The second attempt moves the differentiation behind the input device.

- The band filter now couples the whole lobe to bin through 170 fF into 850 ohm (corner 1.0 GHz), so bin carries 0.88 of pg at high frequency.
- Each side of the pair has its own 0.96 mA sink, and the two sources meet only through a 60 fF MIM. The pair current is then the derivative of bin, with a time constant of R_L times the source capacitance (MIM, sink and source junctions). It is 67 ps from bin to the pair output at tt (output_ac, tt, schematic), against 21 ps from pg to the pair output for the first cut's differentiator and pair together. This is a continuous-time equaliser taken to its limit, with no source resistor, because the signal has no DC content to keep.
- The source followers are now flipped voltage followers. A pMOS source fixes the follower current (1.6 mA at tt), and a shunt nMOS takes the load current under local feedback. A 0.4 V level shift (7.3 kohm with a 1 pF bypass) keeps the follower saturated over the supply range. The follower gain into the 100 ohm branch is 0.85 at 1 GHz against 0.63 for the plain follower (output_ac, tt, schematic), with less current.
- nbias carries 1 pF, because the sinks of both stages share it and their drains swing.

## Bench changes

The output_chain lobes now have the edges of the pulse generator (pulse_burst at tt, schematic): 33 ps leading and 48 ps trailing for N = 1, and 50 ps between lobes inside a burst (10-90 % times). With these edges the first cut gives 36.5 mV at N = 1 instead of 41.6 mV, which matches the 36.6 mV of the whole macro. The corners of the development configuration carry the lobe currents and edges that pulse_burst gives there:

| Corner | ihigh | ilow | Leading, trailing edge |
|---|---|---|---|
| tt | 2.28 mA | 1.195 mA | 33 ps, 48 ps |
| ss_cold (ss, -40 C, 1.62 V, rc high) | 2.14 mA | 1.10 mA | 38 ps, 52 ps |
| ss_hot (ss, 85 C, 1.62 V, rc high) | 1.99 mA | 0.94 mA | 36 ps, 61 ps |
| ff_hot (ff, 85 C, 1.98 V, rc low) | 2.00 mA | 1.20 mA | 31 ps, 49 ps |

## Results

All figures are output_chain and output_ac, schematic, D = 110 ps unless the row says otherwise. The shift of the centre frequency between tt_rc_high and tt_rc_low is 7.9 % (3.34 and 3.62 GHz), against 6.1 % for the first cut on the same bench.

| Corner | N = 1 high | N = 1 low | Ratio N = 1 | N = 8 high | N = 8 low | Ratio N = 8 | f_c N = 1 | f_c N = 8 | -10 dB ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 98.0 mV | 51.9 mV | 1.89 | 178.0 mV | 95.5 mV | 1.86 | 3.48 GHz | 4.47 GHz | 0.26 |
| tt, D = 95 ps | 97.8 mV | 51.8 mV | 1.89 | 176.6 mV | 94.7 mV | 1.87 | 3.77 GHz | 5.14 GHz | 0.27 |
| ss_cold | 116.3 mV | 61.4 mV | 1.90 | 209.0 mV | 115.8 mV | 1.80 | 3.37 GHz | 4.47 GHz | 0.25 |
| ss_hot | 97.9 mV | 47.2 mV | 2.08 | 166.0 mV | 87.8 mV | 1.89 | 3.02 GHz | 4.44 GHz | 0.27 |
| ff_hot | 56.5 mV | 34.2 mV | 1.65 | 102.0 mV | 61.9 mV | 1.65 | 3.46 GHz | 4.47 GHz | 0.26 |
| tt_rc_high | 123.5 mV | 65.8 mV | 1.88 | 221.7 mV | 120.9 mV | 1.83 | 3.34 GHz | 4.46 GHz | 0.27 |
| tt_rc_low | 73.3 mV | 38.7 mV | 1.90 | 135.0 mV | 71.7 mV | 1.88 | 3.62 GHz | 4.47 GHz | 0.26 |

The balun takes 9.57 mW and the filter 0.34 mW at tt (first cut 10.40 mW and 0.35 mW). The crossings gave 55.1 mV at ff with 85 C and 1.62 V, 70.5 mV at ss with low res and cap and 96.8 mV at ff with high res and cap (N = 1 high), with ratios from 1.63 to 1.95.

The output stages show no peaking in their gain up to 100 GHz at tt, ss_cold, ss_hot, ff_hot and the three crossings (follower_peak_db = 0). The drive impedance seen from txp with the loads removed is 117 ohm at 4 GHz and 155 ohm at 10 GHz at tt, and it has a broad maximum of 197 to 264 ohm near 15 to 23 GHz, which the 150 ohm branch damps. The loop was not opened to measure its phase margin.

## Points tried

Apart from the first cut and the scaled rows, each point was sized by a Nelder-Mead search over the sizes on output_chain. The targets were f_c at least 3.45 GHz at tt, a shift of at most 8 % unless noted, ratios within 1.45 to 2.35 and a balun power of at most 11.9 mW, and the search maximised the smallest N = 1 high amplitude over ss_cold, ss_hot and ff_hot.

| Point | Balun power | tt | ss_hot | ff_hot | f_c tt | Shift |
|---|---|---|---|---|---|---|
| first cut | 10.40 mW | 36.5 mV | 31.5 mV | 20.3 mV | 3.45 GHz | 6.1 % |
| differentiating pair, plain followers, searched at tt only | 11.74 mW | 81.3 mV | 56.5 mV | 47.6 mV | 3.45 GHz | 16 % |
| differentiating pair, plain followers | 11.19 mW | 55.8 mV | 56.9 mV | 35.9 mV | 3.42 GHz | 5.8 % |
| with flipped voltage followers | 10.19 mW | 89.6 mV | 81.7 mV | 53.5 mV | 3.45 GHz | 8.0 % |
| with the nbias capacitor (ss_hot f_c 2.30 GHz) | 9.83 mW | 100.3 mV | 94.0 mV | 59.2 mV | 3.45 GHz | 8.0 % |
| submitted | 9.57 mW | 98.0 mV | 97.9 mV | 56.5 mV | 3.48 GHz | 7.9 % |
| submitted, currents -20 % | 7.89 mW | 92.7 mV | | 49.7 mV | 3.48 GHz | 8.3 % |
| submitted, currents +20 % | 11.20 mW | 101.7 mV | | 59.6 mV | 3.45 GHz | 8.1 % |
| shift up to 10 % | 9.85 mW | 104.9 mV | 97.6 mV | 62.7 mV | 3.46 GHz | 9.7 % |
| f_c at least 3.8 GHz at tt, start point, not searched | 9.60 mW | 63.7 mV | 69.3 mV | 34.9 mV | 3.81 GHz | 10.0 % |
| f_c at least 3.8 GHz at tt | 9.99 mW | 49.9 mV | 54.0 mV | 27.9 mV | 3.81 GHz | 8.0 % |

## What did not work

- A wider pair in the differentiating topology (40 and 60 um against 20 um) lost 4 % and 14 % of amplitude, because the gate-source capacitance of XM7 loads its source to AC ground and lowers the pole of the differentiator.
- Smaller sinks (30 uA/um) with the same MIM lost a third of the amplitude at the same f_c. The sink drain capacitance adds to the differentiating capacitance, so it has to be replaced by more MIM.
- AC coupling the flipped voltage followers from the pair drains, with a replica bias for their gates, cost 7 % at tt and gained nothing at ff_hot.
- More current buys little once f_c is held (table above), because the pair time constant is bounded by the load pole R_L C_L.
- The search with f_c floors only at tt clipped at ss_hot (balun-source-swing.md).

## Limits

80 mV at every corner is out of reach in this topology. ff_hot is the weakest corner at 0.58 of tt, so 80 mV there needs about 140 mV at tt, 1.4 times the submitted point.

- The amplitude scales with R_pg, R_L and the source capacitance, a res_high_po, a res_generic_po and a MIM. tt_rc_low gives 0.59 of tt_rc_high (first cut 0.47). At ff_hot the lobe is also 2.00 mA instead of 2.28 mA, and the hot follower keeps 0.70 of the pair swing against 0.78 at tt.
- The centre frequency sets the bandwidth. At tt the pair swing is 402 mV pp from a 294 mV lobe, and a larger R_L or MIM lowers the pair poles and f_c together. Relaxing the shift to 10 % gains 7 % at tt and 11 % at ff_hot.
- The output keeps 0.24 of the pair swing at tt, 0.78 in the followers and then 0.31 through the 100 ohm divider and the pad capacitance. The divider alone allows at most 0.33.

## Centre frequency against D

With the measured lobe edges, an ideal differentiator gives only 3.93 GHz at D = 110 ps, and 3.74 GHz once the pad (16.7 GHz), follower and pg poles are included (numpy model of trapezoidal lobes through first-order poles). The submitted chain gives 3.48 GHz at 110 ps, 3.77 GHz at 95 ps, 3.88 GHz at 90 ps and 3.98 GHz at 85 ps at tt (output_chain, schematic). The first cut gives 3.45 and 3.75 GHz at 110 and 95 ps. Reaching 4.0 GHz therefore needs D of about 85 ps, below the 91 ps that code 31 gives at tt (dl_core-tap-windows.md), so neither chain can be trimmed to 4.0 GHz as the plan stands. A stronger high-pass in the filter raises f_c, but it moves f_c with the res and cap corners and costs half of the amplitude at the same shift (last rows of the table above).
