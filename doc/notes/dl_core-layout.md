# dl_core layout

The core is drawn by one Magic Tcl script (layout/dl_core.tcl) from the kit's device generators, and `make layout` writes build/layout/dl_core.gds. Every device size is a parameter at the top of the script, in the units of the schematic (total width, length, fingers), and each group is drawn by a loop over one proc: a delay cell, a tap buffer stage, a mirror unit. Placement and wires are written out in the script.

![dl_core layout](../dl_core_layout.png)

## Floorplan

Each row holds pMOS above and nMOS below a routing channel. The devices sit against the channel, first gates of a column on one line, and every device has its own guard ring tied to its rail. A substrate ring on vss surrounds the core.

- Bias row (bottom): the iref resistor, then the 51 mirror units of the base current (20) and the five DAC bits (31), spread evenly over both sides of the reference diode. A dummy unit ends each side, and the side without the bit-0 unit gets one more. The vbp master and the pMOS copy into the vbn master flank the reference diode in the upper half, and the DAC switches and the vbn master close the row. The reference diode, both masters and the copy are drawn by one proc (mirror_device). Eight channel tracks carry vbn, dac0 to dac4, vbp and nref, and vbp and vbn rise on metal4 to the delay row.
- Delay row (middle): input mux, T0 driver, a dummy cell, cells 1 to 8, a dummy cell, the added stage and the prescaler tap. Each cell slot holds the four device columns of the cell and the first stage of its tap buffer. The plain-inverter node reaches the pseudo-nMOS gate on the jog track and the first tap stage on metal3 along the tap track, the cell output goes on to the next cell on metal3 along the link track, and the first stage's output rises on metal4 to the tap row. The cells sit at one pitch of 10.25 um, five columns of 2.05 um, which is the least that single-finger devices with their own guard rings allow. The second and third tap stages (4.62 um) fit inside it. The dummy cells have the same columns, every terminal on its rail.
- Tap row (top): the second and third stages of the nine tap buffers, each above its own cell, and after b0 and b8 the end dummies, the tap inverters of a source unit and of a sink unit.

Every device of the cell, the T0 driver and the added stage has one finger, as in the schematic, except the starving pMOS (11.7 um in two fingers), which sets the height of the delay row's upper half. The bias row sets the width of the core: its units of l = 1 um, each in its own guard ring, run well past the 133 um of the delay row. Only the bias nets run the full width, and their capacitance does not slow the ring.

The script also handles fingered devices of length 0.25 um and more (gate contacts at both ends of each finger, both rows joined on metal1) and straps a fingered device before its series link.

| Figure | Value |
|---|---|
| Size | 188.0 x 62.5 um |
| Area (signoff figure dl_core.area_um2) | 11744 um² |
| Cell pitch | 10.25 um |
| Wiring capacitance (dl_core.wiring_fF) | 846 fF |

Every port is labelled on metal in the top cell: ck_line, ring_out and b0 to b8 on metal2, test and nref on metal3, code0 to code4 and iref on metal1, vdd and vss on the metal2 straps at the left edge.

doc/dl_core_layout.png is build/layout/dl_core.gds drawn by KLayout's Python module with the kit's layer properties (sky130A.lyp), 1400 by 420 pixels, by `make layout-plot` (layout/plot.py).

## Checks

`signoff run signoff/hutch_pulse_core.toml --only drc,lvs,pex,faults` passed on the layout of commit 7f52b3d and again on the final sizes (starving devices 1.5 times wider, base of 20 units), in the run of `make test` before the CI run named in the README: no DRC violation in the KLayout deck or in Magic's full rules, an LVS match of 158 devices and 21 ports, and capacitance extraction. The planted layout fault (base mirror drains on the bit-4 DAC track) applies to the script without offset and is caught by LVS. The size, area and wiring in the table above are those of the final sizes.

## Wiring

Wiring capacitance of the nodes of one cell, summed over every extracted capacitor on the net (build/extracted/dl_core.spice from `signoff extract`):

| Node | First cut, commit 90797c8 layout (fF) | Plain-node taps, commit bbe708e (fF) | First-cut cell on plain-node taps, commit 7f52b3d (fF) |
|---|---|---|---|
| cell output (t1) | 7.4 | 6.6 | 5.7 |
| T0 output (t0) | 8.9 | 8.6 | 7.1 |
| first stage (stage1) | 4.7 | 6.0 | 4.7 |
| plain node (s1, the tap) | 3.1 | 6.6 | 5.6 |
| starving drains (rail_n, rail_p) | 1.3, 3.2 | 3.9, 3.3 | 1.3, 3.2 |
| first tap stage output, riser to the tap row (tap1_1) | | 5.8 | 6.3 |

