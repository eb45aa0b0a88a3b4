dl_core code sweep of cell delay, windows and ring frequency

* PARAMETERS
.param code=0
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* SUPPLIES
vcore vdd_core 0 {vdd}
vbench vdd_bench 0 {vdd}

* STIMULUS
* one clock period in normal mode, then the ring from 21.5 ns
vclock clock_source 0 pwl(0 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)
rclock clock_source clock_in 50
XMP1 clock_mid clock_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 clock_mid clock_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 ck_line clock_mid vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 ck_line clock_mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtest test_source 0 pwl(0 0 21.5n 0 21.55n {vdd})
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
Xflop ring_out flop_d 0 0 vdd_bench vdd_bench flop_q flop_d sky130_fd_sc_hd__dfxbp_1

* ANALYSIS
* Windows are taken on the rising clock edge, which is the one that makes pulses.
.control
save v(xdut.t0) v(xdut.t8) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8)
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $value
  reset
  tran 2p 46n
  meas tran t0_rise when v(xdut.t0)=0.9 td=10.5n rise=1
  meas tran t8_rise when v(xdut.t8)=0.9 td=10.5n rise=1
  meas tran t0_fall when v(xdut.t0)=0.9 td=15.5n fall=1
  meas tran t8_fall when v(xdut.t8)=0.9 td=15.5n fall=1
  meas tran b0_edge when v(b0)=0.9 td=10.5n rise=1
  meas tran b1_edge when v(b1)=0.9 td=10.5n fall=1
  meas tran b2_edge when v(b2)=0.9 td=10.5n rise=1
  meas tran b3_edge when v(b3)=0.9 td=10.5n fall=1
  meas tran b4_edge when v(b4)=0.9 td=10.5n rise=1
  meas tran b5_edge when v(b5)=0.9 td=10.5n fall=1
  meas tran b6_edge when v(b6)=0.9 td=10.5n rise=1
  meas tran b7_edge when v(b7)=0.9 td=10.5n fall=1
  meas tran b8_edge when v(b8)=0.9 td=10.5n rise=1
  meas tran ring_1 when v(xdut.t0)=0.9 td=24n rise=1
  meas tran ring_3 when v(xdut.t0)=0.9 td=24n rise=3
  let d_ps = ((t8_rise-t0_rise)+(t8_fall-t0_fall))/16*1e12
  let edges = vector(9)
  let edges[0] = b0_edge
  let edges[1] = b1_edge
  let edges[2] = b2_edge
  let edges[3] = b3_edge
  let edges[4] = b4_edge
  let edges[5] = b5_edge
  let edges[6] = b6_edge
  let edges[7] = b7_edge
  let edges[8] = b8_edge
  let windows = (edges[1,8] - edges[0,7])*1e12
  let departure_pct = vecmax(abs(windows/d_ps - 1))*100
  let window1_ps = windows[0]
  let window2_ps = windows[1]
  let ring_mhz = 2/(ring_3-ring_1)*1e-6
  echo "sweep_code = $value"
  echo "sweep_d_ps = $&d_ps"
  echo "sweep_window1_ps = $&window1_ps"
  echo "sweep_window2_ps = $&window2_ps"
  echo "sweep_departure_pct = $&departure_pct"
  echo "sweep_ring_mhz = $&ring_mhz"
  destroy all
end
.endc

.end
