# hutch-pulse

hutch-pulse is a hard macro for a short-range radio chip on SKY130: an impulse-radio UWB transmitter. Each rising edge of a 100 MHz clock launches one burst of one to eight monocycles into a differential 50 ohm load. The data bit picks a high or a low amplitude (two-level PAM), and a 5-bit production trim sets the centre frequency of the one-monocycle high pulse to 4.0 GHz. It is specified from 1.62 to 1.98 V and from -40 to 85 C.

The pulse comes from a current-starved delay line of eight cells whose taps drive eight pulse-generator units, as in Moreira et al., "A differential IR-UWB transmitter using PAM modulation with adaptive PSD" (Sections 2 and 3). Each unit decodes the window between two neighbouring taps and switches a current lobe into node pg, so a burst is N lobes of alternating sign. An RC filter differentiates the lobes into monocycles, and an active balun drives the pads through 100 ohm and 5 pF. In test mode the delay line closes into a ring, and a counter measures its frequency for the trim search.

```
 clk ─► clk_buf ─┬─ ck_line ──► dl_core ── b0..b8 ──► pgu 1..8 ◄── en[8:1]
                 │              (iref, DAC,          │ pgn, pgp
                 │               8 delay_cell,       ▼
                 │               ring, taps)      pg_cascode ─► pg ─► band_filter ─► bin ─► balun ─► txp, txn
                 └─ ck_demux ─► demux ─► selh, sell ─┘                                         (100 ohm, 5 pF)
 data ──────────────────────────┘
 test, code[4:0] ─► dl_core ── ring_out ─► prescaler (2 x dfxbp_1) ─► div_out ─► counter (rtl/, off-macro)
```

## Results at the typical corner

Schematic figures at tt, 27 C and 1.8 V with the trimmed code, from `signoff run signoff/hutch_pulse.toml` (the figures of the tx and trim benches, build/signoff/hutch_pulse/spec/table.md). Every figure below is schematic; nothing is extracted yet.

| Figure | At tt | Limit | Run |
|---|---|---|---|
| PAM symbols decoded wrong, N = 1 and N = 8 | 0 | 0 | signoff run, bench tx |
| Trimmed code (search at 25 C, 1.8 V) | 14 | | signoff run, bench tx |
| Centre frequency, N = 1 high | 4.00 GHz | 3.4 to 4.6 GHz | signoff run, bench tx |
| Centre frequency, N = 8 | 4.65 GHz | (not a row) | signoff run, bench tx |
| Amplitude, high, differential peak-to-peak, N = 1 / N = 8 | 98.4 / 169.7 mV | at least 80 mV (stretch 120 mV) | signoff run, bench tx |
| Ratio of high to low, N = 1 / N = 8 | 2.01 / 2.09 | 1.4 to 2.4 | signoff run, bench tx |
| -10 dB bandwidth, N = 1 / N = 8, and their ratio | 7.76 / 1.76 GHz, 0.227 | ratio at most 0.4 | signoff run, bench tx |
| Supply power, N = 8, alternating data | 13.05 mW | at most 16 mW | signoff run, bench tx |
| f_c at the picked code, 25 C, 1.8 V | 3.989 GHz | 3.76 to 4.24 GHz | signoff run, bench trim |
| f_c at the picked code, 8 mismatch samples | 3.878 to 4.292 GHz (sample 5 misses) | 3.76 to 4.24 GHz | signoff run, bench trim |
| f_c step to the neighbouring codes | 0.74 % | at most 3 % | signoff run, bench trim |
| Ring start, codes 0 and 31 | 2.13 / 1.65 ns | at most 100 ns | signoff run, bench ring |
| Cell delay D, code 0 to 31 (25 C) | 137.8 to 91.5 ps | | make record RECORD=codes |
| Ring frequency, code 0 to 31 (25 C) | 383 to 571 MHz | | make record RECORD=codes |
| K = f_c / f_ring, codes 11, 15, 19 (25 C) | 8.57, 7.88, 7.45 (mean 7.97) | | make calibrate |

