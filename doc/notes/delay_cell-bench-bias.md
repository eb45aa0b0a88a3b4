# Bench DAC did not match the core DAC

delay_cell_delay gave 102 ps at code 10 (tt, schematic), while dl_core_taps gave 111 ps for the same code. The bench built the DAC total as one 19.5 um device, but dl_core builds it from 0.75 um fingers. Narrow fingers carry less current per micron (about 3.2 uA per unit instead of 3.75 uA), so the bench biased the cell harder (vbp 0.515 V against 0.579 V).

The bench now draws the DAC total as 16 + code fingers of the unit width. It gives 110.4 ps at code 10, 25 C and 1.8 V, against 110.8 ps in dl_core_taps.
