# CLOCKS
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name div_out -period 5.0 -waveform {0.0 2.5} [get_ports div_out]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The window gate enters the div_out domain through two-flop synchronizers, and
# the counts cross back to clk DRAIN cycles after the window closes, when they
# no longer move. Neither crossing is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks div_out]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay 2.0 -clock clk [get_ports rst]
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# The reset is asynchronous. Its release is synchronized to clk inside the
# block, and it reaches the div_out registers while their gate is held low for
# START clk cycles, so no edge of it is timed from the port.
set_false_path -from [get_ports rst]
