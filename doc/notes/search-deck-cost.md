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
