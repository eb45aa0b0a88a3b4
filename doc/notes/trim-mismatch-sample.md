# A mismatch sample moves f_c without moving the ring

In the signoff run of 23 December 2026 (schematic, tt, 25 C, 1.8 V, eight fixed-seed mismatch samples of the trim bench), sample 5 picked code 15 and gave f_c = 4.292 GHz, above the specification's 4.24 GHz. The other seven samples gave 3.878 to 4.217 GHz.

## What the run shows

Sample 5 counted 121 at code 15, the same count as the sample without mismatch, whose f_c at code 15 is 3.968 GHz. So the mismatch moved f_c by 8 % at an unchanged ring frequency. The ring averages the delay of every cell and of the added stage, while the N = 1 lobe comes from one window (b0 rising to b1 falling) through one tap buffer pair, one pulse-generator unit, the filter and the balun. Which of these carries the shift was not run down: no per-block mismatch run has been made.

## Cause (likely) and fix (open)

The tap buffers' first stages are small (0.6 um and 1.09 um wide at 0.15 um) and detect the slow pseudo-nMOS ramp, so their threshold mismatch turns into window error at the rate the ramp is slow. The fix belongs to the mismatch work that follows: sizes for matching in the first stages of the b0 and b1 buffers and in unit 1, and symmetric tap edges (doc/notes/dl_core-window-tracking.md), which also shorten the ramp. The row trim_accuracy_mismatch stays in signoff/pending with this figure.
