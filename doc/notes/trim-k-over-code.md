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
