# Transmitter model

The model (hutch_pulse/model.py) predicts the output of the transmitter from two short benches at one corner and reproduces the transistors' N = 1 centre frequency within 2 % at tt, ss and ff. It builds records far longer than a transient can hold, 10,000 symbols of random PAM data, and gives their PSD, with the edge jitter of the delay line as an estimate from .noise.

## Equations

The starving current is I_u (20 + code), so each of the eight windows follows

    W_k(code) = a_k + b_k / (20 + code),        k = 1 .. 8

with a_k and b_k fitted by least squares at codes 0, 6, 16 and 31. These codes hold the DAC's bit 3 at zero except code 31, and the code that the agreement row judges (15) is never fitted on. The tap times are t_k = t_0 + W_1 + ... + W_k.

Unit k (a sink for odd k, a source for even k) puts a lobe of current into pg between t_(k-1) and t_k:

    i(t) = sum over k = 1 .. N of I_(kind, level) u_on(t - t_(k-1)) (1 - u_off(t - t_k))

where I is the plateau current of the lobe and u_on and u_off are its normalised on and off edges, each measured against the tap crossing that makes it, so they hold the unit's decode latency. The output is the current through the chain's response,

    v(txp) - v(txn) = F^-1{ H(f) I(f) }

where H is the AC response of the differential output to a current into pg, at the corner's operating point, from 10 MHz to 50 GHz in 5000 points. The centre frequency is the peak of |V(f)|^2, taken by the same code (hutch_pulse/measure.py) that judges the transistors.

## Benches

Both benches run at the corner's process, supply and temperature, through signoff's header and netlist, with dl_core extracted where signoff gives it and every other block schematic.

| Bench | What it holds | What the model takes |
|---|---|---|
| tap, at codes 0, 6, 16, 31 | clock through 50 ohm into clk_buf, dl_core in normal mode, the eight units on b0 to b8 with their selects low, 5 fF of wire per tap | the tap times after the rising clock edge, and the recorded edges of b0, b1 and b2 at code 16 |
| chain | clk_buf, demux, the eight units, pg_cascode, band_filter, balun, pads and 50 ohm loads, the top level's wire loads, a 0 V source between pg_cascode and pg | one lobe per clock cycle for sink and source at each data level, then the AC response from pg |
| noise | one delay_cell with its starved stage's output brought out, held at vdd / 2 through a noiseless 10 ohm resistor, input at either rail, bias as in dl_core at the code | the path current and the white noise current of each path |

The chain bench drives b0, b1 and b2 with the waveforms recorded on the tap bench, through 10 ohm, so its windows open and close with the line's own edges. Its reference window is the mean window 1 of the fit codes at that corner, and a first, unread lobe leaves unit 1 and the demultiplexer in the state that the previous burst leaves them in a transmission.

## Agreement

The bench model prints model.fc_error_pct, the model's N = 1 high f_c at code 15 against the transistors' at code 15 (one whole-macro transmission, the same deck as tx), and the locked row model_agreement holds it within 5 %. The table comes from runs of the bench alone (`python3 -m hutch_pulse.model --bench --core build/extracted/dl_core.spice --corner C`, dl_core extracted, other blocks schematic). `signoff sim signoff/hutch_pulse.toml model --corner tt` printed the same tt figures as the bench alone, on the code before the last change (the lobe plateau taken as a median), and the CI run named in the README gives the row's figures at tt, ss and ff.


| Corner | Window 1 at code 15, model | f_c, model | f_c, transistors | Error |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 97.6 ps | 4.010 GHz | 4.070 GHz | -1.47 % |
| ss, -40 C, 1.62 V | 125.2 ps | 3.564 GHz | 3.595 GHz | -0.89 % |
| ff, 85 C, 1.98 V | 84.8 ps | 4.310 GHz | 4.358 GHz | -1.09 % |
| ss, 85 C, 1.62 V (not a row) | 122.4 ps | 3.301 GHz | 3.405 GHz | -3.06 % |
| sf, 27 C, 1.8 V (not a row) | 93.5 ps | 4.070 GHz | 4.150 GHz | -1.93 % |
| fs, 27 C, 1.8 V (not a row) | 102.3 ps | 3.940 GHz | 3.950 GHz | -0.24 % |

The model reads low at every point. Part of that is the chain, which is not linear. For the reference lobe of the chain bench, the AC response applied to the measured lobe current gives a centre 1.0 % below the transient's at tt, 0.2 % below at ss and 1.2 % below at ff (development runs of the chain bench at code 15, outside any make target). The ss, 85 C point misses most because the delay there stops falling above code 16 (151.0 ps at code 16, 153.2 ps at code 31), which the window law cannot follow, so its fit is poorest near code 15.

