# Trim counter through the stock OpenROAD flow

The trim counter (rtl/hp_counter.sv) is placed and routed on sky130hd by the stock OpenROAD-flow-scripts in $FLOW_HOME. `bash flow/run.sh` runs it, and signoff runs the same script as the bench flow (no corners, since the flow times its own Liberty corners). The script works in $SIGNOFF_DIR when signoff sets it and in build/flow otherwise. It clears the flow's folders there, runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish` and prints three figures read from the flow's own files:

| Figure | Read from |
|---|---|
| setup_slack_ns | finish__timing__setup__ws in logs/sky130hd/hp_counter/base/6_report.json |
| hold_slack_ns | finish__timing__hold__ws in the same file |
| route_violations | detailedroute__route__drc_errors in logs/sky130hd/hp_counter/base/5_2_route.json |

The final report gives the worst slack over both corners, with the derate, on the parasitics that the flow extracts from the routed layout. The script exits non-zero with a message when the flow fails, a file or key is missing, a value is not a number or is near 1e30 (no path timed), or the final SDC no longer holds the derate.

## Settings

| Setting | Value |
|---|---|
| PLATFORM | sky130hd |
| SYNTH_HDL_FRONTEND | slang (read_slang is built into Yosys here) |
| ADDER_MAP_FILE | empty |
| ABC_CLOCK_PERIOD_IN_PS | 5000 |
| CORNERS | slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V), from the PDK's sky130_fd_sc_hd Liberty |
| CORE_UTILIZATION | 35 % |
| PLACE_DENSITY | 0.60 |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns |
| NUM_CORES | 2 |

Synthesis reads the typical library. Yosys also reads the file with plain `read_verilog -sv` (tried outside the flow, with the same 38 registers), but the flow uses slang.

The constraints are in flow/hp_counter.sdc:

- clk has a 10 ns period and div_out 5 ns, with its falling edge at 2.5 ns. The falling-edge half maps to sky130_fd_sc_hd__dfrtn_1 and is timed from fall to fall.
- clk and div_out are asynchronous clock groups, so the gate's synchronizers and the read of the counts are not timed.
- The derate is 0.95 early and 1.05 late. The clock uncertainty is 0.1 ns for setup and 0.05 ns for hold.
- rst is a false path from the port. Its release is synchronized to clk inside the block, and it reaches the div_out registers while the gate is low. The internal reset of the clk domain keeps its recovery and removal checks.
- The outputs have 2.0 ns (max) and 0 ns (min) against clk and a 10 fF load, and every input is driven by sky130_fd_sc_hd__buf_2.

The port delays count from the clk port, not from the mean clock arrival at the registers as in signoff's own timing check. The outputs keep 5.8 ns of setup slack, so this does not bind.

The first run used the platform's adder map. The increment of fall_count became a ripple of seven sky130_fd_sc_hd__ha cells at about 0.36 ns each, and the routed setup slack was -0.34 ns at the slow corner after repair. Without the adder map, abc builds the carry from plain gates and the same path meets timing.

## Last run

The figures come from the routed counter (6_final.odb) of the last `bash flow/run.sh`, with the settings and constraints above and NUM_CORES = 2:

| Figure | Value | Worst path |
|---|---|---|
| setup_slack_ns | 0.8604 | slow corner, fall_count[1] to fall_count[3] on the falling edge of div_out |
| hold_slack_ns | 0.1147 | fast corner, removal at count[2] from the clk reset synchronizer |
| route_violations | 0 | |

The die is 75.35 µm square, with 260 cells (38 flip-flops) at 43 % utilization. That run took 1 min 24 s of wall time and 111 s of CPU time (100.1 s user, 10.7 s system, /usr/bin/time -v), on a machine shared with other jobs. `signoff sim signoff/hutch_pulse.toml flow` then printed the same three figures and met flow_setup, flow_hold and flow_routing, in 1 min 25 s of wall time and 112 s of CPU time.

We checked the final slacks once in a separate OpenROAD session outside the script, on 6_final.odb with 6_final.sdc and 6_final.spef. It gave 0.86 ns setup and 0.17 ns hold at the slow corner and 3.75 ns setup and 0.11 ns hold at the fast corner. The ss library at 100 C and 1.60 V gave 1.35 ns setup, so the cold slow library is the binding one for setup.

We did not run KLayout DRC or LVS on the GDS (`make lvs` of the flow fails as installed), nor signoff's own timing check on the counter. The parasitics are the flow's single nominal extraction, not the maximum RC at the slow corner and the minimum at the fast one.
