# Band filter: vb droop under the lobe

## What failed

With 3.6 pF on vb the N = 1 high pg lobe read 347 mV instead of the 300 mV that R_pg gives (output_chain scratch deck, tt, schematic). The lobe draws 0.25 pC through R_pg from vb, and the divider (3.1 kohm) is far too slow to replace it within 110 ps, so vb sagged by about 70 mV during the lobe.

## Fix

vb now carries four 30 um plates (7.3 pF). The lobe reads 321.5 mV (output_chain, tt, schematic), of which about 23 mV is the remaining droop. The average lobe current (25 uA for N = 1 high data) also shifts the DC level of vb by up to 80 mV through the divider, which moves only the pg bias of the cascodes, since C_d blocks it from bin.
