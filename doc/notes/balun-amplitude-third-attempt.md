# Output chain: amplitude, third attempt

## Design

The second attempt left the amplitude proportional to I R_pg R_L C_s, with the lobe current I from the fixed iref and C_s a MIM. All four moved with the res and cap corners, so tt_rc_low gave 0.59 of tt_rc_high, and ff (85 C, 1.98 V, low res and cap) gave 56.5 mV against 98.0 mV at tt (output_chain, schematic). Runs of output_chain with the lobe forced to scale as 1/R_pg and C_s held at its tt value showed that the passives made most of that spread. The rest came from temperature. At 85 C the pulse generator delivers about 12 % less lobe current, and the hot follower keeps 0.74 of the pair swing at ff against 0.83 at tt.

The third attempt keeps the topology of the second (coupling filter, differentiating pair, flipped voltage followers) and changes how the amplitude is referenced.

- **Lobe reference.** pg_cascode now holds a beta multiplier: XMB1 and XMB2 (area ratio 8, weak inversion) with R_B = 13.8 kohm of res_high_po and a pMOS mirror. Its current is I_B = n V_T ln 8 / R_B, and the voltage across R_B is 72.8 mV at tt. The replica currents that set the lobes (casn and casp) are now half from nref and half from I_B. The I_B half makes its share of the lobe voltage I R_pg a ratio of two res_high_po resistors times kT/q. It rises with temperature, which offsets the hot loss of the pulse generator.
- **Start-up.** The multiplier also rests at zero current. XMS1 pulls the mirror gate down while st is high. st is held up by two long pMOS in series (under 1 uA) and pulled down by the weak XMS3 only once the strong-inversion copy nptat is near its final level. A single pull-up with a strong XMS3 let the start-up either stop early (0.9 us to settle at ss) or leak into the mirror at 1.98 V (I_B 15 % high at ss with 1.98 V), so both devices were resized.
- **Lobe size.** The replica currents are 1.3 times those of the second attempt (70 and 64 uA at tt), which gives a 2.87 mA sink lobe and 370 mV at pg at tt (pulse_burst, schematic). This is the gain step. It costs no bandwidth, whereas a larger pair load or more pair current lowers f_c or clips the pair sources.
- **C_s from gate oxide.** The pair sources meet through two 40 um by 0.5 um pfet_01v8 gate capacitors in series. Their shared well and diffusion node csmid sits at vdd through 29 kohm, and the gates rest near 0.25 V, so both channels stay inverted at every corner. The gate capacitance of a 10 by 10 um nfet_01v8 moves by less than 1 % over tt, ss and ff, where the MIM moves by 13.6 % either way (scratch deck, schematic). The differentiator time constant R_L C_s now moves with R_L alone. The well to substrate capacitance of csmid (about 10 fF, estimate) is not modelled. It is a common-mode load only.
- **vr at 0.7 vdd.** The larger bin swing pushed the pair sources of the second attempt to 0.085 V at ss with 85 C and 1.62 V, and f_c there fell from 3.02 to 2.73 GHz at D = 110 ps. vr at 0.7 vdd (was 0.655) restores 2.94 GHz and 3.36 GHz at ss (-40 C).
- **Follower loops.** The shunt gates of the flipped voltage followers are now the ports hn and hp of balun, joined to gn and gp in hutch_pulse, so that the loop bench can open each loop.

| Quantity | Referenced to | Moves with |
|---|---|---|
| lobe current | half iref (nref), half n V_T ln 8 / R_B | half the res corner, half temperature (PTAT) |
| pg lobe I R_pg | half iref R_pg, half (R_pg / R_B) n V_T ln 8 | half the res corner |
| bin against pg | C_d against the pair input, R_f C_d corner near 1.1 GHz | 0.85 to 0.89 at 4 GHz |
| pair gain at f_c | R_L C_s, with C_s gate oxide | R_L (res_generic_po) |
| follower gain | flipped voltage follower, sources from nref | 0.74 (ff) to 0.86 (ss) |
| output divider | 100 ohm poly against the 50 ohm load and pad | 0.28 to 0.35 |

The amplitude still rests on R_L and on half of R_pg. A differentiator needs an absolute time constant, and the only one on this chip that follows neither the res corner nor temperature is the clock period.

## Results

### Block benches

