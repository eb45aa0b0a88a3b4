# Blocks at the crossings

Before the corners count as closed, each block's shortest bench ran once at the crossings of the specification's ranges: `make record RECORD=crossings` (hutch_pulse/crossings.py, schematic, the third output chain and the first-cut core), outside CI. The output_chain bench keeps its own lobe currents and edges (those of tt), so its amplitudes show the filter and balun alone; the per-case lobes are in doc/notes/balun-amplitude-third-attempt.md.

| Block, figure | ss, -40 C, 1.98 V, high res and cap | ff, 85 C, 1.62 V, low res and cap | ss, -40 C, 1.62 V, low res and cap | ff, 85 C, 1.98 V, high res and cap |
|---|---|---|---|---|
| delay_cell, D | 117.2 ps | 105.1 ps | 148.1 ps | 90.4 ps |
| dl_core, ring start after test | 2.83 ns | 0.41 ns | 3.78 ns | 0.30 ns |
| dl_core, ring | 446 MHz | 494 MHz | 350 MHz | 579 MHz |
| units, high lobe, N = 1 | 2.75 mA | 2.30 mA | 2.74 mA | 2.40 mA |
| units, lobe ratio high to low, N = 1 | 1.87 | 1.83 | 2.09 | 1.67 |
| demux, enable margin before window 1 (high, low) | 90, 99 ps | 79, 88 ps | 67, 80 ps | 93, 101 ps |
| pg_cascode, sink and source drop at 350 mV | 4.8, 8.9 % | 14.6, 21.0 % | 7.2, 11.5 % | 9.3, 12.1 % |
| band_filter and balun, N = 1 high | 142.6 mV | 72.4 mV | 90.8 mV | 111.1 mV |
| band_filter and balun, N = 8 high | 256.3 mV | 132.5 mV | 169.0 mV | 194.3 mV |
| band_filter and balun, ratio N = 1 | 1.88 | 1.89 | 1.89 | 1.89 |

Every block works at every crossing: the ring starts within 4 ns, the enables settle at least 67 ps before window 1 opens, and the ratio stays within 1.4 to 2.4. One figure misses a limit. At ff with 85 C and 1.62 V the output chain gives 72.4 mV here, 70.3 mV with that case's own lobes and 68.9 mV in the whole macro, against 80 mV. There the sink lobe reaches 2.30 mA, because the unit switch gates reach 1.55 V and the pg_cascode sink runs 14.6 % low at 350 mV below vb. It stands in signoff/pending as crossing_ff_hot_low_supply, with the attempts of the third output chain. The follower loops keep 75.9 to 92.5 degrees of phase margin at these crossings (benches/loop.sp, doc/notes/balun-amplitude-third-attempt.md), and the lobe reference starts within 398 ns at each of them.

## After the sink replica fix

The output-chain blocks ran again at the crossings after the fix of doc/notes/sink-replica-bins.md (`python3 -m hutch_pulse.crossings --bench pulse_burst pulse_cascode output_chain`, schematic, outside CI). The other blocks are unchanged.

| Block, figure | ss, -40 C, 1.98 V, high res and cap | ff, 85 C, 1.62 V, low res and cap | ss, -40 C, 1.62 V, low res and cap | ff, 85 C, 1.98 V, high res and cap |
|---|---|---|---|---|
| units, high lobe, N = 1 | 2.92 mA | 2.70 mA | 2.97 mA | 3.10 mA |
| units, lobe ratio high to low, N = 1 | 1.89 | 2.03 | 2.19 | 1.76 |
| demux, enable margin before window 1 (high, low) | 90, 99 ps | 79, 88 ps | 67, 80 ps | 93, 101 ps |
| pg_cascode, sink and source drop at 350 mV | 4.4, 14.0 % | 9.7, 31.3 % | 4.2, 19.8 % | 5.3, 17.5 % |
| band_filter and balun, N = 1 high | 145.6 mV | 76.0 mV | 92.8 mV | 117.3 mV |
| band_filter and balun, N = 8 high | 269.5 mV | 143.5 mV | 180.1 mV | 208.9 mV |
| band_filter and balun, ratio N = 1 | 1.88 | 1.89 | 1.89 | 1.89 |

pulse_burst and pulse_cascode now bias pg at 0.57 vdd, as the filter does, so the source drop is taken 350 mV above a higher rest level and is larger than before. The band_filter and balun rows keep the bench's fixed lobe. In the whole macro the ff crossing gives 84.46 mV at N = 1 and 81.31 mV at N = 8 (`make tx CORNER=ff TEMP=85 VDD=1.62`, schematic, code 31), which meets 80 mV.

## On the plain-node taps

The delay line changed after the runs above (doc/notes/dl_core-plain-node-taps.md), so every block's shortest bench ran again at the crossings on the new core and the widened sink low switch (`python3 -m hutch_pulse.crossings`, schematic, outside CI). The delay-cell bench was brought to the plain-node taps and the new bias first; its first run on the new cell failed on the old port list.

| Block, figure | ss, -40 C, 1.98 V, high res and cap | ff, 85 C, 1.62 V, low res and cap | ss, -40 C, 1.62 V, low res and cap | ff, 85 C, 1.98 V, high res and cap |
|---|---|---|---|---|
| delay_cell, delay rising / falling output | 84.3 / 105.8 ps | 76.4 / 115.0 ps | 110.9 / 155.3 ps | 68.1 / 87.2 ps |
| dl_core, ring start after test | 0.44 ns | 0.42 ns | 3.41 ns | 1.84 ns |
| units, lobe ratio high to low, N = 1 | 1.76 | 1.88 | 2.00 | 1.66 |
| demux, enable margin before window 1 (high, low) | 90, 99 ps | 79, 88 ps | 67, 80 ps | 93, 101 ps |
| band_filter and balun, N = 1 / N = 8 high | 145.6 / 269.5 mV | 76.0 / 143.5 mV | 92.8 / 180.1 mV | 117.3 / 208.9 mV |

The output-chain bench keeps its fixed tt lobe, so its 76.0 mV at ff, 85 C, 1.62 V is not the macro's figure. The whole macro there, with the ff code held from 25 C and 1.8 V (`python3 -m hutch_pulse.tx --corner ff --temp 85 --vdd 1.62 --n 1`, and `--n 8`, schematic, code 3), gives 83.4 mV at N = 1 (ratio 1.92, f_c 3.90 GHz) and 146.9 mV at N = 8 (ratio 2.05), with no symbol error, so the crossing still meets 80 mV. The demux margins come from pulse_burst, whose taps are ideal sources; in the whole macro the select leads b0 by 129 ps or more (design review, R33).

## On the drawn core

With dl_core extracted in the transmitter (commit "Run make tx and make trim on the extracted core"), the block benches were not rerun, since none of them holds the drawn core. The whole macro was run at two crossings with `python3 -m hutch_pulse.tx --core build/extracted/dl_core.spice` (the code found at 25 C and 1.8 V on the same process, held):

| Crossing | Code | N = 1: f_c, amplitude, ratio | N = 8: amplitude, ratio | Symbol errors |
|---|---|---|---|---|
| ff, 85 C, 1.62 V, low res and cap | 7 | 3.89 GHz, 82.7 mV, 1.92 | 144.4 mV, 2.02 | 0 |
| ss, -40 C, 1.98 V, high res and cap | 24 | 4.11 GHz, 186.0 mV, 1.77 | not run | 0 |

The ff crossing still meets 80 mV at N = 1, by 2.7 mV, as it did on the schematic core (83.4 mV). The crossings of ss with low res and cap and of ff with high res and cap were not rerun on the whole macro.
