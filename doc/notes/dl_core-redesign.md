# Starved fraction of the delay cell (redesign not met)

The trim holds only if window 1, the ring's mean delay and the held-code drift all follow the starving current. We set out to make the starved inverter carry at least 80 % of the cell delay D on both edges, at the D of about 105 ps that gives 4.0 GHz. The three-stage cell of the specification does not get there: its plain inverter and pseudo-nMOS pull-down hold about 60 ps per cell that no starving current reaches. The core therefore stays at the first cut, and this note records what was measured and what a fix needs. Every figure is schematic.

## Where the delay goes

We measured the starved fraction s = -d ln D / d ln I by raising the DAC current from 31 to 39 units (codes 15 and 23) in a development chain deck of five cells, each output loaded by a tap-buffer first stage (tt, 25 C, 1.8 V; the deck is not in the project). Fitting D = U + S/I to each stage gives its unstarved part U:

| Stage | Falling output (ps) | unstarved | Rising output (ps) | unstarved |
|---|---|---|---|---|
| starved inverter | 45.9 | 26.3 | 28.6 | 28.6 |
| plain inverter | 30.0 | 25.4 | 21.7 | 19.8 |
| pseudo-nMOS | 28.7 | 33.5 | 51.3 | none |
| cell | 104.6 | 85.2 | 101.7 | 46.8 |

So s is 0.17 on the falling output and 0.51 on the rising one. Only the pseudo-nMOS rise follows the current, because its pull-up sits on vbp. The starving devices of the first cut carry 0.35 to 0.5 mA, so the switches and the slow input ramp, not the starving devices, set the first stage. Window 1 is a falling-output window, which is why it hardly moves with the code.

In dl_core itself (dl_core_taps, 25 C, 1.8 V) window 1 is the falling delay of cell 1 plus the latency of the b1 buffer on a falling tap, less that of the b0 buffer on a rising tap:

| Corner, code | Falling delay of cell 1 | b0 latency, rising | b1 latency, falling | Window 1 | D |
|---|---|---|---|---|---|
| tt, 0 | 122.1 | 239.2 | 207.9 | 90.8 | 137.5 |
| tt, 15 | 104.8 | 213.3 | 213.0 | 104.5 | 103.6 |
| tt, 31 | 98.5 | 203.0 | 218.5 | 114.0 | 91.3 |
| ss, 31 | 115.0 | 233.6 | 254.7 | 136.1 | 105.7 |

From code 0 to 31 the rising-tap latency falls by 36 ps (the pull-up ramp speeds up), the falling-tap latency grows by 11 ps (the pull-down fights a larger pull-up), and the falling cell delay moves by 24 ps against 69 ps for the rising one. Window 1 grows while D falls.

## Window 1 over codes

`python3 -m hutch_pulse.records windows --corner C` (the command of `make record RECORD=windows`, dl_core_sweep, 25 C, 1.8 V):

| Corner | Window 1 / D, code 0 | code 15 | code 31 | code near the search's pick |
|---|---|---|---|---|
| tt | 0.660 | 1.009 | 1.250 | 0.990 (code 14) |
| ss | 0.685 | 1.040 | 1.288 | 1.288 (code 31) |
| ff | 0.712 | 1.047 | 1.282 | 0.865 (code 6) |

The pick is the code whose ring is nearest the search's target of 502 MHz (code 14 at tt, code 6 at ff); at ss even code 31 falls short (493 MHz). The whole search agrees at ff: `python3 -m hutch_pulse.trim --corner ff` (the command of `make trim CORNER=ff`, 25 C, 1.8 V) picked code 6 (counts 116, 120 and 123 at codes 4, 6 and 7 against 120.5) and gave 4.528 GHz, with a step of 1.8 %.

On this core `python3 -m hutch_pulse.calibrate` (the command of `make calibrate`) still gives K = 8.574, 7.878 and 7.451 at codes 11, 15 and 19 (mean 7.9675, the constant of the search), and the tt search picks code 14 at 3.989 GHz with a step of 0.74 % (`make trim CORNER=tt`, 25 C, 1.8 V).

The aim was 3 % at every corner's pick. The ring frequency at the pick is the same at every corner (the search sets it), so K follows window 1 / D, which spreads from 0.87 to 1.29 between ff and ss.

## Drift at the held code

`python3 -m hutch_pulse.records drift --corner C --codes N` (dl_core_sweep, from 25 C and 1.8 V at the same process, passives as in the crossing):

| Process, held code | Temp, vdd, res and cap | D | Window 1 |
|---|---|---|---|
| tt, 14 | 27 C, 1.8 V, nominal | 0.0 % | +0.1 % |
| ss, 31 | -40 C, 1.62 V, high | +21.3 % | +30.1 % |
| ss, 31 | -40 C, 1.98 V, high | -11.4 % | -21.3 % |
| ss, 31 | 85 C, 1.62 V, high | +18.5 % | +29.4 % |
| ss, 31 | 25 C, 1.8 V, low | 0.0 % | +2.6 % |
| ff, 6 | 85 C, 1.98 V, low | -6.8 % | -7.0 % |
| ff, 6 | 85 C, 1.62 V, low | +7.2 % | +22.9 % |
| ff, 6 | 25 C, 1.8 V, high | 0.0 % | -3.2 % |