Lobe currents and edges from pulse_burst (schematic, with the new pg_cascode, D = 110 ps taps) at each case, run through output_chain (schematic, D = 110 ps). Amplitudes are differential peak-to-peak at the 50 ohm loads. Power is the balun and the filter at rest.

| Case | Lobe high | Edges | N = 1 high | N = 1 low | N = 8 high | N = 8 low | Ratio N = 1, N = 8 | f_c N = 1 | f_c N = 8 | BW ratio | Balun, filter |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.87 mA | 34, 46 ps | 134.1 mV | 69.3 mV | 238.5 mV | 127.0 mV | 1.93, 1.88 | 3.46 GHz | 4.47 GHz | 0.264 | 9.73, 0.34 mW |
| ss (-40 C, 1.62 V, high res and cap) | 2.44 mA | 39, 51 ps | 133.3 mV | 69.0 mV | 232.8 mV | 130.2 mV | 1.93, 1.79 | 3.39 GHz | 4.46 GHz | 0.260 | 7.15, 0.25 mW |
| ff (85 C, 1.98 V, low res and cap) | 2.79 mA | 31, 46 ps | 94.5 mV | 56.0 mV | 167.0 mV | 100.6 mV | 1.69, 1.66 | 3.45 GHz | 4.47 GHz | 0.266 | 14.10, 0.47 mW |
| ss, 85 C, 1.62 V, high res and cap | 2.08 mA | 37, 65 ps | 99.6 mV | 47.7 mV | 169.2 mV | 90.0 mV | 2.09, 1.88 | 3.01 GHz | 4.43 GHz | 0.284 | 8.29, 0.24 mW |
| ss, -40 C, 1.98 V, high res and cap | 2.75 mA | 33, 44 ps | 173.6 mV | 94.8 mV | 301.3 mV | 170.5 mV | 1.83, 1.77 | 3.48 GHz | 4.47 GHz | 0.260 | 11.29, 0.38 mW |
| ff, 85 C, 1.62 V, low res and cap | 2.30 mA | 36, 54 ps | 70.3 mV | 38.8 mV | 133.4 mV | 74.3 mV | 1.81, 1.79 | 3.33 GHz | 4.46 GHz | 0.274 | 8.65, 0.31 mW |
| ss, -40 C, 1.62 V, low res and cap | 2.74 mA | 38, 46 ps | 107.4 mV | 52.0 mV | 199.3 mV | 99.0 mV | 2.06, 2.01 | 3.68 GHz | 4.49 GHz | 0.261 | 7.58, 0.34 mW |
| ff, 85 C, 1.98 V, high res and cap | 2.40 mA | 33, 51 ps | 115.4 mV | 69.8 mV | 202.3 mV | 127.3 mV | 1.65, 1.59 | 3.17 GHz | 4.44 GHz | 0.265 | 13.15, 0.35 mW |
| tt, high res and cap | 2.69 mA | 35, 48 ps | 145.4 mV | 76.9 mV | 255.1 mV | 141.6 mV | 1.89, 1.80 | 3.34 GHz | 4.46 GHz | 0.264 | 9.44, 0.30 mW |
| tt, low res and cap | 3.10 mA | 34, 44 ps | 119.1 mV | 59.8 mV | 214.0 mV | 110.0 mV | 1.99, 1.95 | 3.60 GHz | 4.47 GHz | 0.263 | 10.04, 0.40 mW |

tt_rc_low now gives 0.82 of tt_rc_high (second attempt 0.59). With the tt lobe held fixed, the f_c shift between high and low res and cap is 6.2 % of the tt value (3.36 and 3.57 GHz at D = 110 ps), against 7.9 % for the second attempt on the same terms. In the table, where each case has its own lobe edges, it is 7.5 %.

### Whole macro

