# The trim takes K over the code

The search compares a prediction of f_c with 4.0 GHz. The first cut predicted f_c as a constant K times the ring frequency, which assumes that f_c rises with the ring. It does not. A sweep of the code at 25 C and 1.8 V (search deck count and the trim bench's pulse check at each code, first-cut core and output chain, schematic, a development script over hutch_pulse.search.count and hutch_pulse.trim.centre_frequency) gave:

| Code | tt ring | tt f_c | ss ring | ss f_c | ff ring | ff f_c |
|---|---|---|---|---|---|---|
| 0 | 375 MHz | 4.42 GHz | 333 MHz | 3.86 GHz | 433 MHz | 4.55 GHz |
| 4 | 417 | 4.29 | 367 | 3.76 | 475 | 4.58 |
| 8 | 442 | 4.24 | 392 | 3.68 | 508 | 4.40 |
| 12 | 483 | 4.06 | 425 | 3.52 | 542 | 4.25 |
| 16 | 500 | 3.95 | 442 | 3.44 | 558 | 4.20 |
| 20 | 525 | 3.89 | 450 | 3.38 | 592 | 4.16 |
| 24 | 533 | 3.84 | 467 | 3.32 | 617 | 4.12 |
| 28 | 550 | 3.79 | 483 | 3.26 | 625 | 4.08 |
| 31 | 558 | 3.75 | 483 | 3.23 | 633 | 4.04 |

Rings are taken from the 24-cycle count (1.7 % a count). The ring speeds up with the code at every corner, but f_c falls, because window 1 grows with the starving current (doc/notes/dl_core-window-tracking.md). A search on a constant K therefore walks the wrong way: at ss it asked for a faster ring and took code 31 (3.22 GHz), and at ff a slower one and took code 6 (4.53 GHz).

At one code, K = f_c / f_ring is nearly the same at every corner: 11.79, 11.57 and 10.50 at code 0 and 7.90, 7.79 and 7.52 at code 16 (tt, ss, ff), because window 1 / D is mostly a function of the starving current. At one count it is not (count 45 is code 0 at tt, K 11.8, and about code 6 at ss, K 9.8). So the trim takes K from a table over the code, measured at tt by `make calibrate` (the search deck's ring from its div_out edges, the trim bench's pulse check), and predicts f_c at each step as K(code) times the counted ring. The prediction falls with the code, so the five-step search runs on the predicted period 1 / f_c, which rises with it, and the neighbour check keeps the code whose prediction lies nearer 4.0 GHz. At ss the prediction stays below 4.0 GHz at every code and the search ends at code 0, and at ff it stays above and ends at code 31, which are the codes whose f_c lies nearest 4.0 GHz there.

This reverses the trim's sense but does not make the held code track supply and temperature. The drift at the held code is the unstarved part of the cell delay (doc/notes/dl_core-redesign.md), which the trim cannot see.

## K over the code and the ring, at three corners

With the taps on the plain-inverter node (doc/notes/dl_core-plain-node-taps.md) window 1 follows the starving current, so f_c rises with the code at every corner, and the search now runs on the predicted f_c itself. It takes that direction from the calibration, and stops with an error if the corners disagree.

K at one code is no longer the same at every corner. The ring averages the odd windows, which shorten with the current, and the even ones, which lengthen with it, and the two move apart between ss and ff. `make calibrate CORNER=ss`, `tt` and `ff` (search deck count and the trim bench's pulse check at each code, 25 C, 1.8 V, schematic, codes in three lanes of three) gave:

| Code | ss ring | ss f_c | ss K | tt ring | tt f_c | tt K | ff ring | ff f_c | ff K |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 431 MHz | 3.27 GHz | 7.59 | 492 | 3.56 | 7.25 | 550 | 3.80 | 6.91 |
| 4 | 450 | 3.50 | 7.78 | 521 | 3.80 | 7.30 | 581 | 4.03 | 6.93 |
| 8 | 463 | 3.68 | 7.96 | 532 | 3.98 | 7.48 | 589 | 4.22 | 7.17 |
| 12 | 472 | 3.83 | 8.13 | 545 | 4.14 | 7.59 | 611 | 4.37 | 7.15 |
| 16 | 476 | 3.96 | 8.31 | 556 | 4.27 | 7.69 | 625 | 4.50 | 7.20 |
| 20 | 481 | 4.07 | 8.46 | 562 | 4.36 | 7.77 | 638 | 4.64 | 7.27 |
| 24 | 482 | 4.16 | 8.64 | 568 | 4.46 | 7.85 | 649 | 4.72 | 7.27 |
| 28 | 482 | 4.25 | 8.81 | 572 | 4.54 | 7.93 | 658 | 4.80 | 7.30 |
| 31 | 481 | 4.31 | 8.96 | 574 | 4.58 | 7.98 | 658 | 4.87 | 7.41 |

So K spreads by about 10 % between ss and ff at one code, which a table from tt alone would turn into a trim error of that size. The search therefore reads K at the code and at the ring frequency that it counted there, linear between the three corners' curves at that code and held beyond the slowest and the fastest (hutch_pulse.search.k_at). 4.0 GHz then lies near code 8 at tt, code 18 at ss and between codes 3 and 4 at ff, where f_c steps by 1.0, 0.7 and 1.5 % a code.

Above code 16 at ss the ring hardly moves (476 to 482 MHz, one count), because the odd and even windows cancel there, and the prediction rests on K over the code. Random mismatch that moves window 1 without the ring is not seen by any calibration (design review, R27).

## K on the extracted core

Once the transmitter ran on the drawn core, K was calibrated again on its extraction: `make calibrate CORNER=C CORE=build/extracted/dl_core.spice` at ss, tt and ff (commit b63c6ac, 25 C, 1.8 V, codes in three lanes of three), and these tables are the ones in hutch_pulse.search.K_TABLES:

| Code | ss ring | ss f_c | ss K | tt ring | tt f_c | tt K | ff ring | ff f_c | ff K |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 370 MHz | 2.99 GHz | 8.07 | 422 | 3.30 | 7.81 | 476 | 3.62 | 7.61 |
| 4 | 388 | 3.23 | 8.33 | 440 | 3.55 | 8.06 | 500 | 3.86 | 7.73 |
| 8 | 398 | 3.44 | 8.64 | 457 | 3.75 | 8.20 | 521 | 4.07 | 7.82 |
| 12 | 407 | 3.62 | 8.90 | 467 | 3.93 | 8.41 | 530 | 4.27 | 8.04 |
| 16 | 413 | 3.77 | 9.15 | 476 | 4.10 | 8.61 | 542 | 4.44 | 8.19 |
| 20 | 416 | 3.91 | 9.40 | 481 | 4.24 | 8.83 | 550 | 4.54 | 8.26 |
| 24 | 417 | 4.01 | 9.60 | 485 | 4.35 | 8.97 | 556 | 4.69 | 8.44 |
| 28 | 418 | 4.09 | 9.78 | 488 | 4.47 | 9.17 | 560 | 4.78 | 8.54 |
| 31 | 418 | 4.14 | 9.91 | 488 | 4.54 | 9.30 | 562 | 4.89 | 8.71 |

4.0 GHz lies near code 14 at tt, code 24 at ss and code 7 at ff, where f_c steps by about 1.1, 0.6 and 1.3 % a code. The ring hardly moves from code 20 up at every corner (ss 416 to 418 MHz, one count), so the count tells those codes apart only through K over the code, as on the schematic above code 16 at ss. A calibration of the size set before the tap buffers were widened (commit 3353f39) put 4.0 GHz near codes 13, 21 and 6.
