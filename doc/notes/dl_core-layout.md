# dl_core layout

The core is drawn by one Magic Tcl script (layout/dl_core.tcl) from the kit's device generators, and `make layout` writes build/layout/dl_core.gds. Every device size is a parameter at the top of the script, in the units of the schematic (total width, length, fingers), and each group is drawn by a loop over a few procs: a column of the delay row, a tap buffer, a mirror unit. Placement and wires are written out in the script.

![dl_core layout](../dl_core_layout.png)

## Floorplan

The core has three rows. The delay row and the buffer row are drawn like standard-cell rows, and the bias row keeps the earlier floorplan.

- Delay row (middle): input mux, T0 driver, cells 1 to 8, the added stage and the prescaler tap, nMOS half down. A p-tap strip lies under the vss rail, and an n-tap strip on the vdd rail at the top.
- Buffer row (top): the second and third stages of the nine tap buffers, each over its own cell, and the end dummies after b0 and b8. The row is flipped onto the delay row, so both pMOS halves sit in one n-well on the shared vdd rail. A p-tap strip lies under its vss rail at the top.
- Bias row (bottom): the iref resistor, the 51 mirror units of the base current (20) and the five DAC bits (31) spread over both sides of the reference diode, the masters, the DAC switches and the vbn master, every device in its own guard ring, with eight channel tracks on metal3. It is unchanged and sets the width of the core.

Every column of the delay row is a pMOS over an nMOS that share their first contact column. The diffusions of each half meet the middle on one line, and the middle (1.0 um between the halves) holds the gate contacts and the drain links on one line. A cell is five columns:

| Column | pMOS, nMOS | Gates | Drains |
|---|---|---|---|
| starving pair | XM1, XM4 | vbp in the upper band, vbn in the lower band | rail_p, rail_n to the next column on metal1 |
| starved inverter | XM2, XM3 | in, on the middle line | stage1 |
| plain inverter | XM5, XM6 | stage1 | the plain node s_k |
| first tap stage | tap stage 1 | s_k | tap_k_1, up to the buffer row |
| pseudo-nMOS | XM7, XM8 | vbp in the upper band, s_k in the middle | t_k |

Each drain link leaves on li along the middle line to the gate contact of the next column, which sits beside that column's first source contact. The plain node reaches the pull-down XM8 on metal1 over the tap stage's drain, and the cell output reaches the next cell's input on li across its starving pair. The T0 driver is the last three columns of a cell, and the added stage the first two. Cells 1 and 8 therefore see the same neighbours as the inner cells, and the earlier dummy cells are left out, since they would only lengthen t0 and ring_back.

The long and slow nets are kept off the middle line:

| Net | Route |
|---|---|
| vbp | metal3 along the upper band, one pad on each bias gate |
| vbn | metal2 along the lower band |
| vbp, vbn from the bias row | metal4 risers after the added stage |
| tap_k_1 | metal2 from the first stage's pMOS drain to a gate contact of the buffer's next stage in the band by the vdd rail |
| ring_back | metal4 over the nMOS half, from the added stage to the ring gate of the mux |
| test | metal3 under the vss rail, to the mux and the prescaler tap |
| test_n | metal1 and metal2 in the bands of the mux |
| b0 to b8 | li in the buffer row's middle, then metal2 (b8 on metal3 to the prescaler tap) |

A device of the delay and buffer rows is tiled from single-finger generator cells (`guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0`) at the contact pitch (l + 0.29 um), so that neighbouring fingers share their contact column exactly, and its gates are joined by a poly comb with one contact. Even contact columns are sources, odd ones drains. The sizes can grow in width and fingers without hand edits: the row heights follow the tallest finger of each half, the cell pitch follows the columns, and a cell drawn with every delay-cell width 1.5 times (XM1 in three fingers, XM4 and XM7 in two) or 2 times (XM1 in four fingers, XM2, XM4, XM7 and XM8 in two) passes DRC and LVS against a delay_cell.spice scaled the same way. These two cases were run on scratch copies and are not committed.

