.subckt prescaler ring_out div_out vdd vss
* DIVIDE BY FOUR
xff1 ring_out q1b vss vss vdd vdd q1 q1b sky130_fd_sc_hd__dfxbp_1
xff2 q1 q2b vss vss vdd vdd div_out q2b sky130_fd_sc_hd__dfxbp_1

* WIRE LOADS
* estimates, flip-flop to flip-flop and out to the counter
cw_q1 q1 vss 3f
cw_div div_out vss 15f
.ends prescaler
