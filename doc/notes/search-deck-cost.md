# Search deck: XSPICE elements triple the time points

## What failed

One step of the trim search (dl_core, the prescaler and the counter in d_cosim, 660 ns of transient) took about 250 s of CPU at tt, against about 100 s that the plan's rate of 33 ms per ns for 38 devices scales to. A search of six steps cost about 25 minutes, and CI would have needed about an hour.

## Cause

We cut the deck down one element at a time (200 ns runs of the same deck at code 15, tt, schematic, ngspice 45, one thread, `rusage all`):

| Deck | Accepted time points | CPU |
|---|---|---|
| no XSPICE element at all | 10,523 | 30 s |
| counter in d_cosim, clk and div_out through adc_bridge | 31,695 | 78 s |
| a plain d_dff in place of the counter | 31,695 | 86 s |
| bridge delays of 0 or 500 ps instead of 1 ps | 31,688 | 90 s |
| one idle adc_bridge on a constant node, nothing else | 31,684 | 106 s |
| the same with `.option xtrtol=7` | 10,504 | 39 s |

The time points did not depend on the events, the bridge delays or the counter model. ngspice replaces trtol (7) by xtrtol (1) as soon as an XSPICE element is present, so every time step of the analog part shrinks.

## Fix

The search deck sets `.option xtrtol=7`. The adc_bridge and d_cosim elements hold no integration state, so the analog part is then stepped exactly as without them. We also shortened what surrounds the window: reset releases at 10 ns, the gate opens two clk cycles after the reset synchronizer, and the read comes five cycles after the gate closes (three periods of div_out at the slowest ring, 240 MHz). A step is 600 ns of transient.

With xtrtol restored, the 5 ps maximum step became the limit. The ring frequency of a whole step (600 ns, code 15, tt, schematic, from the div_out edges in the window) against the maximum step:

| Maximum step | Ring | CPU |
|---|---|---|
| 2 ps | 506.3 MHz | 479 s |
| 5 ps | 505.6 MHz | 226 s |
| 10 ps | 503.7 MHz | 139 s |
| 20 ps | 498.5 MHz | 108 s |
| none (1 ns) | 492.6 MHz | 109 s |

The search deck takes 10 ps. It reads the ring 0.5 % slow, and K is measured on the same deck, so only the change of that error between corners is left; it was not measured at ss or ff. CPU figures were taken with the machine loaded by other runs.

## Second round: a third of the CPU time

A clean-clone CI run of the same commit took 561 CPU-minutes on another machine of this kind, so the search step had to shrink again. Each saving was measured on this machine against today's deck at code 15 (tt, 25 C, 1.8 V, schematic, first-cut core, one thread, `getrusage` of the ngspice run):

| Change | Ring, code 15 | CPU |
|---|---|---|
| maximum step 2 ps, 200 ns | 506.3 MHz (tt), 440.5 (ss), 578.2 (ff) | 135 s |
| maximum step 10 ps, 200 ns | 503.6 MHz (tt) | 39.3 s |
| maximum step 20 ps, 200 ns | 498.6 (tt), 434.6 (ss), 567.2 (ff) | 30.8 s |
| 20 ps with reltol 2e-3 | 493.9 (tt), 434.7 (ss), 561.2 (ff) | 25.6 s |
| 20 ps with method gear | 497.8 (tt) | 53.9 s |
| 20 ps, no XSPICE element at all | | 0.94 of the same deck with them |
| 20 ps with vntol 1e-3 and abstol 1e-9 | 498.5 (tt), 434.4 (ss), 567.1 (ff) | 0.67 of 20 ps alone, run side by side |
| the same with chgtol 1e-13 | 494.5 (tt), 433.3 (ss), 560.1 (ff) | 0.67 of the line above |
| the same with chgtol 4e-14 | 496.3 (tt), 432.8 (ss), 563.1 (ff) | 0.80 of the line above |