| Figure | Sizes of commit 476c428 | Transmitter sizes, commit b63c6ac |
|---|---|---|
| Size | 188.0 x 48.6 um | 188.0 x 47.5 um |
| Area (signoff figure dl_core.area_um2) | 9135 um² | 8933 um² |
| Delay and buffer rows | 61.6 x 22.3 um | |
| Cell pitch | 5.59 um | 6.03 um |
| Wiring capacitance (sum over every extracted capacitor) | 512 fF | 540 fF |

The transmitter's sizes (section "Sizes for the drawn core" below) are the ones in cells/delay_cell.spice and cells/dl_core.spice and at the top of the script.

Every port is labelled on metal in the top cell: ck_line, ring_out and b0 to b8 on metal2, test and nref on metal3, code0 to code4 and iref on metal1, vdd and vss on the metal2 straps at the left edge.

doc/dl_core_layout.png is build/layout/dl_core.gds drawn by KLayout's Python module with the kit's layer properties (sky130A.lyp), 1400 by 420 pixels, by `make layout-plot` (layout/plot.py).

## Checks

`signoff run signoff/hutch_pulse_core.toml --only drc,lvs,pex,faults` passed on the layout of commit 476c428 and again on commit 18d1c02, which draws the same layout from a tidier script (identical extraction), also from a clean clone: no DRC violation in the KLayout deck or in Magic's full rules (latch-up tap distance included), an LVS match of 158 devices and 21 ports, capacitance extraction, and the planted layout fault (base mirror drains on the bit-4 DAC track) caught by LVS.

With the transmitter's sizes, the whole of signoff/hutch_pulse_core.toml ended SIGNOFF PASS in the CI run on a clean clone named in the README (commit "Take core_in_transmitter off the pending list"): DRC, LVS, extraction, the core bench at tt, ss and ff, and the layout fault. In the same run the transmitter configuration simulated this extraction in every bench, and the ring gate fault, whose patch now changes the layout script as well as the schematic, was caught by ring_start.

## Wiring

Capacitance of each net, summed over every extracted capacitor on it (build/extracted/dl_core.spice from `signoff extract signoff/hutch_pulse_core.toml dl_core`, final sizes):

| Net | Channel floorplan, commit 8223e73 (fF) | Standard-cell rows, commit 476c428 (fF) | Transmitter sizes, commit b63c6ac (fF) |
|---|---|---|---|
| T0 output (t0) | 7.54 | 1.28 | 1.54 |
| T0 plain node (drive) | 5.65 | 1.15 | 1.43 |
| first stage (xcell4_stage1) | 4.71 | 0.95 | 1.13 |
| plain node (s4, the tap) | 5.65 | 1.13 | 1.42 |
| cell output (t4) | 6.06 | 1.28 | 1.54 |
| starving drains (xcell4_rail_n, xcell4_rail_p) | 1.66, 3.29 | 0.71, 1.51 | 1.24, 1.90 |
| first tap stage output (tap4_1) | 6.11 | 1.85 | 1.85 |
| second tap stage output (tap4_2) | 5.77 | 1.31 | 2.00 |
| buffered tap (b4) | 2.87 | 1.16 | 1.83 |
| ring's return (ring_back) | 28.83 | 5.92 | 6.43 |
| mux output (line_in) | 8.21 | 1.39 | 1.43 |

Cells 1 and 8 match cell 4 within 0.05 fF, and tap0_1 to tap8_1 lie between 1.81 and 1.88 fF. What is left on each node is mostly the li of its own contact columns beside the source columns on the rails.

rail_p misses its aim of 1 fF. Of its 1.51 fF, 1.05 fF is to vdd, most of it the li on the 5.85 um contact columns of XM1 running beside XM1's own vdd columns. The total length of those columns is the width of XM1 whatever the finger count, so more fingers do not help. The generator's contact coverage (diffcov) would shorten them, but at the price of source resistance in the starving device, which a capacitance-only extraction would not show, so it was not used.

