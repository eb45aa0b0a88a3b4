# Starved stage limited by its switches

In the first sizing the starved stage did not starve. In a development chain deck (six cells, each tap loaded by a tap buffer, tt, schematic) its output edge stayed near 38 ps while the bias current went from 100 uA to 400 uA, and the fitted unstarved part of the cell delay was 77 ps.

The starving devices were l = 0.5 um. The pMOS one needed about 1.6 V of gate drive for 100 uA, so it sat in triode, and the 1.2 um pMOS switch set the edge. The drain of a wide starving pMOS also holds nearly a full swing of charge, which is dumped onto stage1 when the switch closes.

We moved every starving device and both masters to l = 0.15 um and sized the switches to pass the full current. The pMOS side is left wide on purpose: its charge lifts stage1 quickly, so the rising-output path is tuned by the pseudo-nMOS rise and the falling-output path by the nMOS starving device. The fitted unstarved part is now about 67 ps (dl_core_sweep at tt, schematic), which is still above the 50 ps that was planned.