- The 20 ps step reads the ring 1.5 % slow at tt, 1.3 % at ss and 1.9 % at ff against 2 ps. K is measured on the same deck, so 0.4 % is left between corners. We took it.
- reltol 2e-3 moved the ring by a different amount at each corner (1.6 % between ss and ff), so we left reltol alone. Gear was slower.
- vntol and abstol moved the ring by 0.03 % or less at every corner, so the search deck sets them.
- chgtol 1e-13 left 0.7 % at ss and -0.8 % at ff against tt after the K transfer, twice the error of the default. chgtol 4e-14 leaves +0.2 % at ss and -0.65 % at ff (against 2 ps: 1.97 % slow at tt, 1.75 % at ss, 2.61 % at ff) for 0.80 of the CPU time, and the search deck takes it.
- The counter window went from 48 to 24 clk cycles (about 60 counts at the 4 GHz code, so one count is 1.7 %), the gate opens one cycle after the reset synchronizer instead of two, the drain went from 5 to 4 cycles (2.4 periods of the slowest div_out, 60 MHz), and reset releases at 2 ns. A step is 322 ns of transient instead of 600 ns.

The old deck and the new one, started together on this machine (code 15, tt, 25 C, 1.8 V, first-cut core): 136.3 s and 41.3 s of CPU, counts 121 and 60, so the new step costs 0.30 of the old. The whole-macro records keep their 5 ps step, because 10 ps moved f_c by 0.8 % (3.998 to 3.967 GHz, tt, code 14), and take vntol 1e-4 and abstol 1e-10, which moved f_c by 0.04 %. The ring bench takes 20 ps (start 2.146 ns against 2.126 ns at 5 ps, 75 s of CPU against 153 s at tt). The trim bench's pulse check now sends one high burst after the warm-up instead of two: f_c at code 14 (tt, 25 C, 1.8 V) is 3.9894 GHz against 3.9888 GHz, for 24.3 s of CPU against 39.2 s, run side by side. In a mismatch sample the trim bench checks the picked code alone, since that run judges trim.fc_trimmed_ghz only.

## On the extracted core

With dl_core taken from its extraction, one search step (tt, code 16, 25 C, 1.8 V, nominal) cost 74.0 s of CPU against 39.2 s for the same deck with the schematic core, both started together on this machine beside other jobs, with signoff's .spiceinit (ngbehavior hsa). The number of time steps is the same (33,586 load calls against 33,588 in the CI runs), so the cost is per step: the extraction holds 271 devices and 745 capacitors where the schematic has 158 devices, because every finger is extracted as a device of its own and each of the 51 unit devices of the bias row is one. The whole CI went from 66.6 to 115.3 and 119.5 CPU-minutes in two runs (README, CPU time), 66 to 69 % of the run before the savings, so the aim of 40 % is missed with the drawn core in the transmitter. Fewer and wider fingers would lengthen the nodes that the standard-cell rows shortened, and the unit devices are the DAC's matching, so neither was changed.

`.option bypass=1` in the search deck, which skips the evaluation of a device whose terminals have not moved (most of them in the DC bias row), was tried and not kept. On single steps it looked worth it: 60.9 s of CPU against 75.2 s at tt, code 16, and in a second pair 65.8 s against 82.8 s at tt and 57.8 s against 78.6 s at ss, each pair started together, with the same counts and the same 33,588 load calls; the ring frequency that the calibration reads moved by 0.02 % or less at tt, ss and ff. In a whole clean-clone CI run of this project with the option added (a trial commit that was not kept; every figure the same) CI took 21.6 min and 116.7 CPU-minutes, no less than the runs without it (115.3 and 119.5), and the search steps took 58 to 70 s of wall time each, as before. Under the full load of CI the saving did not appear, so the option was left out. In the whole-macro deck it is wrong outright: it moved f_c at tt, code 14 from 4.030 to 4.289 GHz, because the output chain works on small signals that the bypass leaves stale.
