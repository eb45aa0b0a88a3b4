# dl_core layout

The core is drawn by one Magic Tcl script (layout/dl_core.tcl) from the kit's device generators, and `make layout` writes build/layout/dl_core.gds. Every device size is a parameter at the top of the script, in the units of the schematic (total width, length, fingers), and each group is drawn by a loop over one proc: a delay cell, a tap buffer stage, a mirror unit. Placement and wires are written out in the script.

![dl_core layout](../dl_core_layout.png)

## Floorplan

Each row holds pMOS above and nMOS below a routing channel. The devices sit against the channel, first gates of a column on one line, and every device has its own guard ring tied to its rail. A substrate ring on vss surrounds the core.

- Bias row (bottom): the iref resistor, then the 47 mirror units of the base current and the five DAC bits spread evenly over both sides of the reference diode. A dummy unit ends each side, and the side without the bit-0 unit gets one more. The DAC switches, the vbn master and the two pMOS masters close the row. Eight channel tracks carry vbn, dac0 to dac4, vbp and nref, and vbp and vbn rise on metal4 to the delay row.
- Delay row (middle): input mux, T0 driver, a dummy cell, cells 1 to 8, a dummy cell, the added stage and the prescaler tap. The cells sit at one pitch of 11.4 um, set by the tap buffer beside each cell, which is wider than the four device columns of a cell. Each tap rises on metal4 from the jog between two cells.
- Tap row (top): the nine tap buffers, each beside the output of its own cell, and above them the two MIM end dummies on b0 and b8.

| Figure | Value |
|---|---|
| Size | 176.4 x 81.0 um |
| Area (signoff figure dl_core.area_um2) | 14283 um² |
| Cell pitch | 11.4 um |
| Wiring capacitance (dl_core.wiring_fF) | 1070 fF |

Every port is labelled on metal in the top cell: ck_line, ring_out and b0 to b8 on metal2, test and nref on metal3, code0 to code4 and iref on metal1, vdd and vss on the metal2 straps at the left edge.

## Checks

`signoff run signoff/hutch_pulse_core.toml --only drc,lvs,pex,faults` on the layout of commit 73804a3 passed: no DRC violation in the KLayout deck or in Magic's full rules, an LVS match of 174 devices and 21 ports, and capacitance extraction. The planted layout fault (base mirror drains on the bit-4 DAC track) is caught by LVS.

## Cell delay, schematic against extracted

D is the mean cell delay from the buffered taps, measured by the taps deck of the recorded code sweep (hutch_pulse.records.cell_delays) at 25 C and 1.8 V, once on the schematic cells and once on build/extracted/dl_core.spice from `signoff extract` of commit 73804a3.

| Corner, code | D schematic | D extracted |
|---|---|---|
| tt, code 15 | 103.9 ps | 222.0 ps |
| ss, code 31 | 105.9 ps | 228.3 ps |

## Trim step on the extracted core

The core bench (hutch_pulse.core_step, bench core) runs the test-mode ring on the extracted netlist at 25 C and 1.8 V, searches the code whose ring frequency is nearest 4.0 GHz / K (502.0 MHz) and prints the larger relative step to its neighbours. From `signoff sim signoff/hutch_pulse_core.toml core --corner C`, commit 73804a3:

| Corner | Code picked | Ring at that code | Ring at code 16 | step_pct |
|---|---|---|---|---|
| tt | 31 | 256.3 MHz | 228.7 MHz | 0.529 % |
| ss | 31 | 218.1 MHz | 195.4 MHz | 0.497 % |
| ff | 31 | 298.1 MHz | 265.7 MHz | 0.542 % |

The row trim_step (at most 3 %) is met at every corner, but only at the end of the code range, since the target is out of reach.

## The extracted ring runs at half the schematic frequency

The extracted cell delay is 2.1 times the schematic one, so the ring at code 31 reaches 256 MHz at tt against the 502 MHz that the trim needs (571 MHz on the schematic). With every extracted capacitor removed, the extracted netlist gives the schematic's delay to within 0.1 ps, so the loss is wiring capacitance alone. The cells' devices are 0.85 to 2.5 um wide and load each node with a few fF, and the wiring adds 9 to 10 fF on each tap (channel crossing, jog, metal4 riser to the tap buffer) and 1 to 5 fF on the inner nodes.

A first floorplan hung every device from its rail, and the ring ran at 215 MHz at code 31 (tt). Placing the devices against the channel raised it to 256 MHz. Of the 9.3 fF on a tap, 4.0 fF is the metal4 riser and the first tap buffer stage in the tap row (Magic extraction of a copy without the riser), so the next layout step is to place that first stage beside its cell and lift only its output. The remaining gap cannot be closed by the layout alone: the cell has to be sized for its wiring (wider starving and stage devices at the same ratios, or fewer, stronger stages), and the layout then redrawn from the new sizes.
