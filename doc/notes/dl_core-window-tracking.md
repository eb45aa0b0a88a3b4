# Window 1 does not track the cell delay over codes and corners

The trim compares the ring count with a fixed target, so it assumes that f_c of the N = 1 pulse is a fixed multiple K of the ring frequency. The N = 1 lobe is window 1 (b0 rising to b1 falling), and in the first-cut core window 1 does not follow the mean cell delay D (doc/notes/dl_core-tap-windows.md): at tt it grows from 101 ps at code 0 to 124 ps at code 31 while D falls from 138 ps to 91 ps, and at each corner's 110 ps code window 1 / D is 1.00 at tt, 1.27 at ss and 0.87 at ff (dl_core_sweep, 25 C, 1.8 V, schematic). The whole macro shows it as an f_c that falls while the code rises (tt, 27 C: 3.94 GHz at code 15, 3.75 GHz at code 31), and the trim picks a code whose f_c is off at ss and ff.

## Cause

The pseudo-nMOS stage of each cell rises on a slow ramp set by the vbp load current and falls through an unstarved pull-down. The tap buffers therefore detect rising and falling taps with different latencies, and the difference depends on the code and on the corner.

## Attempts

1. A tap buffer that copies the next cell's stages (recorded in doc/notes/dl_core-tap-windows.md): windows within 5 % at tt over codes 6 to 18, 14 % at ss, but D at ss code 31 rose to 120 ps and the device count to 192. Not adopted.
2. A starved pull-down in the pseudo-nMOS stage (an nMOS on vbn in series with the pull-down), with the T0 driver and the first stage rebalanced and the tap buffers resized for their real load of about 30 fF. About 30 size sets were simulated on development copies of the core (dl_core_sweep at codes 0, 16 and 31, tt, 25 C, 1.8 V, schematic; the copies are not in the project). The largest departure of a window from D and the delay at code 31 came out as:

| Set | Largest window departure, codes 0 / 16 / 31 | D at code 31 (ps) |
|---|---|---|
| t2 | 4.2 / 3.1 / 3.8 % | 144.6 |
| z2 | 5.4 / 3.6 / 4.6 % | 117.6 |
| lv2 | 13.3 / 5.7 / 7.6 % | 98.4 |
| m2 | 3.5 / 10.0 / 18.8 % | 96.8 |

   Starving the pull-down adds its own unstarved delay, so every set that kept the windows within 5 % of D could not reach 110 ps at tt, and every set fast enough at tt lost the balance at code 31. The two sets run at ss (25 C) departed by 15 to 27 %. No set met both, and the core stays at the first cut.

3. A redesign of the cell for a starved fraction of 80 % on both edges, with the bias, the tap buffers and the end dummies resized (note "Starved fraction of the delay cell", sections "Where the delay goes" and "Size sets tried"). It found the cause one level down: the first cut's falling output is only 17 % starved (the starving devices carry 0.35 to 0.5 mA, so the switches and the slow input ramp set the first stage), and in dl_core the rising-tap buffer latency falls by 36 ps from code 0 to 31 while the falling-tap latency grows by 11 ps (dl_core_taps, tt, 25 C, 1.8 V, schematic). No size set within the topology made window 1 follow D: the plain inverter and the pseudo-nMOS pull-down hold about 60 ps per cell that no starving current reaches, so the starved fraction stays at or below 0.46 near 105 ps. Smaller four-stage tap buffers with unit-input dummies lowered the slope of window 1 / D by about a fifth (0.695 to 1.154 over codes 0 to 31 at tt, against 0.660 to 1.250) and were not adopted. Replacing only the 74 fF MIM dummy on b0 by the input of a source unit lengthens window 1 by about 10 ps at every code, so the first cut's 4.0 GHz at code 14 rests on the oversized dummy holding b0 back.

## What is left

Nothing has fixed the tracking yet. Window 1 / D at the code nearest the search's target is 0.990 at tt, 1.288 at ss and 0.865 at ff (`python3 -m hutch_pulse.records windows`, the command of `make record RECORD=windows`, dl_core_sweep, 25 C, 1.8 V, schematic). The trim_accuracy rows at ss and ff stay open in signoff/pending. The fix needs a change beyond the sizes of this cell, which goes through the design review first: a starved plain inverter as well and a line of single starved inverters were both tried in a development chain deck and stay below a starved fraction of 0.8 near 105 ps (note "Starved fraction of the delay cell", section "What a fix needs").

## Outcome

Fixed by taking the taps at the plain-inverter node of each cell (note "Taps on the plain-inverter node"): the tap buffers no longer see the slow pseudo-nMOS ramp, and window 1 follows the starving current.