The aim was 8 % on f_c. Window 1 moves more than D, because it holds the unstarved fall, and only window 1 moves with the passives: the 74 fF MIM dummy on b0 follows the cap corner while the units' gate loads do not.

## Bias

At the operating point of dl_core at code 14 (development deck), the N master XM15 does not carry the current of the P master XM13. XM14 sits at vdd - vbn = 0.61 V with 1.26 V of gate drive, so it is in triode, and its copy moves with supply and corner:

| Process, temp, vdd | I(XM13) uA | I(XM15) / I(XM13) | vbp (V) | vbn (V) |
|---|---|---|---|---|
| tt, 25 C, 1.8 V | 95.5 | 0.747 | 0.536 | 1.194 |
| tt, 25 C, 1.62 V | 92.6 | 0.678 | 0.366 | 1.156 |
| tt, 25 C, 1.98 V | 97.4 | 0.808 | 0.709 | 1.226 |
| ss, -40 C, 1.62 V | 79.9 | 0.652 | 0.254 | 1.187 |
| ff, 85 C, 1.98 V | 108.5 | 0.851 | 0.805 | 1.192 |

The DAC output is vbp, which falls to 0.25 V at ss, -40 C and 1.62 V, where I(XM13) is 16 % below its value at tt. Both come from a high current density in the masters, and in the cells that copy them (1.56 um and 0.5 um at l = 0.15 um for 0.1 mA). A replica of the N master feeding the P master (three branches) makes the two currents equal by construction, but at these densities the replica also runs in triode, and in the chain deck the delay at ss, -40 C and 1.62 V then drifts by +36 % instead of +18 %. Lower densities need wider masters and cells, which slow the cell. Widening XM15 together with the cells' N starving devices (two and four times) lowers vbn to 1.03 and 0.90 V at tt and raises the ratio to 0.82 and 0.87, but it still spans 0.72 to 0.92 and 0.76 to 0.97 between ss, -40 C, 1.62 V and ff, 85 C, 1.98 V, because XM14 at l = 0.15 um still sees a drain voltage that moves with supply while that of XM13 does not.

## Mismatch of the starving devices and masters

Threshold sigma from the kit's model (sw_mm_vth0 over the square root of area, times the nfet_01v8 geometry factors), current sigma from gm/Id at the operating point above:

| Device | Size (um) | sigma Vt (mV) | sigma I |
|---|---|---|---|
| XM13, P master | 1.56 x 0.15 | 12.1 | 3.5 % |
| XM14, copy into the N master | 1.56 x 0.15 | 12.1 | 3.8 % |
| XM15, N master | 0.5 x 0.15 | 44.2 | 13.6 % |
| cell XM1, P starving | 7.8 x 0.15 | 5.4 | 1.6 % |
| cell XM4, N starving | 2.5 x 0.15 | 9.5 | 2.9 % |
| tap buffer first stage, nMOS | 0.6 x 0.15 | 35.3 | |
| tap buffer first stage, pMOS | 1.09 x 0.15 | 14.5 | |

A check with 100 diode-connected copies in one tt_mm run (seed 1, development deck) gave 49.4 mV for the 0.5 x 0.15 um nfet at 71 uA, 9.0 mV for the 1.56 x 0.15 um pfet at 95 uA and 4.8 mV for a 2 x 0.5 um nfet. The short nfet is far worse than the area alone suggests, because the model's geometry factors triple its sigma. The pfet_01v8 cannot be lengthened to match better: at l = 0.25 um it carries a tenth of the current of l = 0.15 um at 0.9 V of gate drive, and at l = 0.5 um a 8 um device needs 1.45 V for 125 uA (tt), which leaves no headroom at 1.62 V.

## Size sets tried

Each was simulated on development copies of the cell and the core (not in the project), schematic:

1. Starving devices that limit: N at l = 0.5 um, lower cell currents (30 to 250 uA), switches from 0.42 to 6 um, pull-ups from 0.5 to 8 um, stronger pull-downs; about 80 sets in the chain deck. s reached 0.2 to 0.6 on the falling output and 0.4 to 0.73 on the rising one, and a mean of 0.5 or more only at D of 150 ps and more. Near 105 to 117 ps s stayed at or below 0.46 (mean of both edges). The unstarved part is 60 to 100 ps per cell in every set.
2. Three-branch bias with the first-cut cell: N and P equal, but the drift at ss, -40 C, 1.62 V grew (see Bias).
3. Stronger pseudo-nMOS pull-down (2 to 2.5 um) and pull-up (3 to 5 um), with or without half the N current (dl_core_sweep and dl_core_taps, tt): window 1 stays between 86 and 145 ps, and window 1 / D still rises by 0.3 to 0.5 from code 0 to code 31.
4. Tap buffers for their real load of about 30 fF, with a unit-input dummy on b0 (n 4 um, p 10 um, the input of a source unit) and a small one on b8 in place of the 74 fF MIM capacitors (dl_core_taps, 25 C, 1.8 V):

