hutch_pulse test-mode ring start at codes 0 and 31
.include $ROOT/cells/prescaler.spice

* PARAMETERS
.param code=0
.param test_at=22n
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 20u

* CONTROLS
vcode4 code4_src 0 {bit4*vdd}
rcode4 code4_src code4 1k
vcode3 code3_src 0 {bit3*vdd}
rcode3 code3_src code3 1k
vcode2 code2_src 0 {bit2*vdd}
rcode2 code2_src code2 1k
vcode1 code1_src 0 {bit1*vdd}
rcode1 code1_src code1 1k
vcode0 code0_src 0 {bit0*vdd}
rcode0 code0_src code0 1k
vtest test_src 0 pwl(0 0 {test_at} 0 {test_at+100p} {vdd})
rtest test_src test 1k

* CLOCK
* normal mode first: the clock runs through clk_buf into the line until test rises
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk 50

* DUT
xcore ck_line test code4 code3 code2 code1 code0 iref b0 b1 b2 b3 b4 b5 b6 b7 b8 ring_out nref vdd 0 dl_core
xclk clk ck_line ck_demux vdd 0 clk_buf
xdiv ring_out div_out vdd 0 prescaler

* LOADS
* the demux inputs and the units' tap gates are left out: the ring does not see them
cw_ck_line ck_line 0 8f

.save v(test) v(div_out)
* A 20 ps step moves the start by 20 ps and the ring by 1.3 % against 5 ps at tt,
* at half the CPU time; the row is a start time against 100 ns.
.tran 10p 220n 0 20p
.control
set wr_singlescale
set wr_vecnames
alterparam code=0
reset
run
wrdata ring_code00.txt v(test) v(div_out)
alterparam code=31
reset
run
wrdata ring_code31.txt v(test) v(div_out)
.endc
.end