`signoff sim signoff/hutch_pulse.toml tx --corner CORNER` (schematic, trim search at 25 C and 1.8 V on the corner's process, code held). Each run also applies the project rows at 85 C and 1.62 V to its process corner. Each amplitude cell gives the lower and the higher of N = 1 and N = 8, and N = 8 is the lower one only at ss with 85 C and 1.62 V.

| Figure | tt | ss | ff | Second attempt, tt |
|---|---|---|---|---|
| code | 14 | 31 | 6 | 14 |
| symbol errors | 0 | 0 | 0 | 0 |
| f_c, N = 1 high | 3.946 GHz | 2.642 GHz | 4.639 GHz | 4.00 GHz |
| f_c, N = 8 | 4.652 GHz | 3.804 GHz | 4.979 GHz | 4.65 GHz |
| amplitude high | 132.1, 229.5 mV | 130.2, 142.1 mV | 90.9, 169.5 mV | 98.4, 169.7 mV |
| amplitude low, N = 1 and N = 8 | 64.4, 108.8 mV | 63.8, 73.8 mV | 51.1, 89.6 mV | |
| ratio | 2.06 to 2.11 | 2.06 to 2.07 | 1.78 to 1.90 | 2.01, 2.09 |
| -10 dB bandwidth ratio | 0.229 | 0.251 | 0.200 | 0.227 |
| supply power, N = 8 | 13.33 mW | 9.94 mW | 18.55 mW (row at tt only) | 13.05 mW |
| at 85 C, 1.62 V: amplitude high | 96.3, 171.8 mV | 82.1, 97.7 mV | 68.9, 131.2 mV | |
| at 85 C, 1.62 V: ratio | 2.14 to 2.21 | 2.17 | 1.93 to 2.15 | |

The amplitudes at ss and 85 C, 1.62 V are the row amplitude_high_ss_hot (second attempt 96.5 and 82.6 mV). f_c at ss (2.64 GHz) and at ff misses 3.4 to 4.6 GHz through the delay line's window tracking, as in the second attempt (2.60 and 4.90 GHz). The ff run at 85 C and 1.62 V gives 68.9 mV, below 80 mV, as the block bench predicts (70.3 mV). With the 36 um C_s the tt run gave 125.7 and 218.5 mV at 4.003 GHz and 13.33 mW, the ff run 86.6 and 161.2 mV (65.5 mV at 85 C and 1.62 V), and the ss run 78.2 mV for N = 8 at 85 C and 1.62 V.

### Centre frequency against D

output_chain at tt with the tt lobe (2.87 mA, 34 and 46 ps edges, schematic):

| D | f_c N = 1 | f_c N = 8 | N = 1 high | N = 8 high | BW ratio |
|---|---|---|---|---|---|
| 80 ps | 4.04 GHz | 6.06 GHz | 132.1 mV | 230.4 mV | 0.284 |
| 82 ps | 4.01 GHz | 5.92 GHz | 132.4 mV | 231.5 mV | 0.283 |
| 85 ps | 3.94 GHz | 5.72 GHz | 132.7 mV | 232.8 mV | 0.281 |
| 90 ps | 3.85 GHz | 5.42 GHz | 133.2 mV | 234.7 mV | 0.277 |
| 95 ps | 3.74 GHz | 5.14 GHz | 133.5 mV | 236.1 mV | 0.272 |
| 100 ps | 3.65 GHz | 4.90 GHz | 133.8 mV | 237.1 mV | 0.268 |
| 110 ps | 3.46 GHz | 4.47 GHz | 134.1 mV | 238.5 mV | 0.264 |

f_c falls smoothly with D, by about 0.1 GHz (2.5 %) for each 5 ps, and 4.0 GHz needs D = 82 ps at tt (second attempt 85 ps). In the whole macro at tt the search picked code 14 and gave 4.0 GHz, as before, because window 1 rather than D sets the N = 1 lobe there.

### Follower loops

benches/loop.sp opens each loop between the level shift (gn) and the shunt gate (hn) with a 0 V source, and takes the return ratio from one voltage and one current injection (Middlebrook). The formula was checked against a loop of known gain with finite impedances on both sides of the break. tt, ss and ff come from `signoff sim signoff/hutch_pulse.toml loop`, the crossings from the same deck in plain ngspice (schematic).

| Case | DC loop gain | Crossover | Phase margin, both loops |
|---|---|---|---|
| tt | 17.8 dB | 7.72 GHz | 80.6 / 81.2 deg |
| ss | 18.1 dB | 7.07 GHz | 80.1 / 80.8 deg |
| ff | 15.1 dB | 8.05 GHz | 86.7 / 87.2 deg |
| ss, 85 C, 1.62 V, high res and cap | 13.3 dB | 5.30 GHz | 92.0 / 92.5 deg |
| ss, -40 C, 1.98 V, high res and cap | 20.3 dB | 8.69 GHz | 75.9 / 76.7 deg |
| ff, 85 C, 1.62 V, low res and cap | 14.0 dB | 6.52 GHz | 90.2 / 90.6 deg |
| ss, -40 C, 1.62 V, low res and cap | 19.8 dB | 7.39 GHz | 78.7 / 79.2 deg |
| ff, 85 C, 1.98 V, high res and cap | 14.3 dB | 7.83 GHz | 85.9 / 86.6 deg |

### Start-up

benches/startup.sp ramps vdd from 0 in 100 ns with pg_cascode and band_filter, and reads the voltage across R_B (plain ngspice, schematic). settle_ns runs from the start of the ramp to the last rise through 98 % of the final value.

| Case | settle_ns | Voltage across R_B | bias_ok |
|---|---|---|---|
| tt | 218 | 72.8 mV | 1 |
| ss | 398 | 58.0 mV | 1 |
| ff | 157 | 87.0 mV | 1 |
| ss, 85 C, 1.62 V, high res and cap | 313 | 83.6 mV | 1 |
| ss, -40 C, 1.98 V, high res and cap | 125 | 60.6 mV | 1 |
| ff, 85 C, 1.62 V, low res and cap | 273 | 84.4 mV | 1 |
| ss, -40 C, 1.62 V, low res and cap | 379 | 59.0 mV | 1 |
| ff, 85 C, 1.98 V, high res and cap | 119 | 86.0 mV | 1 |

The deck prints startup.settle_ns and startup.bias_ok (1 when the voltage across R_B lies between 40 and 130 mV).

With the replica of doc/notes/sink-replica-bins.md the deck also prints the drain current of the start-up device XMS1, averaged over the last 500 ns of the 3 us run (kick_ua), and that current against the multiplier current in XMB2 (kick_pct). The project row lobe_reference_startup_off holds kick_pct at 1 % or less. We also ran a copy of pg_cascode with XMS1 to XMS4 taken out, once and outside CI, on the same deck. Both are plain ngspice, schematic (tt, ss and ff also through `signoff sim signoff/hutch_pulse.toml startup`, with the same figures).

| Case | settle_ns | Voltage across R_B | XMS1 after settling | Against I_B | Without the start-up |
|---|---|---|---|---|---|
| tt | 144 | 72.8 mV | 0.44 pA | 8e-6 % | 0.006 mV, bias_ok 0 |
| ss | 340 | 58.0 mV | 0.3 fA | 8e-9 % | 0.00002 mV, bias_ok 0 |
| ff | 122 | 87.0 mV | 31 pA | 4e-4 % | 0.12 mV, bias_ok 0 |
| ss, 85 C, 1.62 V, high res and cap | 322 | 83.6 mV | 3.5 pA | 6e-5 % | 0.05 mV, bias_ok 0 |
| ss, -40 C, 1.98 V, high res and cap | 117 | 60.6 mV | 5 fA | 1e-7 % | 0.00006 mV, bias_ok 0 |
| ff, 85 C, 1.62 V, low res and cap | 281 | 84.4 mV | 10 pA | 1e-4 % | 0.08 mV, bias_ok 0 |
| ss, -40 C, 1.62 V, low res and cap | 357 | 59.0 mV | 0.3 fA | 5e-9 % | 0.00002 mV, bias_ok 0 |
| ff, 85 C, 1.98 V, high res and cap | 119 | 86.0 mV | 52 pA | 9e-4 % | 0.17 mV, bias_ok 0 |

The start-up device is off once the reference runs, by at least five decades against I_B, so it adds nothing to the lobe. Without it the multiplier stays in its zero-current state at every case, so the start-up is needed.

### Gate-oxide C_s

output_chain prints, for the N = 1 high pulse, the swing of the shared node csmid, the swing and lowest level of the pair source sa, and the half-cycle asymmetry of the monocycle, 100 (V+ - |V-|) / (V+ + |V-|). To see what the gate oxide itself does, a copy of the balun with a linear 168 fF capacitor in place of each gate-oxide capacitor ran on the same bench, once and outside CI. Both are plain ngspice, schematic, with the tt lobe of the bench and the chain of doc/notes/sink-replica-bins.md.

| Case | csmid swing | sa rest, lowest | Asymmetry, gate oxide | Asymmetry, linear C | f_c, gate oxide / linear | Amplitude, gate oxide / linear |
|---|---|---|---|---|---|---|
| tt | 98 mV | 0.43, 0.29 V | 3.3 % | 3.9 % | 1.009 | 0.942 |
| ss | 103 mV | 0.26, 0.11 V | 0.2 % | 1.1 % | 1.009 | 0.942 |
| ff | 83 mV | 0.60, 0.48 V | 1.0 % | 1.7 % | 1.005 | 0.947 |
| ss, 85 C, 1.62 V, high res and cap | 100 mV | 0.27, 0.12 V | -9.4 % | -8.4 % | 1.005 | 0.952 |
| ss, -40 C, 1.62 V, low res and cap | 81 mV | 0.27, 0.15 V | 4.8 % | 5.6 % | 1.008 | 0.938 |
| ff, 85 C, 1.98 V, high res and cap | 108 mV | 0.59, 0.42 V | -5.0 % | -4.3 % | 1.005 | 0.948 |

The gate of each capacitor is its pair source, and its channel, well and diffusion sit at csmid, near vdd. sa stays below 0.65 V, so each capacitor keeps about 1 V or more across it at every case, well inside inversion. The asymmetry of the monocycle comes from the chain, and the gate oxide moves it by at most 1 point. Against a linear capacitor, f_c moves by 0.4 % and the amplitude by 1 % between tt and ss, so the circuit was not changed. The constant 6 % lower amplitude only says that the gate oxide holds less than 168 fF.

## What did not work

- A pure PTAT/R lobe (all of the replica current from the multiplier) gave an estimated 79 mV at ss with -40 C, 1.62 V and low res and cap (output_chain with scaled ideal lobes), because kT/q falls by 22 % at -40 C. The equal split is the compromise.
- A sink cascode of 60 um (replica 1.2 um) raised the sink lobe at ff with 85 C and 1.62 V from 2.30 to 2.54 mA, but slowed the tt edges from 34 and 46 ps to 37 and 49 ps. f_c at D = 85 ps fell from 3.94 to 3.89 GHz, so we kept 30 um.
- A 36 um C_s kept 4.0 GHz at D = 85 ps at tt (output_chain, schematic), but the whole macro at ss with 85 C and 1.62 V then gave 78.2 mV for the N = 8 burst (93.3 mV at N = 1), below the 82.6 mV of the second attempt and below the 80 mV row. Gate oxide no longer gains the 13.6 % of the high cap corner there. 40 um gives 82.1 mV, and 4.0 GHz then needs D = 82 ps at tt (3.94 GHz at 85 ps).
- Raising vb to 0.55 vdd gave the sink lobe at ff with 85 C and 1.62 V only 2 % more (2.35 mA). The lobe there is limited by the switch gate drive (1.55 V at the lobe peak) and the cascode in triode, not by pg.
- 25 % more follower current gained 2 % at ff and lost 4 % at ss with 85 C and 1.62 V. 30 % more current in the whole balun gained 6 % at ff and clipped the pair sources at ss with 85 C and 1.62 V (f_c 2.32 GHz).

## Limits

- The 80 mV row is met by the block benches at tt, ss, ff and at ss with 85 C and 1.62 V (94.5 mV at ff is the lowest), and by the whole macro at tt, ss and ff and at ss with 85 C and 1.62 V, where the N = 8 burst gives the lowest figure (82.1 mV).
- The crossing at ff with 85 C and 1.62 V gives 70.3 mV on the block benches (65.5 mV in the whole macro with the 36 um C_s; second attempt 55.1 mV). Its sink lobe reaches 2.30 mA of the 3.1 mA that the reference asks for, because the pulse-generator switch gates reach only 1.55 V and the sink cascode enters triode at the foot of the lobe. The follower there keeps 0.75 of the pair swing. The aim of 90 mV at the weakest case is missed there and in the whole macro at ss with 85 C and 1.62 V (82.1 mV for N = 8); the block benches give at least 94.5 mV at every other case.
- The N = 8 centre sits at 4.47 GHz for D = 110 ps whatever the chain does, because eight alternating lobes put their line at 1/(2D). It can come closer to N = 1 only if the chain raises the N = 1 centre at a given D, which costs amplitude (a 32 um C_s gives 4.04 GHz at 85 ps and 11 % less amplitude than 40 um). We made no change for it.
