Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by reading and arithmetic, and the plan was fixed before the first cut. A second review of the plan, again by reading only, raised five more cases (C1 to C5). A review of the first cut raised R8 to R17, and the third output chain, a change of architecture (a reference in pg_cascode and a gate-oxide source capacitor in the balun), was reviewed from the specification and its changed plan alone before it landed, which raised R18 to R24 by arithmetic on the kit's model parameters. The move of the delay line's taps to the plain-inverter node, a change of tap scheme, was reviewed the same way from the specification and its changed plan, with small decks of the reviewer's own on the kit, and raised R27 to R34. The table keeps each finding, what we did about it, the test or run that covers it, and what the first cut measured. Every figure is schematic unless marked extracted, from the run named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and what the first cut measured
   * - R1
     - Slow passive poles (a 5.5 GHz pg pole, a 30 ps differentiator) pull the N = 1 peak from 4.46 GHz to 3.23 GHz, and the res and cap corners then move it by about 12 % at a fixed D, which the ring cannot see.
     - serious
     - Every passive pole at 20 GHz or more was planned. The first cut could not hold that and deliver amplitude (9.9 mV at the loads with every pole at 20 GHz), so the filter keeps a slower differentiator and the res and cap corners move f_c by 8.1 % (see doc/notes/band_filter-pole-rule.md).
     - trim_accuracy at tt, ss and ff; centre_frequency; ``make record RECORD=over-n`` and ``RECORD=passives`` at tt. ``make record RECORD=over-n CORNER=tt`` (schematic, tt, 25 C, 1.8 V, picked code 14): f_c 3.99, 3.93, 4.47, 4.47, 4.63, 4.62, 4.69 and 4.65 GHz for N = 1 to 8, so f_c rises 17 % from N = 1 to N = 8 and only N = 1 is trimmed. ``RECORD=passives`` at code 14: 3.99 GHz nominal, 3.83 GHz with res and cap high, 4.16 GHz low (-3.9 % and +4.3 %).
   * - R2
     - The amplitude chain left out the differentiator loss, the loading of the series MIM and the body effect of a substrate follower, so ss at -40 C and 1.62 V gives about 61 mV.
     - serious
     - Cascoded stacks, source-tied followers (nfet_01v8_lvt with body on source, deep n-well in layout). The chain is still about two times short at every corner. Two attempts are recorded in doc/notes/band_filter-pole-rule.md and doc/notes/balun-amplitude-second-attempt.md.
     - amplitude_high at every corner; supply_power at tt; ``make record RECORD=stages`` at tt. ``make record RECORD=stages CORNER=tt`` (schematic, tt, 25 C, 1.8 V, code 14, N = 1): high symbol 289.6 mV peak-to-peak at pg, 244.9 mV across bin and vr, 98.7 mV differential at the loads; low symbol 149.4, 122.3 and 49.1 mV. The balun passes 0.40 of the differentiated spike to the loads.
   * - R3
     - A T0 driver of the taps' kind inverts, so the test loop holds 10 inversions and latches, and T0 rises on the falling clock edge.
     - serious
     - T0 driver from the cell's last two stages, non-inverting; 27 inversions around the loop; the ring bench starts in normal mode and raises test after t = 0.
     - ring_start at codes 0 and 31 at every corner. ``signoff run signoff/hutch_pulse.toml`` of 23 December 2026 (schematic): met, 1.65 and 2.13 ns at tt, 4.83 and 6.44 ns at ss, 1.29 and 1.68 ns at ff, each followed by eight steady div_out edges. The planted fault ring_gate_wrong_polarity (the ring gate on the wrong test polarity) leaves div_out still after test rises: ``signoff sim signoff/hutch_pulse.toml ring --corner tt`` on the patched copy printed 121.3 ns, the lower bound, and missed the row (doc/notes/ring-start-no-ring.md).
   * - R4
     - With I_s = I_u (30 + code) the DAC scales only the starved part of D, so code 31 at ss gives about 109 ps and leaves one code for mismatch.
     - serious
     - I_s = I_u (16 + code). The unstarved part came out at 67 ps (tt), not 50 ps, so the codes were centred instead (see doc/notes/delay_cell-starving.md).
     - trim_step at every corner; ring bench at codes 0 and 31; ``make record RECORD=codes`` at tt, ss and ff. ``make record RECORD=codes CORNER=tt`` (schematic, tt, 25 C, 1.8 V): D falls from 137.8 ps at code 0 to 91.5 ps at code 31 and crosses 110 ps between codes 10 and 11; the step of D is 2.99 % at code 0, 1.5 % near 110 ps and 0.55 % at code 31. The ring runs from 383 to 571 MHz (counts 92 to 137 over the window; the count is not monotonic by one count between codes 21 and 22). The trim picks code 14 (D = 105.0 ps), not the planned code near 110 ps, because window 1, not D, sets the N = 1 lobe (doc/notes/dl_core-window-tracking.md).
   * - R5
     - 100 counts of div_out at 125 MHz take 0.8 us, so a search needs about 13 min and CI passes 30 min.
     - moderate
     - Both edges of div_out over 48 clk cycles (about 120 counts). The search deck still costs far more than planned, because any XSPICE event element in an ngspice deck makes the analog solver take about three times as many time points (see doc/notes/search-deck-cost.md).
     - CPU time of one search and of the whole CI, recorded in the README. One search (five ngspice runs of the search deck, tt, 25 C, 1.8 V, schematic) took 581 s of CPU on this machine, with other runs beside it. The whole signoff run took 27 min of wall time and 172 min of CPU on 8 cores; the CI total is in the README.
   * - R6
     - Without the tap buffers the search deck's ring runs faster than the macro's, so K differs between the deck and silicon.
     - moderate
     - Tap buffers inside dl_core, so every deck carries the real tap loads; K measured on the search deck; dl_core is the first instance of every deck.
     - trim_accuracy, whose pulse check uses the same core as the search. ``signoff run signoff/hutch_pulse.toml`` of 23 December 2026 (schematic): met at tt (3.989 GHz at code 14); missed at ss (3.223 GHz) and ff (4.528 GHz) and at mismatch sample 5 (4.292 GHz). K measured by ``make calibrate`` is 8.57, 7.88 and 7.45 at codes 11, 15 and 19 (tt, 25 C, 1.8 V): K is not a constant, because window 1 does not track D (doc/notes/dl_core-window-tracking.md). Listed in signoff/pending.
   * - R7
     - A counter clocked by clk and sampling div_out counts an alias.
     - moderate
     - Count in the div_out domain, window through synchronizers from clk, read after the window closes, asynchronous reset in both domains.
     - counter_bench (random clock ratios, 63 windows) and counter_reset, both met. The flow rows (flow_setup, flow_hold, flow_routing) are not built yet.
   * - C1
     - No row is taken with the extracted core. If extraction slows the cell by 20 %, ss at code 31 leaves the pulse near 3.6 GHz with no code left, while every row passes on the schematic.
     - serious
     - Not built yet: the core layout comes with the next stage of work. The rule stands in signoff/pending: the drawn dl_core gets a configuration of kind analog, and tx, trim and ring run on its extracted netlist, with K measured there. The first cut leaves less margin than the case assumed (D at ss code 31 is 105.7 ps, against 110 ps needed).
     - pending: hutch_pulse_core (kind analog), the core layout.
   * - C2
     - Slow transistors at 85 C and 1.62 V are never simulated, though the balun's gm falls hot with a fixed tail current.
     - serious
     - The project configuration holds rows at ss, 85 C and 1.62 V with high res and cap, at the held code: function, centre frequency, amplitude, ratio and bandwidth ratio (the rows named ``*_ss_hot``).
     - tx at ss with 85 C and 1.62 V. ``signoff run signoff/hutch_pulse.toml`` of 23 December 2026 (schematic), code 31 held from the ss search: symbol_errors 0, amplitude 96.5 mV at N = 1 and 82.6 mV at N = 8 (met), ratio 2.16 (met), bandwidth ratio 0.278 (met), f_c 2.40 GHz (missed, listed in signoff/pending with the window-tracking fault). The amplitude fell from 115.7 mV at ss, -40 C, to 96.5 mV at N = 1, so the case held.
   * - C3
     - Counting both edges behind one synchronizer gives only even counts, so the resolution is one period in 60 (1.7 %), not 0.8 %.
     - moderate
     - The window is brought in separately on the rising and the falling edges of div_out, each half counts on its own edge, and the read adds them.
     - counter_bench checks every total within two counts of the ideal and fails if no odd total appears; ``bash benches/counter.sh`` (Icarus): 0 failures over 63 windows, 36 odd totals, and 0 unknown outputs after reset; the planted counter_window_off_by_one fault is caught by counter_bench.
   * - C4
     - Ring start passes on a single edge from a ring that does not oscillate, because enabling the prescaler tap buffer alone toggles the first flip-flop.
     - serious
     - The start is the first div_out edge after test that eight further edges follow at a half period within 15 % of their median and at a ring frequency that the counter can read (240 MHz to 1 GHz). Where no edge qualifies, the bench prints the latest start that the record could have shown (121 ns for the 198 ns recorded after test), a lower bound that fails the 100 ns row; an unusable record makes the bench exit non-zero. Tested on synthetic records (tests/test_ring_start.py).
     - ring_start at codes 0 and 31 at every corner. ``signoff run signoff/hutch_pulse.toml`` of 23 December 2026 (schematic): met at codes 0 and 31 at tt, ss and ff (1.29 to 6.44 ns), each start followed by eight steady edges.
   * - C5
     - The burst length at which amplitude and ratio are judged is not defined; at N = 8 the inner edges are twice the N = 1 step.
     - moderate
     - tx prints amp_high_mv and amp_ratio once for N = 1 and once for N = 8, and every printed value is judged, so the lower amplitude and the ratio nearer a limit decide each row.
     - amplitude_high, amplitude_ratio at every corner. ``signoff run signoff/hutch_pulse.toml`` of 23 December 2026 (schematic): the lower of the two amplitudes decides amplitude_high. At tt N = 1 gives 98.4 mV and N = 8 169.7 mV; at ss with 85 C and 1.62 V N = 8 gives the lower value, 82.6 mV against 96.5 mV at N = 1, so the high level compresses at N = 8 there, as the case foresaw. Ratios 1.73 to 2.09 over tt, ss and ff.
   * - R8
     - Held-code drift. At ss, code 31, f_c falls from 3.22 GHz (25 C, 1.8 V) to 2.60 GHz (-40 C, 1.62 V) and 2.40 GHz (85 C, 1.62 V); at ff it rises from 4.53 to 4.90 GHz. About 64 % of D at code 14 is not starved, and that part carries the drift.
     - serious
     - Not fixed. The unstarved part was measured at 60 to 85 ps of the 105 ps cell in every size set tried within the specification's three-stage cell (doc/notes/dl_core-redesign.md), so the drift stays. The trim now takes K over the code (R9), which puts ss on code 0 and ff on code 31, where the drift is smaller. A bias that tracks the unstarved delay over supply and temperature would be a change of architecture and is not built. Then fixed by moving the taps to the plain-inverter node (doc/notes/dl_core-plain-node-taps.md, reviewed as R27 to R34): window 1 is mostly starved, and its starved and unstarved edges move apart with supply, so it drifts by a few percent where D drifts by 20 %. The whole macro at the held code gives 3.88 to 4.04 GHz over tt, ss and ff and 3.59 GHz at ss, 85 C, 1.62 V (the README's results table).
     - centre_frequency and centre_frequency_ss_hot at the held code; ``make record RECORD=drift``. Figures in the README's results table; the rows stay open in signoff/pending with this cause.
   * - R9
     - Window tracking: K = f_c / f_ring is 8.57, 7.88 and 7.45 at codes 11, 15 and 19, and window 1 / D is 1.00 at tt, 1.27 at ss and 0.87 at ff at each corner's pick.
     - serious
     - Window 1 / D is mostly a function of the starving current: 0.660, 1.009 and 1.250 at codes 0, 15 and 31 at tt, 0.685, 1.040 and 1.288 at ss and 0.712, 1.047 and 1.282 at ff (``make record RECORD=windows``). f_c therefore falls as the code rises at every corner, and a constant K made the search walk the wrong way. The trim now predicts f_c as K(code) times the counted ring, with K over the code from ``make calibrate`` at tt, and searches on the predicted period (doc/notes/trim-k-over-code.md). Then fixed by the plain-node taps: window 1 now follows the starving current, f_c rises with the code at every corner, and K is read over the code and the counted ring between calibrations at ss, tt and ff (R28).
     - trim_accuracy at tt, ss and ff. With the first-cut core and chain (schematic, 25 C, 1.8 V) the new search picked code 0 at ss (3.858 GHz, against 3.223 GHz before) and code 31 at ff (4.035 GHz, against 4.528 GHz before). The signoff figures are in the README.
   * - R10
     - The starving masters and devices are 0.15 um long; XM15 (0.5 x 0.15 um) sets 8 % of I_n for every cell by hand, and XM14 sits at vdd - vbn while XM13 sits at its own VSG.
     - serious
     - Measured with the kit's mismatch model: sigma Vt 44 mV for XM15 (13.6 % of the current), 12 mV for XM13 and XM14 (3.5 and 3.8 %); XM14 runs in triode and passes 65 to 85 % of the DAC current, moving with supply (doc/notes/dl_core-redesign.md). Longer pfet_01v8 masters leave no headroom at 1.62 V, and a three-branch replica doubled the drift at ss, -40 C, 1.62 V, so the masters stay. The sigmas stand beside the devices. The masters are now 2.6 times the first cut's area (XM15 1.29 um, about 27 mV sigma Vt by area) and the starving devices 1.5 times wider; the eight samples meet trim_accuracy_mismatch on the plain-node taps (3.885 to 4.112 GHz). XM14 still runs in triode at 1.62 V.
     - trim_accuracy_mismatch (eight fixed-seed samples at tt); ``make record RECORD=mismatch``.
   * - R11
     - The end dummies XC3 and XC4 (about 74 fF of MIM) load b0 with about 90 fF against about 34 fF on b1, so the b0 latency follows its buffer and the cap corner.
     - moderate
     - Measured: only window 1 moves with the passive corner (+2.6 % at ss with low res and cap, -3.2 % at ff with high res and cap, from 25 C and 1.8 V, ``make record RECORD=drift``). A unit-input dummy was tried with smaller buffers; it moves the codes but not the tracking, so it was not adopted in this round (doc/notes/dl_core-redesign.md). The MIM dummies are gone: b0 and b8 now carry the tap inverter of one unit each.
     - trim_accuracy; the drift record.
   * - R12
     - The tap buffers are sized for 150 fF against their real 25 to 30 fF, and their small first stages detect a slow ramp, so their mismatch becomes window error.
     - moderate
     - Confirmed by a per-block mismatch run: the b0 and b1 buffers with the starving masters carry 0.72 of the 8 % shift of mismatch sample 5 (doc/notes/mismatch-per-block.md). Four smaller buffer sets were simulated; they cut the slope of window 1 / D by a fifth but none tracks, and none was adopted in this round. The tap buffers now have three stages sized for 25 to 35 fF, on the plain-inverter node, whose edges are fast on both sides, so the first stages no longer detect a slow ramp.
     - trim_accuracy_mismatch; ``make record RECORD=mismatch CODE=15 SEED=5``.
   * - R13
     - Amplitude is a product of four absolute passives (R_pg, C_d, R_L, C_s): 0.59 between low and high res and cap, and 55 mV at ff.
     - serious
     - Third attempt: half of each lobe current referenced to res_high_po through a beta multiplier with start-up in pg_cascode, the lobe 1.3 times larger, and the balun's source capacitor made of two pfet_01v8 gate capacitors in series (doc/notes/balun-amplitude-third-attempt.md). Low res and cap now give 0.82 of high (was 0.59). This change of architecture was reviewed first (R18 to R24).
     - amplitude_high at every corner and at ss, 85 C, 1.62 V; the crossings record. ``signoff sim signoff/hutch_pulse.toml tx`` (schematic): 132.1 mV at tt, 130.2 mV at ss and 90.9 mV at ff (lower of N = 1 and N = 8), 82.1 mV at ss, 85 C, 1.62 V. The crossing at ff, 85 C, 1.62 V gave 68.9 mV; with the sink replica of R26 it gives 84.5 mV at N = 1 and 81.3 mV at N = 8 (tx deck at code 31, schematic).
   * - R14
     - The output chain pulls the N = 1 centre to 3.48 GHz at D = 110 ps, rests f_c on fixed poles that move 7.9 % with the res and cap corner, and puts N = 8 at 4.65 GHz against 4.00 GHz at N = 1.
     - moderate
     - tx prints the N = 8 centre beside the N = 1 centre and their difference (fc_n8_shift_pct). The passive shift is carried by the third attempt of the chain (doc/notes/balun-amplitude-third-attempt.md).
     - centre_frequency; tx at every corner.
   * - R15
     - measure.decode() split at the midpoint of the largest and smallest burst with no margin, so bursts of 98.41, 98.38, 98.41 and 98.38 mV from a transmitter with no PAM decoded as 1 0 1 0 with no symbol error.
     - moderate
     - decode() now needs the smallest high burst to reach 1.2 times the largest low one; otherwise every burst decodes as unknown and counts as a symbol error.
     - tests/test_measure.py: test_nearly_equal_levels_are_all_wrong (the bursts of the case give 4 errors) and test_separation_decides_in_both_orders (1.21 and 1.19 times, in both orders).
   * - R16
     - The flipped voltage followers are feedback loops with no loop-gain run.
     - serious
     - benches/loop.sp opens each follower loop between the level shift and the shunt gate (new balun ports hn and hp) and takes the return ratio by Middlebrook's double injection; it prints loop.phase_margin_deg once per loop, judged by the locked row balun_stability.
     - balun_stability at tt, ss and ff: 80.6 and 81.2 degrees at tt, 80.1 and 80.8 at ss, 86.7 and 87.2 at ff; 75.9 to 92.5 degrees at the crossings (same deck in plain ngspice, schematic).
   * - R17
     - The output_chain crossings gave 55.1 mV at ff, 85 C, 1.62 V and 70.5 mV at ss with low res and cap, and neither was a row or a pending entry.
     - moderate
     - ``make record RECORD=crossings`` runs each block's shortest bench at the four crossings (doc/notes/crossings.md). The amplitude at the crossings is listed in signoff/pending where it is below 80 mV.
     - the crossings record.
   * - R18
     - Review of the third output chain: a sink lobe of 2.9 mA pulls bin down by about 332 mV, below what the pair sources at 0.25 V can follow, so the 1.3 step cannot be scaled from the second attempt's compressed 98 mV, and the high-to-low ratio is not supported.
     - serious
     - vr raised to 0.7 vdd, which lifts the pair sources; the step was then measured, not scaled.
     - tx at tt (schematic): 132.1 mV against 98.4 mV before (1.34 times), ratio 2.06 to 2.11; at ss, 85 C, 1.62 V 82.1 mV at N = 8 (N = 1 97.7 mV), ratio within 1.4 to 2.4.
   * - R19
     - The start-up of the beta multiplier turns off only above about 0.3 V on the diode node, which sits at 0.23 to 0.30 V at ff and tt at 85 C, so it can stay on and add its current to half of the lobe.
     - serious
     - The start-up senses nptat, a strong-inversion copy of the multiplier current, through a weak pull-down against two long pMOS pull-ups. benches/startup.sp now prints the drain current of the start-up device XMS1 after settling (kick_ua) and against the multiplier current (kick_pct), judged by the project row lobe_reference_startup_off (at most 1 %).
     - lobe_reference_start, lobe_reference_settle and lobe_reference_startup_off at tt, ss and ff. ``signoff sim signoff/hutch_pulse.toml startup`` (schematic): settled in 144, 340 and 122 ns, XMS1 carries 0.44 pA, 0.3 fA and 31 pA after settling, at most 9e-4 % of I_B at any corner or crossing (52 pA at ff, 85 C, 1.98 V, plain ngspice). A copy of pg_cascode without the start-up, run once outside CI on the same deck, stays at 0.17 mV or less across R_B at every corner and crossing (bias_ok 0), so the start-up is needed (doc/notes/balun-amplitude-third-attempt.md).
   * - R20
     - bias_ok judged I_B within 30 % of its tt value, which n V_T ln 8 / R_B leaves by 35 % at ff by design.
     - moderate
     - bias_ok judges the voltage across R_B within 40 to 130 mV, a window that holds the PTAT value at every corner (58 to 87 mV) and rejects a stuck or runaway reference.
     - startup.bias_ok = 1 at tt, ss, ff and the crossings.
   * - R21
     - Gate-oxide C_s at ss, -40 C, 1.62 V has only 0.19 V of overdrive at rest, and one side swings with bin, so C_s can fall by up to 16 % at a lobe peak and the monocycle becomes asymmetric.
     - moderate
     - Not changed: the measured margin is larger than the case assumed. The capacitors' channel, well and diffusion sit at csmid near vdd and their gates (the pair sources) rest at 0.26 to 0.60 V and stay below 0.65 V, so each keeps about 1 V or more across it. output_chain prints the csmid swing and the half-cycle asymmetry of the monocycle.
     - output_chain at tt, ss, ff and the crossings (plain ngspice, schematic): csmid swings 81 to 108 mV, the asymmetry is -9.4 to 4.8 %, and a copy with a linear capacitor, run once outside CI, gives -8.4 to 5.6 %, so the gate oxide moves it by at most 1 point. Against the linear capacitor f_c moves by 0.4 % and the amplitude by 1 % between tt and ss (doc/notes/balun-amplitude-third-attempt.md).
   * - R22
     - pg headroom is least at ss, 85 C, 1.62 V with high res, where a 393 mV lobe leaves 0.417 V for each stack.
     - moderate
     - Measured there rather than assumed: the lobe compresses to 2.08 mA (2.87 mA at tt), and the whole macro still meets 80 mV at N = 1 and N = 8.
     - amplitude_high_ss_hot; pulse_burst and pulse_cascode at the crossings (doc/notes/crossings.md).
   * - R23
     - The plan's pass mark for the pair sources at ss, 85 C, 1.62 V was f_c of 3.0 GHz, below the row's 3.4 GHz.
     - moderate
     - The row centre_frequency_ss_hot judges 3.4 GHz; it is open because of the held-code drift (R8).
     - centre_frequency_ss_hot.
   * - R24
     - A loop broken at the shunt gate with 1 kH and 1 F leaves the level shift unloaded by the shunt gate and overstates the margin.
     - moderate
     - The loop bench uses Middlebrook's double injection with a 0 V source at the break, which keeps both sides loaded; its formula was checked on a loop of known gain.
     - balun_stability (figures under R16).
   * - R25
     - At ff, 85 C, 1.62 V and code 31 the taps come out at alternating intervals of 131 to 140 ps and 41 ps, so the source units of an N = 8 burst hardly fire, the sinks alone take charge out of pg, and vb (a 3 kohm source) droops by 0.1 to 0.4 V. The N = 8 burst there gave 62.6 mV.
     - serious
     - The output chain now tolerates it: vb comes from a 0.75 kohm divider at 0.57 vdd (about 0.5 mW more at tt). The alternating intervals come from the delay line and are not changed here.
     - ``make tx CORNER=ff TEMP=85 VDD=1.62 N=8``; the tx deck at code 31 (schematic) gives 81.3 mV after the fix (doc/notes/sink-replica-bins.md).
   * - R26
     - The sink replica in pg_cascode used a stack of 1 um devices and a 0.6 um cascode to copy 5 um fingers, so its devices sat in other model bins, and the sink lobe fell from 52 to 41 times the replica current between tt and ff. This, not the switch gate drive, set the 2.30 mA lobe at ff, 85 C, 1.62 V.
     - serious
     - The replica now copies one finger of each device: fourteen 5 um switch copies in series and one 1.1 um lvt finger of a 28-finger lvt cascode, with about 80 uA a half. pulse_cascode tracks within 4 % over tt, ss, ff and the hot corners. With vb at 0.57 vdd and 0.25 um followers the crossing gives 84.5 mV at N = 1.
     - amplitude_high at every corner; the crossings record; ``make tx CORNER=ff TEMP=85 VDD=1.62`` with N = 1 and N = 8 (doc/notes/sink-replica-bins.md).
   * - R27
     - Window 1 (the N = 1 lobe) now rests on the b0 and b1 tap buffers, the T0 driver's pull-up and cell 1's starving nMOS, none of which the test-mode ring averages. On the reviewer's deck (tt_mm, 24 seeds, plan sizes) the skew of the b0 and b1 buffer chains alone had a sigma of about 6 ps, 5.8 % of a 104 ps window, and f_c after an ideal trim a sigma of 2.2 to 3.9 %.
     - serious
     - Masters 2.6 times the first cut's area (XM15 from 0.5 to 1.29 um) and starving devices 1.5 times wider. The buffer first stages keep the first cut's 1.09 / 0.6 um: a first stage of 2.4 / 1.0 um lengthened both windows by about 11 ps on a development copy and was not kept. The eight fixed-seed samples now give 3.884 to 4.111 GHz, within 3.76 to 4.24; eight samples do not bound the tail that the reviewer's 24 seeds showed, so the buffer skew stays a risk. On the drawn core the eight samples drew again, in the extracted netlist's instance order, and gave 3.846 to 4.283 GHz (sample 1 outside); the b0 and b1 buffer chains carried about half of the core's share (doc/notes/mismatch-per-block.md, section "On the drawn core"). Every tap buffer's first and second stages were then made twice as wide, its third 1.5 times, and the plain inverters 1.5 times, and the samples gave 3.861 to 4.134 GHz (extracted core, ``signoff sim signoff/hutch_pulse.toml trim --corner tt`` on commit a8c0a14, with K calibrated on that core).
     - trim_accuracy_mismatch (eight fixed-seed samples at tt); figures in the README and signoff/pending.
   * - R28
     - The ring averages the odd windows, which speed up with the current, and the even ones, which slow down with it, so a K measured at tt mispredicts f_c at ss and ff: by the plan's own table the search would pick code 13 at ss where 10.9 is right, and land 5.6 to 9.7 % high.
     - serious
     - K is calibrated at ss, tt and ff (``make calibrate CORNER=``) and read at the code and at the counted ring, linear between the corners' curves (hutch_pulse.search.K_TABLES, doc/notes/trim-k-over-code.md).
     - trim_accuracy at tt, ss and ff.
   * - R29
     - At ss, -40 C, 1.62 V the trim error of R28 and the held-code drift of window 1 (-7.1 %, f_c up) add to about 4.5 GHz, and one sigma of mismatch takes it past 4.6 GHz.
     - serious
     - R28, then the held code is run at the corner itself.
     - centre_frequency at ss (tx at -40 C, 1.62 V, held code) and centre_frequency_ss_hot.
   * - R30
     - With a base of 16 units the first codes step by 4 to 5 % in window 1, ff had only 3 to 4 codes below its pick, and the search now adds current when f_c is low, where before it took it away.
     - moderate
     - A base of 20 units of 8.6 uA and a 31-unit DAC: ``make calibrate`` at the three corners puts 4.0 GHz near code 8 at tt, code 18 at ss and between codes 3 and 4 at ff, with f_c steps of 1.0, 0.7 and 1.5 % a code there. The search takes its direction from the calibration, and its tests run both directions (tests/test_search.py).
     - trim_step at every corner; the calibration tables in hutch_pulse/search.py.
   * - R31
     - N = 8 is not trimmed, and the odd and even windows differ (104 against 100 ps at tt, 98 against 116 ps at ss in the reviewer's model), which moves the N = 8 peak but fails no row.
     - minor
     - Printed rather than changed: tx prints the N = 8 centre and its shift from N = 1, and the window record prints window 2 beside window 1.
     - tx at every corner (fc_n8_shift_pct); ``make record RECORD=windows``.
   * - R32
     - The changed plan described an odd unit as active with b(k-1) high and b(k) low, which is its settled state, not its window. Built that way, unit 1 would sink current for about 5 ns.
     - minor
     - The units were not changed: odd units conduct while b(k-1) and b(k) are both high, even units while both are low, and b(k) keeps its polarity on the new taps.
     - function at every corner (tx decodes every symbol).
   * - R33
     - b0 now switches one pseudo-nMOS edge earlier, so window 1 could open on the demultiplexer's select rather than on b0.
     - minor
     - Measured: selh reaches 90 % 260 ps before b0 at ss, -40 C, 1.62 V and code 31, and 129 ps before it at ff, 85 C, 1.98 V and code 3 (whole macro, schematic, final sizes, a development run of the transmit deck with selh and b0 saved).
     - function at every corner.
   * - R34
     - vbp could fall near the DAC's saturation voltage at the top codes at ss and 1.62 V. With the first widening of the base it fell to 0.10 V at ss, -40 C, 1.62 V, code 31.
     - moderate
     - Starving devices, pseudo-nMOS loads and masters made 1.5 times wider at the same current: vbp is 0.15 V there and 0.20 V at code 18 (whole macro, schematic, transmit deck, before the symbol). Still below the 0.3 V asked for, so the DAC loses some current at ss, -40 C, 1.62 V; the held code at ss is 17, and centre_frequency there is met (3.87 GHz). On the drawn core, with the cells sized for its wiring (unit of 9 uA), vbp is 0.17 V at ss, -40 C, 1.62 V and code 24 (extracted, a .op of dl_core), still below 0.3 V. The vbn master was made twice as wide there, because vbn had left the pMOS copy XM14 only 0.49 V of drain headroom at ss, 25 C, 1.8 V and code 28; it now has 0.57 V or more at ss, -40 C, 1.62 V. The held code at ss is now 24, and centre_frequency there is met (3.74 GHz, extracted core, the CI run named in the README).
     - centre_frequency at ss at the held code.
   * - R35
     - The datasheet marked the 120 mV stretch met beside 105.2 mV at ss, 85 C, 1.62 V, called weakest; ff there gives 82.7 mV.
     - minor
     - Both now say where it is judged and missed.
     - The datasheet and README.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project, and each is caught by a locked row or check. The table gives the row and what the patched copy printed.

.. list-table::
   :header-rows: 1
   :widths: 20 30 16 34

   * - Fault
     - Slip
     - Caught by
     - Patched copy
   * - counter_window_off_by_one
     - the counter's gate stays open for 25 clk cycles, not 24 (rtl/hp_counter.sv)
     - counter_bench
     - ``bash benches/counter.sh`` on a patched copy (Icarus) printed failures = 41, against 0 unpatched
   * - ring_gate_wrong_polarity
     - the ring gate of dl_core closes on the wrong test polarity, in the schematic and the layout script
     - ring_start
     - ``signoff sim signoff/hutch_pulse.toml ring --corner tt`` printed 121.3 ns, the lower bound, because div_out stays still after test rises (doc/notes/ring-start-no-ring.md)
   * - base_mirror_drain_on_dac4
     - the drains of the base mirror units land on the bit-4 DAC track in the layout script (signoff/hutch_pulse_core.toml)
     - lvs of dl_core
     - caught at every run of the core configuration (make core-signoff), whose last run ended SIGNOFF PASS with the fault caught
   * - dac_weight_slip
     - the bit-3 leg of the starving DAC is drawn and netlisted with 16 unit fingers instead of 8, so every code with bit 3 set carries 8 units too many
     - model_agreement
     - ``signoff sim signoff/hutch_pulse.toml model --corner tt`` with the layout redrawn and extracted: the model's window 1 at code 15 moved from 97.6 to 96.3 ps and its f_c from 4.010 to 4.033 GHz, while the transistors' f_c moved from 4.070 to 4.297 GHz, so fc_error_pct = 6.15 (at most 5). The model's window law keeps the designed weights (doc/notes/model.md).
