dl_core taps in normal mode

* PARAMETERS
.param code=15
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
.param half={vdd/2}
.param low={0.2*vdd}
.param high={0.8*vdd}

* SUPPLIES
vcore vdd_core 0 {vdd}
vbench vdd_bench 0 {vdd}

* STIMULUS
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclock clock_source clock_in 50
XMP1 clock_mid clock_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 clock_mid clock_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 ck_line clock_mid vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 ck_line clock_mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtest test 0 0
vcode4 code4 0 {vdd*bit4}
vcode3 code3 0 {vdd*bit3}
vcode2 code2 0 {vdd*bit2}
vcode1 code1 0 {vdd*bit1}
vcode0 code0 0 {vdd*bit0}
ireference vdd_bench iref 20u

* DUT
Xdut ck_line test code4 code3 code2 code1 code0 iref b0 b1 b2 b3 b4 b5 b6 b7 b8 ring_out nref vdd_core 0 dl_core

* LOADS
* unit tap inputs as measured (sink ta, tb 6.5 and 6.8 fF, source ta, tb 17 and 21 fF) plus 5 fF of wire
cb0 b0 0 11.5f
cb1 b1 0 28.8f
cb2 b2 0 32.5f
cb3 b3 0 28.8f
cb4 b4 0 32.5f
cb5 b5 0 28.8f
cb6 b6 0 32.5f
cb7 b7 0 28.8f
cb8 b8 0 26f
Xflop ring_out flop_d 0 0 vdd_bench vdd_bench flop_q flop_d sky130_fd_sc_hd__dfxbp_1

* ANALYSIS
.tran 2p 21n
.save v(ck_line) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8)
+ v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) i(vcore)

* MEASURE
.meas tran tck when v(ck_line)={half} td=10.5n rise=1
.meas tran tt0 when v(xdut.t0)={half} td=10.5n rise=1
.meas tran tt1 when v(xdut.t1)={half} td=10.5n fall=1
.meas tran tt2 when v(xdut.t2)={half} td=10.5n rise=1
.meas tran tt3 when v(xdut.t3)={half} td=10.5n fall=1
.meas tran tt4 when v(xdut.t4)={half} td=10.5n rise=1
.meas tran tt5 when v(xdut.t5)={half} td=10.5n fall=1
.meas tran tt6 when v(xdut.t6)={half} td=10.5n rise=1
.meas tran tt7 when v(xdut.t7)={half} td=10.5n fall=1
.meas tran tt8 when v(xdut.t8)={half} td=10.5n rise=1
.meas tran ft0 when v(xdut.t0)={half} td=15.5n fall=1
.meas tran ft1 when v(xdut.t1)={half} td=15.5n rise=1
.meas tran ft2 when v(xdut.t2)={half} td=15.5n fall=1
.meas tran ft3 when v(xdut.t3)={half} td=15.5n rise=1
.meas tran ft4 when v(xdut.t4)={half} td=15.5n fall=1
.meas tran ft5 when v(xdut.t5)={half} td=15.5n rise=1
.meas tran ft6 when v(xdut.t6)={half} td=15.5n fall=1
.meas tran ft7 when v(xdut.t7)={half} td=15.5n rise=1
.meas tran ft8 when v(xdut.t8)={half} td=15.5n fall=1
.meas tran tb0 when v(b0)={half} td=10.5n rise=1
.meas tran tb1 when v(b1)={half} td=10.5n fall=1
.meas tran tb2 when v(b2)={half} td=10.5n rise=1
.meas tran tb3 when v(b3)={half} td=10.5n fall=1
.meas tran tb4 when v(b4)={half} td=10.5n rise=1
.meas tran tb5 when v(b5)={half} td=10.5n fall=1
.meas tran tb6 when v(b6)={half} td=10.5n rise=1
.meas tran tb7 when v(b7)={half} td=10.5n fall=1
.meas tran tb8 when v(b8)={half} td=10.5n rise=1
.meas tran rise_20 when v(b4)={low} td=10.5n rise=1
.meas tran rise_80 when v(b4)={high} td=10.5n rise=1
.meas tran fall_80 when v(b3)={high} td=10.5n fall=1
.meas tran fall_20 when v(b3)={low} td=10.5n fall=1
.meas tran charge integ i(vcore) from=11n to=21n

.meas tran d_rise_ps param='((tt2-tt1)+(tt4-tt3)+(tt6-tt5)+(tt8-tt7)+(ft1-ft0)+(ft3-ft2)+(ft5-ft4)+(ft7-ft6))/8*1e12'
.meas tran d_fall_ps param='((tt1-tt0)+(tt3-tt2)+(tt5-tt4)+(tt7-tt6)+(ft2-ft1)+(ft4-ft3)+(ft6-ft5)+(ft8-ft7))/8*1e12'
.meas tran d_ps param='((tt8-tt0)+(ft8-ft0))/16*1e12'
.meas tran clock_to_t0_ps param='(tt0-tck)*1e12'
.meas tran window1_ps param='(tb1-tb0)*1e12'
.meas tran window2_ps param='(tb2-tb1)*1e12'
.meas tran window3_ps param='(tb3-tb2)*1e12'
.meas tran window4_ps param='(tb4-tb3)*1e12'
.meas tran window5_ps param='(tb5-tb4)*1e12'
.meas tran window6_ps param='(tb6-tb5)*1e12'
.meas tran window7_ps param='(tb7-tb6)*1e12'
.meas tran window8_ps param='(tb8-tb7)*1e12'
.meas tran window_dev_pct param='100*max(max(max(abs(window1_ps/d_ps-1),abs(window2_ps/d_ps-1)),max(abs(window3_ps/d_ps-1),abs(window4_ps/d_ps-1))),max(max(abs(window5_ps/d_ps-1),abs(window6_ps/d_ps-1)),max(abs(window7_ps/d_ps-1),abs(window8_ps/d_ps-1))))'
.meas tran clock_to_b0_ps param='(tb0-tck)*1e12'
.meas tran tap_rise_ps param='(rise_80-rise_20)*1e12'
.meas tran tap_fall_ps param='(fall_20-fall_80)*1e12'
.meas tran power_mw param='-charge/10n*vdd*1e3'

.end