## Cell delay, schematic against extracted

`python3 -m hutch_pulse.records windows --corner C --codes 0 15 31`, with `--core` on the extraction of commit 476c428 (dl_core_sweep, 25 C, 1.8 V, final sizes):

| Corner, view | D, code 0 / 15 / 31 (ps) | Window 1 (ps) | Ring (MHz) |
|---|---|---|---|
| tt, schematic | 104.6 / 92.7 / 89.7 | 121.8 / 92.9 / 79.3 | 501.8 / 564.8 / 583.2 |
| tt, extracted, commit 476c428 | 126.5 / 112.4 / 108.9 | 145.0 / 110.5 / 94.2 | 406.9 / 456.7 / 470.6 |
| tt, extracted, channel floorplan | 218.4 / 195.3 / 190.0 | 256.9 / 195.5 / 165.9 | 226.4 / 252.4 / 259.1 |
| ss, schematic | 119.5 / 107.8 / 106.2 | 134.2 / 102.6 / 88.6 | 438.1 / 484.1 / 491.1 |
| ss, extracted, commit 476c428 | 145.5 / 131.1 / 129.0 | 162.6 / 123.9 / 106.7 | 353.0 / 390.4 / 396.3 |
| ss, extracted, channel floorplan | 251.3 / 228.0 / 225.1 | 288.9 / 219.8 / 188.3 | 196.5 / 215.6 / 218.0 |
| ff, schematic | 93.2 / 81.7 / 77.9 | 111.8 / 86.1 / 73.5 | 564.2 / 642.8 / 674.4 |
| ff, extracted, commit 476c428 | 112.0 / 98.8 / 94.4 | 130.4 / 100.3 / 85.5 | 460.4 / 521.6 / 545.0 |
| ff, extracted, channel floorplan | 193.8 / 171.8 / 164.9 | 230.5 / 177.1 / 150.3 | 255.7 / 288.2 / 300.1 |

The extracted cell delay is now 1.21 times the schematic one at tt code 15 and at ss code 31, against 2.1 times on the channel floorplan, and the extracted ring at code 31 runs at 81 % of the schematic's at tt, ss and ff. The schematic rows at ff and the channel floorplan's rows are from the note "Taps on the plain-inverter node", section "Final size set on the extracted core".

With the transmitter's sizes (next section), the same records, run on the schematic of commit b63c6ac and with `--core` on its extraction:

| Corner, view | D, code 0 / 15 / 31 (ps) | Window 1 (ps) | Ring (MHz) |
|---|---|---|---|
| tt, schematic | 103.9 / 92.0 / 89.3 | 115.8 / 86.6 / 73.3 | 508.6 / 573.3 / 590.0 |
| tt, extracted | 121.4 / 107.4 / 104.3 | 134.8 / 100.5 / 84.8 | 427.6 / 482.0 / 495.9 |
| ss, schematic | 117.6 / 105.9 / 104.6 | 127.7 / 96.1 / 82.7 | 448.3 / 496.2 / 502.3 |
| ss, extracted | 138.4 / 124.0 / 122.1 | 150.9 / 112.7 / 96.5 | 374.4 / 416.1 / 422.2 |
| ff, schematic | 92.5 / 81.0 / 77.6 | 103.2 / 77.4 / 65.1 | 572.9 / 652.7 / 681.1 |
| ff, extracted | 107.2 / 94.3 / 90.5 | 118.4 / 88.8 / 74.5 | 485.4 / 550.9 / 573.3 |