| Buffer stages (p/n um) | Window 1 / D, tt 0 / 15 / 31 | ss 31 | ff 0 | tap edge rise/fall (ps) | power at tt 15 (mW) |
|---|---|---|---|---|---|
| first cut, 1.09/0.6, 5.04/1.8, 15.7/5.6, 50.4/18 | 0.660 / 1.009 / 1.250 | 1.288 | 0.712 | 17.6 / 14.8 | 2.2 |
| 1.09/0.6, 2.2/0.9, 5/2, 10/4 | 0.695 / 0.965 / 1.154 | 1.205 | 0.705 | 32.9 / 26.2 | 1.8 |
| 2.2/1.2, 4/1.6, 8/3.2, 12/4.8 | 0.677 / 0.930 / 1.115 | 1.159 | 0.669 | 28.5 / 22.2 | 1.8 |
| two stages, 1.5/1.5, 3/1.5 | 0.797 / 1.038 / 1.220 | 1.276 | 0.781 | 95.0 / 57.7 | 1.7 |
| two stages, 1.09/0.6, 3/1.2 | 0.687 / 0.988 / 1.196 | 1.252 | 0.703 | 95.5 / 71.4 | 1.6 |

   The smaller buffers cut the slope of window 1 / D by about a fifth and save 0.4 mW, but none tracks, two-stage buffers give edges near 100 ps, and the heavier first stage (2.2/1.2, which halves the threshold sigma) adds 12 % to D and sets window 1 at 106 ps or more at every code. None was adopted: each moves K and the codes, and tracking stays out by 20 to 30 %.

5. Unit-input dummies alone, with the first-cut buffers: a source unit's ta inverter (n 4 um, p 10 um) on b0 and a small inverter (n 1 um, p 1.5 um) on b8, in place of the 74 fF MIM capacitors (dl_core_sweep, 25 C, 1.8 V). Window 1 no longer moves with the cap corner (149.2 ps at ss code 31 and 98.2 ps at ff code 6, with high or low cap alike), but b0 now switches about 10 ps earlier, so window 1 is 10 ps longer at every code:

| Corner, code | Window 1, MIM dummy (ps) | Window 1, unit-input dummy (ps) | Window 1 / D, unit-input dummy |
|---|---|---|---|
| tt, 0 | 90.8 | 101.0 | 0.735 |
| tt, 14 | 103.8 | 114.1 | 1.088 |
| tt, 31 | 114.0 | 124.3 | 1.362 |
| ss, 31 | 136.1 | 149.2 | 1.412 |
| ff, 6 | 90.2 | 98.2 | 0.942 |

   The first cut reaches 4.0 GHz at code 14 (window 1 near 104 ps) only because the oversized dummy holds b0 back. With the real load, window 1 is 101 ps or more at every code, so the 104 ps that gives 4.0 GHz at tt would need a code near 0, with nothing left for ff. Not adopted for that reason, though the dummy is wrong as drawn.

## What a fix needs

With about 60 ps of unstarved delay per cell, D = 105 ps leaves s at 0.45 at best, and s = 0.8 would need D near 300 ps. Two other cells were tried in the same chain deck (tt, 25 C, 1.8 V, schematic), and neither gets there either:

| Cell | D per tap (ps) | s, falling / rising |
|---|---|---|
| starved inverter and starved plain inverter, then the pseudo-nMOS stage | 205 to 241 | 0.53 to 0.55 / 0.71 to 0.72 |
| one starved inverter per tap | 118 | 0.36 / 0.36 |
| one starved inverter per tap | 131 | 0.66 / 0.63 |
| one starved inverter per tap | 238 | 0.82 / 0.78 |

A starved stage built from l = 0.15 um devices is itself only partly starved near 100 ps: the starving devices leave saturation during the swing, and the charge of their drains is shared with the output. Holding f_c at a held code therefore needs more than a change of cell inside the delay line, for example a bias that tracks the unstarved delay across supply and temperature, and it goes through the design review first.

Within the present topology the bias faults above (N master current 65 to 85 % of the P master's, moving with supply, and a DAC squeezed at ss, -40 C, 1.62 V) can be fixed only together with lower device densities, which slow the cell further.

## Outcome

The tracking that this note looked for inside the cell came from moving the taps instead: with each tap on the plain-inverter node, window 1 spans a pseudo-nMOS rise and a starved fall, both on the starving current, and the held-code drift of f_c falls within the limits at every corner (note "Taps on the plain-inverter node").
