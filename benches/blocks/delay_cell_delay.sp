delay_cell delay between a driving cell and a loading cell

* PARAMETERS
.param code=10
.param unit=1.8
.param fingers={20+code}
.param dac_w={unit*fingers}
.param half={vdd/2}

* SUPPLIES
vcell vdd_cell 0 {vdd}
vbench vdd_bench 0 {vdd}

* BIAS
* reference, DAC total in unit fingers and masters as in dl_core
ireference vdd_bench nref 20u
XMREF nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC vbp nref 0 0 sky130_fd_pr__nfet_01v8 w={dac_w} l=1 nf={fingers}
+ ad={floor((fingers+1)/2)*unit*0.29} as={floor((fingers+2)/2)*unit*0.29}
+ pd={floor((fingers+1)/2)*2*(unit+0.29)} ps={floor((fingers+2)/2)*2*(unit+0.29)}
XMPM vbp vbp vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 ad=1.174 as=1.174 pd=8.68 ps=8.68
XMPC vbn vbp vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 ad=1.174 as=1.174 pd=8.68 ps=8.68
XMNM vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74

* STIMULUS
vsource source 0 pwl(0 0 0.5n 0 0.55n {vdd} 3n {vdd} 3.05n 0)
rsource source line_in 50

* DUT
Xdrive line_in tap_in plain_in vbn vbp vdd_bench 0 delay_cell
Xdut tap_in tap_out plain_out vbn vbp vdd_cell 0 delay_cell
Xload tap_out tap_next plain_next vbn vbp vdd_bench 0 delay_cell

* LOADS
* tap buffers of dl_core on the plain nodes of the driving and measured cells
XMA1 a_1 plain_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
XMA2 a_1 plain_in 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMA3 a_2 a_1 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMA4 a_2 a_1 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMA5 a_3 a_2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMA6 a_3 a_2 0 0 sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 nf=2 ad=0.4205 as=0.841 pd=3.48 ps=6.96
ca_unit a_3 0 30f
XMB1 b_1 plain_out vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
XMB2 b_1 plain_out 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMB3 b_2 b_1 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB4 b_2 b_1 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMB5 b_3 b_2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMB6 b_3 b_2 0 0 sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 nf=2 ad=0.4205 as=0.841 pd=3.48 ps=6.96
cb_unit b_3 0 30f
* the plain node of the loading cell drives its own tap stage
XMC1 c_1 plain_next vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
XMC2 c_1 plain_next 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ANALYSIS
.tran 2p 5n
.save v(tap_in) v(tap_out) i(vcell)

* MEASURE
.meas tran in_rise when v(tap_in)={half} rise=1
.meas tran in_fall when v(tap_in)={half} fall=1
.meas tran out_rise when v(tap_out)={half} rise=1
.meas tran out_fall when v(tap_out)={half} fall=1
.meas tran delay_rise_ps param='(out_rise-in_fall)*1e12'
.meas tran delay_fall_ps param='(out_fall-in_rise)*1e12'
.meas tran delay_ps param='(delay_rise_ps+delay_fall_ps)/2'

.end