Most of it comes from the channel: every gate line and drain strip crosses seven tracks, and the cell output runs one pitch on metal3. The cell's switching devices are 0.85 to 2.5 um wide and load each node with a few fF, so at the present sizes the wiring is about half of every node. The ring's return (ring_back, from the added stage to the input mux along the whole delay row on metal3) carries 27.8 fF, which slows the test-mode ring but not the windows.

## Cell delay, schematic against extracted

D is the mean cell delay from dl_core_sweep (`python3 -m hutch_pulse.records windows`, with --core build/extracted/dl_core.spice for the extracted core), 25 C, 1.8 V.

| Sizes, layout | tt, code 15, schematic | tt, code 15, extracted | ss, code 31, schematic | ss, code 31, extracted |
|---|---|---|---|---|
| First cut, commit 90797c8 | 103.9 ps | 212.0 ps | 105.9 ps | 218.5 ps |
| Plain-node taps, commit bbe708e | 129.2 ps | 219.5 ps | 129.5 ps | 228.1 ps |
| First-cut cell on plain-node taps, commit 7f52b3d | 95.0 ps | 199.9 ps | 106.6 ps | 225.7 ps |
| Final sizes (starving devices 1.5 times wider, base of 20 units) | 92.7 ps | 195.3 ps | 106.2 ps | 225.1 ps |

The first cut's figures came from the taps deck of the recorded code sweep (hutch_pulse.records.cell_delays), which measures D on the buffered taps as dl_core_sweep does on t0 and t8.

On the present sizes the extracted cell delay is 2.1 times the schematic one at both points. The cell's devices are small, so the 5 to 7 fF of wire on each node weighs more than it did on the wider set of commit bbe708e (1.7 times), although the extracted D itself is 19.6 ps shorter at tt, code 15 and 2.4 ps shorter at ss, code 31. The windows and ring frequencies of both views, and what they mean for the aims, are in the note "Taps on the plain-inverter node".

## First cut on the extracted core

The figures below are the first cut's (taps on the cell outputs), kept for the record.

### Trim step

The core bench (hutch_pulse.core_step, bench core) runs the test-mode ring on the extracted netlist at 25 C and 1.8 V, searches the code whose ring frequency is nearest 4.0 GHz / K (502.0 MHz) and prints the larger relative step to its neighbours. From `signoff sim signoff/hutch_pulse_core.toml core --corner C`, commit 90797c8:

| Corner | Code picked | Ring at that code | Ring at code 16 | step_pct |
|---|---|---|---|---|
| tt | 31 | 264.7 MHz | 237.1 MHz | 0.506 % |
| ss | 31 | 225.2 MHz | 202.6 MHz | 0.471 % |
| ff | 31 | 307.8 MHz | 275.3 MHz | 0.520 % |

These figures came from a search on a constant K (7.9675), which sent the unreachable target to code 31. The trim now takes K over the code (note "The trim takes K over the code"), whose prediction falls with the code, so the same out-of-reach target now lands at the slow end: in the CI run on a clean clone the core bench picked code 1 at every corner and gave 2.984 % at tt, 3.011 % at ss and 2.899 % at ff (extracted), and trim_step misses at ss. It stands in signoff/pending until the cell is sized for its wiring.

### The first cut's extracted ring ran at half the schematic frequency

The extracted cell delay is about twice the schematic one, so the ring at code 31 reaches 264.7 MHz at tt against the 502 MHz that the trim needs (571 MHz on the schematic in the recorded code sweep, hutch-pulse, Results at the typical corner). With every extracted capacitor removed, the extracted netlist gives the schematic's delay to within 0.1 ps, so the loss is wiring capacitance alone. The cells' devices are 0.85 to 2.5 um wide and load each node with a few fF, and the wiring adds about 7.4 fF on each tap (channel crossings, the metal3 link to the next cell, the gate line of the first tap stage) and 1 to 5 fF on the inner nodes.

Three floorplans were extracted, with the ring at code 31 at tt:

| Floorplan | Wiring on a tap | Ring at code 31 |
|---|---|---|
| Devices hung from their rails, taps lifted to the tap row | 12.7 fF | 214.7 MHz |
| Devices against the channel, taps lifted to the tap row | 9.3 fF | 256.3 MHz |
| Devices against the channel, first tap stage beside its cell | 7.4 fF | 264.7 MHz |

The remaining gap cannot be closed by the layout alone. The cell has to be sized for its wiring (wider starving and stage devices at the same ratios, or fewer and stronger stages), and the layout then redrawn from the new sizes, which the script takes as parameters.
