# Pulse generator units: window timing across corners

## What failed

The first decoded unit used NAND2(ta, tb) into a NOR2 with the select, whose series pMOS drove the switch. In pulse_burst at tt (schematic) the sink switch closed about 60 ps after the next source switch opened, so adjacent lobes overlapped. A later version with NOR2(ta, tb) on the source side passed nothing at ss: the series pMOS pull-up took 85 ps, and the 110 ps window never reached the switch (source lobe 0.04 mA, pulse_burst, ss, schematic). A version with a four-high NAND on inverted taps pulled its output only to 0.6 V within the window at ss, and the source lobe shrank to 0.04 mA again (pulse_burst, ss, schematic). Part of that was the bench fault below.

The bench had a fault of its own. Its tap drivers had a 3 um / 6 um first stage driving the 12 um / 24 um final stage, and at ss the falling taps came 40 ps later than the rising ones, so b1 to b2 shrank to 78 ps.

## Fix

- No series pMOS sits on a lobe path. Every path from a tap edge to a switch edge passes two pMOS edges and two nMOS edges, so the window width holds when p and n skew (sf, fs).
- The select is the bottom device of each NAND3 and discharges the stack before the tap edge arrives. The last tap to arrive (ta) opens the window, and tb, at the top, closes it without charging an internal node.
- Source stages are sized to complete within the window at ss, and the ECL chains are 0.5 (sink) and 0.6 (source) of the ECH chains rather than the switch ratio.
- The bench tap drivers have a 5 um / 14 um first stage. Tap spacing is now 110 to 115 ps at tt, ss and ff.
