# A mismatch sample moves f_c without moving the ring

In the signoff run of 23 December 2026 (schematic, tt, 25 C, 1.8 V, eight fixed-seed mismatch samples of the trim bench), sample 5 picked code 15 and gave f_c = 4.292 GHz, above the specification's 4.24 GHz. The other seven samples gave 3.878 to 4.217 GHz.

## What the run shows

Sample 5 counted 121 at code 15, the same count as the sample without mismatch, whose f_c at code 15 is 3.968 GHz. So the mismatch moved f_c by 8 % at an unchanged ring frequency. The ring averages the delay of every cell and of the added stage, while the N = 1 lobe comes from one window (b0 rising to b1 falling) through one tap buffer pair, one pulse-generator unit, the filter and the balun. Which of these carries the shift is run down for dl_core below; the other blocks were not run.

## Mismatch of dl_core alone

We ran dl_core_sweep at code 15 with the tt_mm models and seeds 1 to 8, dl_core being the only block in the deck (tt, 25 C, 1.8 V, schematic). Window 1 / D spread from 0.911 to 1.073 while the ring stayed within 494.7 to 509.3 MHz (nominal 1.009 and 506.2 MHz). So the delay line alone moves the N = 1 lobe by about 8 % at an unchanged ring, as sample 5 did. These seeds are not signoff's samples, so sample 5 itself is not reproduced, and the units, the filter and the balun were not run with mismatch.

To split dl_core's share, each group kept its own draws while every other device's mismatch was scaled to zero through the model's mult parameter, which enters only the mismatch term (development copies of the core, same seeds):

| Devices drawing mismatch | Seed 3: window 1 / D, ring (MHz) | Seed 7: window 1 / D, ring (MHz) |
|---|---|---|
| all of dl_core | 0.911, 496.9 | 1.073, 506.7 |
| tap buffers (XM30 to XM101) | 0.956, 506.7 | 1.067, 506.4 |
| reference, DAC and masters (XM1 to XM15) | 0.976, 497.5 | 1.029, 506.5 |
| T0 driver, added stage and cells | 0.997, 504.9 | 0.994, 506.5 |
| none | 1.008, 506.2 | 1.008, 506.2 |

The tap buffers move window 1 most and leave the ring alone, which is the signature of sample 5. Their first-stage nMOS (0.6 x 0.15 um) has 35 mV of threshold sigma by the kit's model. A first stage of n 1.2 um and p 2.2 um (17 mV) with smaller later stages cut the tap-buffer share to -2.2 and +2.3 % at the same seeds (against -5.2 and +5.9 %), but it adds 12 % to D and keeps window 1 above 106 ps at tt, so it was not adopted (note "Starved fraction of the delay cell", section "Size sets tried"). The masters come second: XM15 (0.5 x 0.15 um) has 44 mV of threshold sigma, about 14 % of the N current common to every cell.

## Cause (likely) and fix (open)

The tap buffers' first stages are small (0.6 um and 1.09 um wide at 0.15 um) and detect the slow pseudo-nMOS ramp, so their threshold mismatch turns into window error at the rate the ramp is slow. The fix belongs to the mismatch work that follows: sizes for matching in the first stages of the b0 and b1 buffers and in unit 1, and symmetric tap edges (doc/notes/dl_core-window-tracking.md), which also shorten the ramp. The row trim_accuracy_mismatch stays in signoff/pending with this figure.
