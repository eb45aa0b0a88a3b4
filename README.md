# hutch-pulse

hutch-pulse is a hard macro for a short-range radio chip on SKY130: an impulse-radio UWB transmitter. Each rising edge of a 100 MHz clock launches one burst of one to eight monocycles into a differential 50 ohm load. The data bit picks a high or a low amplitude (two-level PAM), and a 5-bit production trim sets the centre frequency of the one-monocycle high pulse to 4.0 GHz. It is specified from 1.62 to 1.98 V and from -40 to 85 C.

The pulse comes from a current-starved delay line of eight cells whose taps drive eight pulse-generator units, as in Moreira et al., "A differential IR-UWB transmitter using PAM modulation with adaptive PSD" (Sections 2 and 3). Each tap is taken at the plain-inverter node of its cell and buffered, and each unit decodes the window between two neighbouring taps and switches a current lobe into node pg, so a burst is N lobes of alternating sign. An RC filter differentiates the lobes into monocycles, and an active balun drives the pads through 100 ohm and 5 pF. In test mode the delay line closes into a ring, and a counter measures its frequency for the trim search.

```
 clk ─► clk_buf ─┬─ ck_line ──► dl_core ── b0..b8 ──► pgu 1..8 ◄── en[8:1]
                 │              (iref, DAC,          │ pgn, pgp
                 │               8 delay_cell,       ▼
                 │               ring, taps)      pg_cascode ─► pg ─► band_filter ─► bin ─► balun ─► txp, txn
                 └─ ck_demux ─► demux ─► selh, sell ─┘                                         (100 ohm, 5 pF)
 data ──────────────────────────┘
 test, code[4:0] ─► dl_core ── ring_out ─► prescaler (2 x dfxbp_1) ─► div_out ─► counter (rtl/, off-macro)
```

## Results

