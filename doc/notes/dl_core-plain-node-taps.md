# Taps on the plain-inverter node

Each tap of the delay line is taken at the plain-inverter node of its cell (port tap of delay_cell, net sK in dl_core) and buffered by three inverters. Tap 0 comes from the plain node of the T0 driver (net drive). The plain node has the polarity of the cell input, so three inversions give bK the polarity that it had on the cell output, and the units and their windows are unchanged.

Window 1 (b0 rising to b1 falling) is the N = 1 lobe. It now spans three edges:

- the rise of t0 through the T0 driver's pseudo-nMOS load, a pMOS on vbp (starved),
- the fall of the first stage of cell 1 through its nMOS starving device on vbn (starved),
- the rise of the plain node s1 (unstarved), plus the difference between the latencies of the b1 buffer (tap rising) and the b0 buffer (tap falling).

With the taps on the cell outputs, the first stage of every tap buffer detected the slow pseudo-nMOS ramp, and window 1 moved against the starving current (note "Window 1 does not track the cell delay over codes and corners"). The plain node switches on the edge of a plain inverter, so the buffer latency no longer depends on the code.

## First figures

With the first-cut sizes and the taps moved (schematic, dl_core_sweep, 25 C, 1.8 V):

| Corner | Window 1, code 0 / 8 / 31 (ps) | Window 2, code 0 / 31 | D, code 0 / 31 |
|---|---|---|---|
| tt | 139.3 / 103.6 / 64.2 | 100.6 / 100.2 | 130.2 / 93.6 |
| ss | 154.2 / 113.2 / 69.7 | 114.6 / 117.5 | 148.5 / 108.8 |
| ff | 119.8 / 89.6 / 55.0 | 94.2 / 92.0 | 114.5 / 82.0 |

Window 1 was about 75 % starved (26 ps unstarved at tt). At a held code it drifted by -7.1 % (ss, code 11, -40 C, 1.62 V), +5.0 % (ss, -40 C, 1.98 V), -4.7 % (ff, code 4, 85 C, 1.62 V) and +1.4 % (ff, 85 C, 1.98 V), against +30, -21, +23 and -7 % with the taps on the outputs. These windows still rested on the 74 fF MIM dummy on b0, which held b0 back; the first cut's tap buffers were sized for 150 fF.

## Design

The sizes below are those of the transmitter's schematic and of the drawn core (cells/delay_cell.spice, cells/dl_core.spice, layout/dl_core.tcl).

| Part | Sizes (p / n, um, l = 0.15 unless given) | Reason |
|---|---|---|
| cell starving pMOS XM1, nMOS XM4 | 11.7 in two fingers / 3.75 | 2.9 times the masters, at half again the first cut's width, so that vbp keeps headroom at 1.62 V |
| cell switches XM2, XM3, plain inverter XM5, XM6 | 2.5 / 0.85, 1 / 0.85 | first cut |
| pseudo-nMOS XM7 on vbp, XM8 | 3 / 1.25 | XM7 at half again the first cut's width, with XM1 |
| T0 driver, added stage | as the cell's last two stages, and as its starved inverter | T0 has the edges of every tap |
| masters XM13, XM14, XM15 | 4.05, 4.05 / 1.29 | 2.6 times the first cut's area, for matching |
| base mirror, DAC unit | 20 units and a 31-unit DAC of 1.72 x 1 um, 8.6 uA a unit | trim range from ss to ff with codes to spare |
| tap buffer stages | 1.09 / 0.6, 2.5 / 0.9, 8 / 2.9 (two fingers) | the first cut's first stage, then sized for 25 to 35 fF |
| end dummy on b0, b8 | 10 / 4 (two fingers), 3 / 2 | the ta inverter of a source unit and of a sink unit |

The buffer stages keep the first cut's ratio of pMOS to nMOS in the first stage (1.09 / 0.6). With 1.2 / 0.5 (the first size set below) the b1 path, which starts on a rising plain node, was slower than the b0 path by enough to lengthen window 1 by about 20 ps and shorten window 2 by as much (development copy, dl_core_sweep, tt, 25 C, 1.8 V). A first stage of 2.4 / 1.0, which would halve its offset, lengthened both windows by about 11 ps and was not kept.

Window 1 at 25 C and 1.8 V (`python3 -m hutch_pulse.records windows --corner C --codes 0 8 16 24 31`, dl_core_sweep, schematic, on a development copy with these sizes):

