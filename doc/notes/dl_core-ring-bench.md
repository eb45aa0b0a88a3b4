# Ring bench measurements evaluated twice

The first dl_core_ring printed every figure and then printed each one again as failed (tt, schematic). Netlist .meas lines are evaluated once more after a .control block runs, and by then the vectors they use are gone. All measurements of the ring bench now run inside its control block.