"signoff run" is `signoff run signoff/hutch_pulse.toml` of 23 December 2026 at tt, 27 C, 1.8 V unless a temperature is given; the records ran at 25 C and 1.8 V. At ss and ff the same run missed centre frequency (2.60 GHz at ss, 4.90 GHz at ff), trim accuracy (3.22 and 4.53 GHz) and, at ff, amplitude (55.4 mV); these stand in signoff/pending with their causes. The CI run in the table below ended SIGNOFF OPEN: everything that failed is on the pending list, and nothing is signed off.

![Output pulses and spectra, schematic, tt, 27 C, 1.8 V](doc/pulses.png)

doc/pulses.png is made by `make plots` (hutch_pulse/plots.py), schematic, tt, 27 C, 1.8 V, at the code of its own search.

The figures at every corner, and every row that is not met yet, are in signoff/pending, which CI prints.

## Running it

On a fresh machine with the tools below, from a clone:

```
make tx CORNER=ss TEMP=85 VDD=1.62 N=8
make test
```

Both first install the Python packages (requirements.txt) and build the counter from source. `make tx` runs the trim search at 25 C and 1.8 V on the given process corner, holds the code, and prints the amplitudes, the centre frequency and the PSD of the whole transmitter at the given corner, supply and temperature. `make test` is the test command: pytest on the measurement code, then `signoff run` on every configuration in signoff/. CI (.ci/run) installs the system packages and calls it. `make trim CORNER=ff` runs the search and checks the pulse at the picked code and its two neighbours. An unknown corner, an N outside 1 to 8, a ring that never starts or a count that never arrives stops these targets with a message and a non-zero exit.

| Target | What it does |
|---|---|
| `make counter` | builds the counter's d_cosim model with Verilator (ngspice's vlnggen) |
| `make test` | pytest, then `signoff run` on every configuration |
| `make tx CORNER= TEMP= VDD= N=` | the transmitter bench outside signoff |
| `make trim CORNER=` | the trim bench outside signoff |
| `make calibrate [CORE=]` | measures K = f_c / f_ring over the code at tt on the search deck and the whole macro |
| `make record RECORD=codes\|windows\|drift\|over-n\|passives\|stages CORNER=` | the recorded runs of the design review |
| `make record RECORD=crossings`, `RECORD=mismatch CODE= SEED=` | each block's shortest bench at the crossings; f_c with mismatch drawn in one block at a time |
| `make layout` | draws dl_core from layout/dl_core.tcl into build/layout/dl_core.gds (Magic) |
| `make core-signoff` | the layout, then `signoff run signoff/hutch_pulse_core.toml` (DRC, LVS, extraction, the core bench) |
| `make model`, `make datasheet` | not built yet; they stop with a message |

CPU time, one thread per ngspice run, on this machine's 8 cores:

| Run | Wall | CPU |
|---|---|---|
| one trim search: five runs of the search deck, tt, 25 C, 1.8 V (getrusage of its ngspice runs, other runs beside it) | 12.3 min | 581 s |
| `signoff run signoff/hutch_pulse.toml` of 23 December 2026, before the ring-gate fault was added | 27.2 min | 172.5 min |
| the whole CI: .ci/run on a clean clone with an empty HOME, commit "Make a ring that never starts miss ring_start instead of erroring" (pytest, then signoff run) | 25.9 min | 174.3 min |

## Tools

- signoff, the project's sign-off command (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with XSPICE, d_cosim and its vlnggen script; Verilator 5; Icarus Verilog 13 (counter bench and reset test).
- The sky130A PDK under PDK_ROOT (models from libs.tech/combined, standard cells from sky130_fd_sc_hd).
- Python 3.11 with numpy, matplotlib and pytest (requirements.txt). The specification also names scipy, which the measurement code does not need.
- GNU make and a C++ compiler for Verilator.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, the top level hutch_pulse and the prescaler |
| rtl/ | the counter (SystemVerilog) and its d_cosim wrapper |
| benches/ | signoff's decks and scripts, the counter bench, and each block's own benches in blocks/ |
| hutch_pulse/ | measurement, search and bench code (Python) |
| tests/ | pytest tests, and planted faults in faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review and one note per design failure (notes/) |