| Corner | Window 1, code 0 / 8 / 16 / 24 / 31 (ps) | Window 2, code 0 / 31 (ps) | Ring, code 0 / 31 (MHz) |
|---|---|---|---|
| tt | 121.8 / 103.1 / 91.8 / 84.2 / 79.3 | 90.5 / 102.4 | 501.8 / 583.2 |
| ss | 134.2 / 113.7 / 101.4 / 93.5 / 88.6 | 108.5 / 126.7 | 438.1 / 491.1 |
| ff | 111.8 / 95.4 / 85.2 / 78.2 / 73.5 | 77.3 / 84.0 | 564.2 / 674.4 |

Window 1 follows the starving current at every corner, and window 2 (the even windows, a pseudo-nMOS fall and a starved rise) grows slowly with the code, because the pull-down of the pseudo-nMOS stage fights a stronger pull-up. At ss the two nearly cancel in the ring above code 16, so the count hardly moves there (see the trim note, "The trim takes K over the code").

## Aims and results of the size sets drawn for the wiring

The aims were set on the extracted core at 25 C and 1.8 V: window 1 near 104 ps at a code between 12 and 19 at tt, 104 ps or less by code 28 at ss, still 104 ps or more at code 3 at ff, a step of window 1 of at most 3 % per code where a corner can pick, and a supply power of dl_core at tt no higher than the first cut's. The power reference is the first cut (commit 5c0d468) in dl_core_taps at tt, code 15, 25 C, 1.8 V: 2.17 mW schematic and 2.36 mW extracted.

### Windows over the codes

`python3 -m hutch_pulse.records windows --corner C --codes ...` (dl_core_sweep, 25 C, 1.8 V) on the schematic of commit bbe708e, and with `--core` on its extraction (`signoff extract`, the kept size set 7):

| Corner, view | Code | D (ps) | Window 1 (ps) | Window 2 (ps) | Ring (MHz) |
|---|---|---|---|---|---|
| tt, schematic | 0 / 15 / 31 | 158.5 / 129.2 / 112.9 | 163.2 / 129.4 / 108.6 | 162.3 / 135.5 / 122.6 | 331.6 / 407.0 / 465.6 |
| tt, extracted | 0 / 15 / 31 | 268.5 / 219.5 / 192.1 | 296.8 / 232.7 / 193.7 | 266.7 / 224.0 / 203.5 | 176.9 / 217.5 / 249.4 |
| ss, schematic | 0 / 15 / 31 | 181.3 / 147.7 / 129.5 | 195.2 / 153.3 / 127.6 | 177.7 / 149.7 / 137.9 | 289.4 / 355.5 / 405.1 |
| ss, extracted | 0 / 15 / 31 | 324.8 / 262.2 / 228.1 | 378.8 / 292.7 / 241.6 | 305.0 / 254.1 / 231.1 | 146.0 / 181.8 / 209.6 |
| ff, schematic | 0 / 15 / 31 | 138.4 / 113.7 / 99.6 | 134.9 / 108.4 / 92.1 | 148.8 / 124.2 / 111.4 | 380.9 / 463.7 / 529.5 |
| ff, extracted | 0 / 15 / 31 | 223.7 / 185.8 / 164.1 | 231.2 / 184.4 / 155.0 | 236.1 / 200.7 / 183.0 | 212.9 / 257.6 / 292.9 |

The schematic sweeps also ran codes 3, 8, 12, 19, 24 and 28, and the extracted ones codes 3 and 28. dl_core_sweep now runs to 46 ns, so that the slower extracted ring still gives the three rising edges that its ring frequency needs (the schematic sweeps above ran to 36 ns, which their ring does not need). Window 1 at the codes that the aims name:

| Aim | Schematic | Extracted | Met |
|---|---|---|---|
| tt, about 104 ps at a code from 12 to 19 | 134.7 to 123.2 ps | 232.7 ps at code 15 | no |
| ss, 104 ps or less by code 28 | 131.3 ps | 249.4 ps | no |
| ff, 104 ps or more at code 3 | 128.0 ps | 219.3 ps | yes |
| step of at most 3 % per code | 1.8 % per code from 0 to 3 at tt, less above | 1.9 % per code from 0 to 3 at tt, 2.1 % at ss | yes where measured |

