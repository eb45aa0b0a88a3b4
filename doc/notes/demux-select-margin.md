# Demultiplexer: select settling with wire loads

## What failed

With the route estimates of the top level on the select lines (30 fF each), selh settled (90 %) only 31 ps before ta_d of unit 1 rose, at tt, and 19 ps before it at ss (pulse_burst, schematic, taps at 190 ps after clk). The demultiplexer drivers had been sized for the gate load alone.

## Fix

The clock input stage, the demux branch of clk_buf, both NAND gates and the select drivers were made about twice as wide. The margin is now 86 ps at tt and 67 ps at ss (pulse_burst, schematic), for about 0.15 mW more at tt.