## Edge jitter, an estimate from .noise

ngspice devices make no noise in transient, and it has no periodic noise analysis. While the starved stage slews, one path (starving device and switch) charges its output node, so the estimate takes that path's white noise current S_i at mid-swing (median of 0.2 to 2 GHz, with the sparse solver) and integrates it over the cell delay D:

    sigma_t = sqrt(S_i D / 2) / I_path

Each cell adds an independent error of this size to the edge, so the error walks down the line, and the records draw it from a seeded generator per symbol. With the mean window as D, `make model` gave 85 fs at tt, 105 fs at ss and 106 fs at ff per cell (rms of the pull-down and pull-up paths). These are estimates, and they move no figure of the records by a visible amount.

## Long records

`make model CORNER=C` builds the model at the corner and sends 10,000 symbols of seeded random data (seed 1) at N = 1 and N = 8 through it on a 5 ps grid, at the code whose modelled f_c lies nearest 4.0 GHz at that corner's supply and temperature (CODE= overrides it). The PSD is a Welch estimate with 1 us Hann segments overlapping by half (1 MHz resolution). Its centre and -10 dB bandwidth are taken on a 50 MHz running median, which takes out the lines, and the largest line is the largest bin over the mean PSD within half that bandwidth on either side of the centre. Figures of `make model` (model, dl_core extracted benches):

| Corner | Code | f_c N = 1 | -10 dB band N = 1 | f_c N = 8 | -10 dB band N = 8 | Band ratio | Largest line |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 15 | 3.980 GHz | 7.16 GHz | 4.480 GHz | 1.69 GHz | 0.236 | 19.9 / 20.1 dB |
| ss, -40 C, 1.62 V | 31 | 3.880 GHz | 7.01 GHz | 3.280 GHz | 1.24 GHz | 0.177 | 19.8 / 20.0 dB |
| ff, 85 C, 1.98 V | 6 | 4.080 GHz | 7.59 GHz | 5.180 GHz | 1.95 GHz | 0.257 | 20.1 / 20.1 dB |

Both PAM levels have the same sign, so the mean burst repeats every 10 ns and puts lines at the 100 MHz harmonics about 27 dB above the continuous part (model_psd.png in the run folder). The continuous part follows the difference of the high and the low burst, whose centre lies below that of the high burst alone (3.98 against 4.01 GHz at tt, code 15). A data scrambler does not remove these lines, because they come from the unipolar levels, not from the data.

## The DAC weight fault

The planted fault dac_weight_slip (tests/faults/dac_weight.patch) draws and netlists the bit-3 leg of the DAC with the 16 fingers of the bit-4 leg, so every code with bit 3 set carries 8 units too many. The model's window law keeps the designed weights, so at code 15, which has bit 3 set, the transistors run faster than the model. `signoff sim signoff/hutch_pulse.toml model --corner tt` on a patched copy, with the layout redrawn and extracted, printed a modelled window 1 of 96.3 ps (97.6 without the fault), f_c 4.033 GHz from the model (4.010 without the fault) against 4.297 GHz from the transistors (4.070 without), and fc_error_pct = 6.15, so model_agreement misses it at tt.

## First attempts

Three mistakes in the first cut of the benches moved the agreement by up to 4 %. Each was found by comparing the chain bench's transient with the whole-macro transmission at the same window.

- The tap bench first drove ck_line through 50 ohm with no clk_buf. Window 1 then read 1.3 to 2.8 % longer than in the macro, because the T0 driver's input edge sets the shape of b0.
- The chain bench first drove the taps with linear ramps of the measured 20 to 80 % time. At ss the lobe at pg came out 4 ps narrower than in the macro at the same tap window, because the units' input thresholds sit away from vdd / 2 and the real edges have slow tails. The recorded edges fixed it.
- Without the unread first lobe, the chain bench read f_c 1.7 to 2.5 % above the macro at the same window, because unit 1's stack and the demultiplexer start from a state that a transmission never has.

## Not covered

- The chain is linearised about its idle point. For the chain bench's reference lobes this moves the amplitude by -0.8 % at tt, +3.4 % at ss and -0.3 % at ff, and f_c by -1.0, -0.2 and -1.2 %.
- The window law fits the DAC current as designed. Where the DAC legs leave saturation (ss at low supply, R38) the law bends away from the benches between fit codes.
- The jitter estimate leaves out the clock, the tap buffers, the units and supply noise.
- Mismatch is not modelled.