No corner reaches 104 ps on the extracted core, so no corner has a code to pick. The step was measured over the codes of the sweeps only, and the largest steps are at the lowest codes.

The schematic windows follow D: window 1 / D stays between 0.96 and 1.03 at tt and between 0.92 and 1.08 over the three corners, and window 2 lies within 21 % of window 1 (ff, code 31). The taps now add no code-dependent latency of their own.

### D, schematic against extracted

| Corner, code | D schematic (ps) | D extracted (ps) |
|---|---|---|
| tt, code 15 | 129.2 | 219.5 |
| ss, code 31 | 129.5 | 228.1 |

### Drift at a held code

`python3 -m hutch_pulse.records drift --corner C --codes 31 --core ...` (dl_core_sweep, extracted, from 25 C and 1.8 V at the same process). Code 31 is the code nearest 104 ps at every corner on the extracted core.

| Process, held code | Temp, vdd, res and cap | D | Window 1 |
|---|---|---|---|
| ss, 31 | -40 C, 1.62 V, high | +25.8 % | +8.8 % |
| ss, 31 | -40 C, 1.98 V, high | -3.8 % | +0.2 % |
| ss, 31 | 85 C, 1.62 V, high | +9.2 % | -0.4 % |
| ss, 31 | 25 C, 1.8 V, low | 0.0 % | 0.0 % |
| ff, 31 | 85 C, 1.98 V, low | -10.1 % | -0.2 % |
| ff, 31 | 85 C, 1.62 V, low | +9.0 % | +0.4 % |
| ff, 31 | 25 C, 1.8 V, high | 0.0 % | 0.0 % |

Window 1 holds within 1 % at every point but ss at -40 C and 1.62 V (+8.8 %), while D moves by up to 26 %: the passives no longer reach window 1, and supply and temperature move its starved and unstarved edges in opposite directions.

The drift on the schematic was not run for this size set, because no corner has a code near 104 ps there either (tt reaches 108.6 ps at code 31).

## Attempts on the extracted core

Each size set was drawn from layout/dl_core.tcl, passed DRC and LVS, and was extracted with `signoff extract signoff/hutch_pulse_core.toml dl_core`. Figures are from dl_core_taps at tt, 25 C, 1.8 V (extracted), with the kit's tt models and the bench run outside signoff; window 1 there is the same measurement as in dl_core_sweep, and the power is its power_mw over one clock period at 100 MHz.

| Set | What changed | Window 1 at code 0 / 15 / 31 (ps) | Power at code 15 (mW) |
|---|---|---|---|
| first cut | taps on the outputs, commit 5c0d468 | - / 206.1 / - | 2.36 |
| 1 | development-start cell, new tap buffers and dummies, base 32 units of 0.75 um | - / 237.7 / - | 2.39 |
| 2 | cell scaled up (XM1 8, XM4 12 at l = 0.3, XM5 3, XM7 4), masters at the cells' finger | - / 230.5 / - | 2.37 |
| 3 | units of 0.42 um, masters and XM4 at l = 0.25, XM7 7.5 in three fingers, small switches and plain inverter | 281.0 / 228.5 / 195.5 | 2.42 (1.94 at code 0, 2.90 at code 31) |
| 4 | set 3 with units of 0.75 um (1.8 times the current) | - / 178.4 / - | 3.23 |
| 5 | set 3 with XM5 4, XM6 2, XM3 2.5, XM8 2 | 273.0 / - / 177.9 | 2.03 at code 0, 3.02 at code 31 |
| 6 | set 5 with XM7 5 in two fingers | - / 256.0 / 213.0 | 1.94 (2.31 at code 31) |
| 7, kept | set 6 with units of 0.56 um | - / 232.7 / - | 2.12 |

Fitting window 1 = U + S / I over codes 0 and 31 (I = 32 + code) gives an unstarved part U of 108 ps for set 3 and 80 ps for set 5. The strong plain inverter of set 5 took 28 ps out of U, and nothing else moved it much: every node of the cell carries 6 to 9 fF of wire, and its edges follow the ramps of the stage before.

Reaching 104 ps at code 15 with U = 80 ps would need S / I near 24 ps, about five times the current of set 7 at code 15. Most of the supply power is static: in set 7 the idle supply current is 0.88 or 1.04 mA (four or five pseudo-nMOS outputs low), of which 0.165 mA is each pseudo-nMOS load and 0.22 mA the two masters. Raising the current therefore raises the power almost in proportion (set 4: 1.8 times the current, 3.23 mW), and the first cut's 2.36 mW caps it.