D at tt, code 15 is 92.0 ps on the schematic and 107.4 ps extracted, and at ss, code 31 104.6 and 122.1 ps (1.17 times at both). On the size set before the tap buffers were widened (commit 3353f39) the extracted D was 104.0 ps at tt, code 15 and 119.0 ps at ss, code 31, and its sweeps also ran codes 3, 8, 24 and 28. Above code 24 the ring hardly moves there (tt 508.2 to 510.8 MHz, ss 432.7 to 432.6 MHz), because window 1 shortens with the current while window 2 lengthens. The trim reads K at the code there (note "The trim takes K over the code").

## Sizes for the drawn core

The standard-cell rows left the extracted cell 1.21 times slower than the schematic, so window 1 at tt reached 110.5 ps at code 15 (table above), and 4.0 GHz would have fallen near the top of the code range at ss. The delay cells were sized for that wiring with a schematic copy that carried 1.2 fF on every switching node, which gave the extracted window 1 of commit 476c428 within 0.6 ps (scratch runs, not committed):

- Every device of the delay cell, the T0 driver and the added stage 1.3 times wider (XM1 15.3 um in three fingers). Window 1 at tt, code 15 went from 110.5 to 102.5 ps on the extraction. The core's supply power at tt, code 15 (dl_core in normal mode at 100 MHz with its tap loads, 27 C, 1.8 V) was 2.96 mW for the earlier sizes on the schematic and 3.55 mW for these sizes extracted. Halving the masters and the DAC current with the cells 1.4 times wider gave 103.1 ps at 3.11 mW on the copy with the estimated wire, but XM15 would have come down to 0.65 um and about 38 mV of sigma Vt, so it was not kept.
- At ss, 25 C, 1.8 V and code 28, vbn then sat at 1.31 V, which left the pMOS copy XM14 0.49 V of drain headroom against a gate drive near 1.5 V. The vbn master XM15 and the cells' starving nMOS went to twice the width (2.58 and 9.75 um, the same ratio), and vbn came down to 1.10 V there (extracted, a .op of dl_core). At ss, -40 C, 1.62 V it is 1.02 to 1.05 V over codes 15 to 31.
- The DAC unit went from 1.72 to 1.8 um (about 9 uA), which moved every corner's window about 3 % faster, so that ss and ff keep codes to spare on both sides.
- Every tap buffer's first and second stages became twice as wide and its third 1.5 times, with the plain inverters 1.5 times, for the matching of window 1 (note "Which block moves mismatch sample 5", section "On the drawn core"). Window 1 at tt, code 15 went from 98.6 to 100.5 ps, and the core's power at tt, code 13 from 3.56 to 3.64 mW.

The starving nMOS was first drawn in four fingers of 2.45 um. The script then left the n-well of the pMOS half in pieces at every cell, 9 errors of nwell.2a in both decks and 18 of hvi.5 in Magic's, although LVS matched. Three fingers of 3.25 um pass.

## What did not work

- The generator's own fingers. With nf above 1 and l under 0.26 um it places the poly contacts of alternate fingers at opposite ends (its min_allc rule), and turning topc or botc off does not change that. Such a device cannot have one gate contact on the middle line, so the rows tile single-finger cells instead.
- Shared diffusion between devices of different widths. Each generator cell cuts its own contacts, so two cells can share a contact column only where the columns are the same height. Series devices (the starving pair and the starved inverter, the NAND stack) therefore sit on separate diffusions with a metal1 link.

## History

The first floorplans placed every device in its own guard ring, pMOS and nMOS on either side of a routing channel of seven tracks, at a cell pitch of 10.25 um (188.0 x 62.5 um, 11744 um², 846 fF of wiring). Every gate line and drain strip crossed the channel, so every node of a cell carried 5 to 7 fF of wire, and the extracted cell delay stayed 1.7 to 2.1 times the schematic one over the size sets of commits 90797c8, bbe708e and 7f52b3d and the final sizes. Within that floorplan, moving the devices against the channel and the first tap stage beside its cell took the wire on a tap of the first cut from 12.7 to 7.4 fF (commit 90797c8). The standard-cell rows replaced that floorplan for the delay line and the tap buffers.