Figures from the CI runs on clean clones of commits "Take the lobe plateau as a median, test the lobe reading, and bring the model note's figures up to date" and "Measure the supply power of each block, generate the datasheet from the CI run, and drop the first-cut pulse plot", which gave the same figures (24 December 2026; `.ci/run` with an empty HOME, `signoff run` on both configurations, build/signoff/*/spec/table.md). The transmitter runs with dl_core extracted from its layout (capacitance) and every other block schematic; signoff's table labels these rows "schematic" because some blocks are. The trim search runs at 25 C and 1.8 V on each process corner and its code is held; the ss 85 C column holds the ss code at 85 C and 1.62 V with high res and cap. The datasheet (doc/datasheet.md, made by `make datasheet` from the second run) gives every row, the pins, the operating conditions, the trim and the model.

| Figure | tt | ss | ff | ss, 85 C, 1.62 V | Limit |
|---|---|---|---|---|---|
| Code picked by the search | 14 | 24 | 7 | 24 | |
| PAM symbols decoded wrong, N = 1 and N = 8 | 0 | 0 | 0 | 0 | 0 |
| Centre frequency, N = 1 high | 4.04 GHz | 3.74 GHz | 4.05 GHz | 3.52 GHz | 3.4 to 4.6 GHz |
| Amplitude, high, N = 1 / N = 8 | 146.1 / 238.0 mV | 140.2 / 201.4 mV | 123.2 / 204.2 mV | 105.2 / 160.8 mV | at least 80 mV (stretch 120 at tt, ss and ff) |
| Ratio of high to low, N = 1 / N = 8 | 1.90 / 1.94 | 1.87 / 1.93 | 1.76 / 1.85 | 2.12 / 1.99 | 1.4 to 2.4 |
| -10 dB bandwidth ratio, N = 8 over N = 1 | 0.226 | 0.174 | 0.255 | 0.171 | at most 0.4 |
| Supply power, N = 8, alternating data | 15.63 mW | | | | at most 16 mW (tt only) |
| f_c at the picked code, 25 C, 1.8 V | 4.029 GHz | 4.006 GHz | 4.040 GHz | | 3.76 to 4.24 GHz |
| f_c step to the neighbouring codes | 1.36 % | 0.57 % | 1.04 % | | at most 3 % |
| f_c at the picked code, 8 mismatch samples at tt | 3.861 to 4.134 GHz | | | | 3.76 to 4.24 GHz |
| Ring start, codes 0 and 31 | 4.16 / 1.65 ns | 2.74 / 5.58 ns | 3.40 / 1.34 ns | | at most 100 ns |
| Phase margin of the two follower loops | 74.1 / 73.3 deg | 73.5 / 72.6 deg | 80.0 / 79.3 deg | | at least 45 deg |
| Lobe reference start-up after the supply ramp | 144 ns | 340 ns | 122 ns | | at most 1000 ns |
| Model against transistors, N = 1 f_c at code 15 (model bench) | 1.47 % | 0.89 % | 1.09 % | | at most 5 % |
| Counter through the flow: setup and hold slack, router violations (routed, slow and fast Liberty) | 0.86 / 0.11 ns, 0 | | | | at least 0, 0 |
| Drawn core alone: ring step at the code nearest the target (core bench, extracted) | 0.50 % (code 13) | 0.09 % (code 23) | 1.00 % (code 5) | | at most 3 % |

Every locked row is met at every corner with the drawn core in the transmitter, and both configurations ended SIGNOFF PASS, the transmitter's with its three planted faults (counter window, ring gate polarity, DAC weight) caught and the core's with its layout fault caught. Each tap is taken at the plain-inverter node of its cell, so window 1 (the N = 1 lobe) follows the starving current (doc/notes/dl_core-plain-node-taps.md); this change of tap scheme was reviewed first (doc/design_review.rst, R27 to R34). The trim reads K = f_c / f_ring at the code and at the counted ring between calibrations at ss, tt and ff, made on the extracted core (doc/notes/trim-k-over-code.md). The N = 8 centre is not trimmed and moves with the even windows (R31). The block benches of the crossings (doc/notes/crossings.md) ran on the schematic core before it was drawn; the whole macro with the drawn core has been run at two of the four crossings.

The stretch amplitude of 120 mV is met at tt, ss and ff, the only points where signoff judges it, and missed at 85 C and 1.62 V: 105.2 mV at ss (the column above) and 82.7 mV at ff (N = 1 high, code 7, drawn core, outside CI, doc/notes/crossings.md). tt at 85 C and 1.62 V has not been run on the present design. The 82.7 mV at ff, 85 C and 1.62 V is the lowest amplitude found over the ranges, 3 % over the specification's 80 mV; ss at 85 C and 1.62 V, the column above, is the weakest bias of the balun, not the lowest amplitude. signoff/pending lists the stretch miss.

The trim is not yet good where the passives do not follow the transistors. Outside CI, on the extracted core, the search picks codes that give 4.367 GHz at ss with low res and cap and 3.629 GHz at ff with high res and cap, outside the specification's 6 %, because the test-mode ring holds none of the output chain's passives. These points are not corners of the configuration yet, so no row fails, and signoff/pending lists the miss.

The model (hutch_pulse/model.py, doc/notes/model.md) takes the cell delays from tap benches of the drawn core at codes 0, 6, 16 and 31, fits each window as a + b / (20 + code), and passes the lobe trains through the output chain's response from a short bench at the same corner. It agrees with the transistors within 1.5 % at code 15, which it was not fitted on, and builds 10,000-symbol PAM records with their PSD and an edge jitter estimate from .noise. The counter goes through the stock OpenROAD flow for sky130hd (doc/notes/counter-flow.md).

The drawn core (signoff/hutch_pulse_core.toml, extracted) passes DRC, LVS and capacitance extraction, 188.0 by 47.5 um. The delay line and its tap buffers are drawn as standard-cell rows with shared wells and tap strips, which leaves 1 to 2 fF of wire on each node of a cell where the first floorplan had 5 to 7 fF, and the cells were sized for that wiring (doc/notes/dl_core-layout.md). Every other block is simulated as a schematic, so the transmitter as a whole is signed off on its schematics with the core extracted, not on a layout.

![Output bursts, dl_core extracted, other blocks schematic, tt, 27 C, 1.8 V, code 14](doc/datasheet_pulses.png)

![dl_core layout](doc/dl_core_layout.png)

Supply power by block at tt, code 14, N = 8 and alternating data (datasheet, one transmission with a supply per block, extracted core, other blocks schematic) against the plan's budget: the balun takes 9.74 mW against 11.0 mW budgeted for its pair and followers, dl_core with its mirrors and DAC 3.68 mW against 2.8 mW, the units, demultiplexer and clock buffer 0.81 mW against 0.9 mW, and pg_cascode (0.42 mW) and the filter's bias dividers (0.94 mW) were not budgeted. The total is 15.63 mW against the plan's 14.7 mW and the specification's 16 mW.

Every row or case that is not met yet is in signoff/pending, which CI prints.

## Running it

On a fresh machine with the tools below, from a clone:

```
make tx CORNER=ss TEMP=85 VDD=1.62 N=8
make test
```

Both first install the Python packages (requirements.txt) and build the counter from source, and `make tx` and `make trim` also draw dl_core and extract it (`signoff extract`), since they run on the extracted core as the transmitter configuration does. `make tx` runs the trim search at 25 C and 1.8 V on the given process corner, holds the code, and prints the amplitudes, the centre frequency and the PSD of the whole transmitter at the given corner, supply and temperature. `make test` is the test command: pytest on the measurement code, then `signoff run` on every configuration in signoff/. CI (.ci/run) installs the system packages and calls it. `make trim CORNER=ff` runs the search and checks the pulse at the picked code and its two neighbours. An unknown corner, an N outside 1 to 8, a ring that never starts or a count that never arrives stops these targets with a message and a non-zero exit.

| Target | What it does |
|---|---|
| `make counter` | builds the counter's d_cosim model with Verilator (ngspice's vlnggen) |
| `make test` | pytest, then `signoff run` on every configuration |
| `make tx CORNER= TEMP= VDD= N=` | the transmitter bench outside signoff |
| `make trim CORNER=` | the trim bench outside signoff |
| `make calibrate CORNER= [CORE=]` | measures K = f_c / f_ring over the code at one process corner on the search deck and the whole macro |
| `make record RECORD=codes\|windows\|drift\|over-n\|passives\|stages CORNER= [CORE=]` | the recorded runs of the design review |
| `make record RECORD=crossings`, `RECORD=mismatch CODE= SEED=` | each block's shortest bench at the crossings; f_c with mismatch drawn in one block at a time |
| `make layout` | draws dl_core from layout/dl_core.tcl into build/layout/dl_core.gds (Magic) |
| `make core-signoff` | the layout, then `signoff run signoff/hutch_pulse_core.toml` (DRC, LVS, extraction, the core bench); signoff/hutch_pulse.toml takes dl_core from the same layout, extracted, in every transmitter bench |
| `make model CORNER= [TEMP= VDD= CODE=]` | the model at one corner on the extracted core: its benches, f_c and D over the code, the edge jitter estimate and 10,000-symbol PAM records with their PSD, written to build/model/ (doc/notes/model.md) |
| `make flow` | the counter through the stock OpenROAD flow for sky130hd, slow and fast corners (doc/notes/counter-flow.md) |
| `make datasheet [SIGNOFF=DIR]` | doc/datasheet.md and its plots, from the last `signoff run` of the transmitter, `make model` at tt, ss and ff and two transmissions at tt (hutch_pulse/datasheet.py) |

CPU time, one thread per ngspice run, on this machine's 8 cores:

| Run | Wall | CPU |
|---|---|---|
| one search step, code 15, tt, 25 C, 1.8 V, first-cut core: the deck before and after the savings, started together (doc/notes/search-deck-cost.md) | | 136.3 s and 41.3 s |
| the whole CI before the savings: .ci/run on a clean clone with an empty HOME, commit "Make a ring that never starts miss ring_start instead of erroring" | 25.9 min | 174.3 min |
| the same after the savings, with the loop, start-up and core configuration added, commit "Record the CI run's figures over the corners, the drawn core and the CPU time" | 16.9 min | 82.8 min |
| the same on the plain-node taps, commit "Add the final sizes to the layout note's delay table" | 12.3 min | 64.7 min |
| the same, commit "Share the search on a predicted f_c between the trim and the core bench", with the same figures | 12.5 min | 66.6 min |
| the same with the drawn core in the transmitter, commit "Take core_in_transmitter off the pending list" | 21.8 min | 119.5 min |
| the same, commit "Record the search step's cost on the extracted core", with the same figures | 20.6 min | 115.3 min |
| one search step of that run (tt, code 16, nominal): the deck with the schematic core and with the extracted core, started together beside other jobs | | 39.2 s and 74.0 s |
| the whole CI with the model bench, the DAC weight fault and the counter's flow added, commit "Take the lobe plateau as a median, test the lobe reading, and bring the model note's figures up to date" | 19.6 min | 105.4 min |
| the same, commit "Measure the supply power of each block, generate the datasheet from the CI run, and drop the first-cut pulse plot", with the same figures | 18.8 min | 99.3 min |
| the same, commit "Take the model's crossings from the ring start measurement rather than a copy", with the same figures | 15.3 min | 78.3 min |
| the same, commit "Say where the stretch amplitude is judged and missed, and give the lowest amplitude of the ranges", with the same figures | 25.0 min | 124.1 min |
| the same, commit "List the stretch amplitude's miss at 85 C and 1.62 V in signoff/pending", with the same figures | 24.8 min | 121.0 min |
| the model bench alone at one corner (four tap benches, the chain bench, two .noise runs and one transmission), `python3 -m hutch_pulse.model --bench` at tt | 1.2 min | 1.2 min |
| the counter's flow alone, `bash flow/run.sh`, NUM_CORES = 2 (doc/notes/counter-flow.md) | 1.4 min | 1.9 min |

The last five CI runs took 19.6, 18.8, 15.3, 25.0 and 24.8 minutes of wall time and 105.4, 99.3, 78.3, 124.1 and 121.0 CPU-minutes on this machine's 8 cores, with the model, its fault and the flow added and the same simulations in each, against 115.3 and 119.5 CPU-minutes for the runs before them. The model bench at three corners, the DAC weight fault and the flow add about 10 CPU-minutes together, so the difference is the machine's load, not a saving. The drawn core costs CPU time. Its extracted netlist holds 271 devices, because every finger of a device is extracted as a device of its own, and 745 capacitors, against 158 devices in the schematic, and a search step costs 1.9 times as much on it as on the schematic core (table above), so the whole CI went from 66.6 to 115.3 and 119.5 CPU-minutes on this machine. About 50 of the extra devices are the unit devices of the bias row, which only carry DC but are evaluated at every time step. That is 66 to 69 % of the run before the savings, above the 40 % aimed at, and within the budget of 30 minutes of wall time on 8 cores and 200 CPU-minutes. On 2 cores of this machine it comes to about 60 minutes. Another machine of this kind took 81 minutes of wall time and 561 CPU-minutes for the earlier commit, 3.2 times this machine's CPU time; at that rate the present CI would take about 370 to 382 CPU-minutes, 46 to 48 minutes of wall time on 8 cores and more than the 120 minutes that CI may take on 2 cores. The trim searches are most of it: 15 searches of five or six steps (tx at four points, trim at three corners and eight mismatch samples).

## Tools

- signoff, the project's sign-off command (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with XSPICE, d_cosim and its vlnggen script; Verilator 5; Icarus Verilog 13 (counter bench and reset test).
- OpenROAD-flow-scripts in $FLOW_HOME with the sky130hd platform, OpenROAD and Yosys with read_slang (the counter's flow).
- The sky130A PDK under PDK_ROOT (models from libs.tech/combined, standard cells from sky130_fd_sc_hd).
- Python 3.11 with numpy, matplotlib and pytest (requirements.txt). The specification also names scipy, which the measurement code does not need.
- GNU make and a C++ compiler for Verilator.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, the top level hutch_pulse and the prescaler |
| layout/ | the Magic Tcl script that draws dl_core from the kit's device generators |
| rtl/ | the counter (SystemVerilog) and its d_cosim wrapper |
| benches/ | signoff's decks and scripts, the counter bench, and each block's own benches in blocks/ |
| hutch_pulse/ | measurement, search and bench code (Python) |
| tests/ | pytest tests, and planted faults in faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review and one note per design failure (notes/) |