## First-cut cell on the extracted core

The cell, the T0 driver and the added stage went back to the first cut's sizes, with a base of 27 units of 1.29 x 1 um, masters of 2.7 um (XM13, XM14) and 0.86 um (XM15), and tap buffers of 1.09 / 0.6, 2.5 / 0.9 and 8 / 2.9 um. The layout of commit 7f52b3d draws these sizes and passes DRC and LVS (note "dl_core layout", section "Checks").

`python3 -m hutch_pulse.records windows --corner C --codes 0 15 31` (dl_core_sweep, 25 C, 1.8 V) on the schematic, and with `--core` on the extraction of commit 7f52b3d (`signoff extract signoff/hutch_pulse_core.toml dl_core`):

| Corner, view | Code | D (ps) | Window 1 (ps) | Window 2 (ps) | Ring (MHz) |
|---|---|---|---|---|---|
| tt, schematic | 0 / 15 / 31 | 105.7 / 95.0 / 90.9 | 125.3 / 101.2 / 89.0 | 89.4 / 91.7 / 95.3 | 495.8 / 550.5 / 574.8 |
| tt, extracted | 0 / 15 / 31 | 220.8 / 199.9 / 192.0 | 264.3 / 213.0 / 186.7 | 187.3 / 192.4 / 200.9 | 224.0 / 246.8 / 256.5 |
| ss, schematic | 0 / 15 / 31 | 120.8 / 110.0 / 106.6 | 138.8 / 112.7 / 100.8 | 106.9 / 110.8 / 115.5 | 432.6 / 473.8 / 488.8 |
| ss, extracted | 0 / 15 / 31 | 255.1 / 232.9 / 225.7 | 300.5 / 242.8 / 215.3 | 221.1 / 229.6 / 240.5 | 193.5 / 211.1 / 217.4 |
| ff, schematic | 0 / 15 / 31 | 93.8 / 83.7 / 79.4 | 113.9 / 92.1 / 80.7 | 76.4 / 77.5 / 80.1 | 560.5 / 627.2 / 660.6 |
| ff, extracted | 0 / 15 / 31 | 194.1 / 175.1 / 167.3 | 233.1 / 188.5 / 164.7 | 163.6 / 166.6 / 172.9 | 255.5 / 282.9 / 295.9 |

| Corner, code | D schematic (ps) | D extracted (ps) |
|---|---|---|
| tt, code 15 | 95.0 | 199.9 |
| ss, code 31 | 106.6 | 225.7 |

D on the drawn core is 2.1 times the schematic's at every corner and code run, and the ring runs 2.2 times slower. Every node of the cell carries 5 to 7 fF of wire against a few fF of device load, and the test-mode ring also drives the 28 fF of the ring's return along the delay row (note "dl_core layout", section "Wiring").

Against the aims, on the codes run:

| Aim | Schematic | Extracted | Met on the extracted core |
|---|---|---|---|
| tt, about 104 ps at a code from 12 to 19 | 101.2 ps at code 15 | 213.0 ps at code 15 | no |
| ss, 104 ps or less by code 28 | 100.8 ps at code 31 (code 28 not run) | 215.3 ps at code 31 | no |
| ff, 104 ps or more at code 3 | 113.9 ps at code 0, 92.1 ps at code 15 (code 3 not run) | 233.1 ps at code 0, 188.5 ps at code 15 | yes, from the codes on either side |
| step of at most 3 % per code | not run at neighbouring codes | not run at neighbouring codes | not measured |

Window 1 / D runs from 1.15 to 1.21 at code 0 down to 0.95 to 1.02 at code 31 in both views, so window 1 moves with the code faster than D. On the extracted core the ring at code 31 reaches 256.5 MHz at tt, about half of the 502 MHz that the trim needs, while the schematic ring covers it.

## Drift at the held code

`python3 -m hutch_pulse.records drift --corner C --codes N` at each corner's code from the CI run named in the README (dl_core_sweep, schematic, final sizes, from 25 C and 1.8 V at the same process), and f_c of the whole macro at that code, from the same CI run (trim bench at 25 C and 1.8 V, tx at the corner) or from `python3 -m hutch_pulse.tx` for the ff crossing:

| Process, held code | Temp, vdd, res and cap | D | Window 1 | f_c, whole macro |
|---|---|---|---|---|
| tt, 9 | 27 C, 1.8 V, nominal | 0.0 % | 0.0 % | 4.032 to 4.039 GHz, +0.2 % |
| ss, 17 | -40 C, 1.62 V, high | +22.7 % | +9.1 % | 3.984 to 3.875 GHz, -2.7 % |
| ss, 17 | -40 C, 1.98 V, high | -14.9 % | -2.1 % | not run |
| ss, 17 | 85 C, 1.62 V, high | +21.8 % | +2.8 % | 3.984 to 3.580 GHz, -10.1 % |
| ff, 3 | 85 C, 1.98 V, low | -7.5 % | +0.8 % | 3.981 to 4.007 GHz, +0.7 % |
| ff, 3 | 85 C, 1.62 V, low | +12.2 % | +0.3 % | 3.981 to 3.901 GHz, -2.0 % |

Window 1 drifts by 9.1 % at most where D drifts by up to 23 %. The aim of 8 % on f_c is met except at ss, 85 C, 1.62 V (-10.1 %), where window 1 moves by only 2.8 %: the rest is the output chain, whose fixed poles and lobe currents move with temperature at the high res and cap corner (R14), and which the trim cannot see. That point still meets the centre-frequency row (3.58 against at least 3.4 GHz).

## Final size set on the extracted core

The transmitter's size set (section "Design": starving devices 1.5 times the first cut's, base of 20 units of 1.72 x 1 um) was drawn from layout/dl_core.tcl with its parameters set to those sizes, passed DRC and LVS (`signoff run signoff/hutch_pulse_core.toml --only drc,lvs,pex,faults`), and was extracted with `signoff extract signoff/hutch_pulse_core.toml dl_core`. `python3 -m hutch_pulse.records windows --corner C --codes 0 15 31`, with and without `--core` on that extraction (dl_core_sweep, 25 C, 1.8 V):

| Corner, view | D, code 0 / 15 / 31 (ps) | Window 1 | Window 2 | Ring (MHz) |
|---|---|---|---|---|
| tt, schematic | 104.6 / 92.7 / 89.7 | 121.8 / 92.9 / 79.3 | 90.5 / 95.0 / 102.4 | 501.8 / 564.8 / 583.2 |
| tt, extracted | 218.4 / 195.3 / 190.0 | 256.9 / 195.5 / 165.9 | 189.3 / 199.5 / 216.4 | 226.4 / 252.4 / 259.1 |
| ss, schematic | 119.5 / 107.8 / 106.2 | 134.2 / 102.6 / 88.6 | 108.5 / 116.2 / 126.7 | 438.1 / 484.1 / 491.1 |
| ss, extracted | 251.3 / 228.0 / 225.1 | 288.9 / 219.8 / 188.3 | 224.1 / 241.0 / 264.6 | 196.5 / 215.6 / 218.0 |
| ff, schematic | 93.2 / 81.7 / 77.9 | 111.8 / 86.1 / 73.5 | 77.3 / 79.5 / 84.0 | 564.2 / 642.8 / 674.4 |
| ff, extracted | 193.8 / 171.8 / 164.9 | 230.5 / 177.1 / 150.3 | 165.6 / 170.6 / 181.5 | 255.7 / 288.2 / 300.1 |

| Corner, code | D schematic (ps) | D extracted (ps) |
|---|---|---|
| tt, code 15 | 92.7 | 195.3 |
| ss, code 31 | 106.2 | 225.1 |

The drawn core is again 2.1 times slower than the schematic, and window 1 / D follows the same course over the codes in both views.

## What is left

The aims of window 1 on the extracted core were missed at tt and ss by about a factor of two, for the size set of commit bbe708e, for the first-cut cell drawn at commit 7f52b3d and for the final size set (tables above), all on the channel floorplan. The standard-cell rows took the wire on each node of a cell from 5 to 7 fF down to 1 to 2 fF, and the cells were then sized 1.3 times wider for that wiring (note "dl_core layout", sections "Cell delay, schematic against extracted" and "Sizes for the drawn core"). The transmitter now runs on the extracted core, and K was calibrated there (note "The trim takes K over the code"). The tables of this note from the section "Windows over the codes" on are those of the channel floorplan.
