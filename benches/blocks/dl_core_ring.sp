dl_core ring started from normal mode

* PARAMETERS
.param code=10
.param test_at=13.7n
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
.param half={vdd/2}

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
vtest test_source 0 pwl(0 0 {test_at} 0 {test_at+50p} {vdd})
rtest test_source test 50
vcode4 code4 0 {vdd*bit4}
vcode3 code3 0 {vdd*bit3}
vcode2 code2 0 {vdd*bit2}
vcode1 code1 0 {vdd*bit1}
vcode0 code0 0 {vdd*bit0}
ireference vdd_bench iref 20u

* DUT
Xdut ck_line test code4 code3 code2 code1 code0 iref b0 b1 b2 b3 b4 b5 b6 b7 b8 ring_out nref vdd_core 0 dl_core

* LOADS
* unit tap inputs as measured plus 5 fF of wire
cb0 b0 0 11.5f
cb1 b1 0 28.8f
cb2 b2 0 32.5f
cb3 b3 0 28.8f
cb4 b4 0 32.5f
cb5 b5 0 28.8f
cb6 b6 0 32.5f
cb7 b7 0 28.8f
cb8 b8 0 26f

* PRESCALER
Xflop1 ring_out d1 0 0 vdd_bench vdd_bench q1 d1 sky130_fd_sc_hd__dfxbp_1
Xflop2 q1 d2 0 0 vdd_bench vdd_bench div_out d2 sky130_fd_sc_hd__dfxbp_1

* ANALYSIS
.save v(test) v(div_out) v(xdut.t0) v(vdd_core)

* MEASURE
* edges are counted on div_out after the first one that follows test
.control
tran 5p 90n
let half = 0.5*v(vdd_core)[0]
meas tran test_edge when v(test)=$&half rise=1
meas tran edge1 when v(div_out)=$&half td=$&test_edge cross=1
meas tran edge5 when v(div_out)=$&half td=$&test_edge cross=5
meas tran edge9 when v(div_out)=$&half td=$&test_edge cross=9
let start_ns = (edge1-test_edge)*1e9
let ring_mhz = 16/(edge9-edge1)*1e-6
let period_spread_pct = abs((edge9-edge5)-(edge5-edge1))/(edge9-edge1)*200
echo "start_ns = $&start_ns"
echo "ring_mhz = $&ring_mhz"
echo "period_spread_pct = $&period_spread_pct"
let level = v(div_out) gt half
let last = length(level) - 1
let before = last - 1
let later = level[1,$&last]
let earlier = level[0,$&before]
let edges_after = mean(abs(later-earlier))*last - 1
echo "edges_after = $&edges_after"
.endc

.end
