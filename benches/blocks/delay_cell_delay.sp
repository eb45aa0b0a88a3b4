delay_cell delay between a driving cell and a loading cell

* PARAMETERS
.param code=10
.param unit=0.75
.param fingers={16+code}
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
XMPM vbp vbp vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
XMPC vbn vbp vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
XMNM vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STIMULUS
vsource source 0 pwl(0 0 0.5n 0 0.55n {vdd} 3n {vdd} 3.05n 0)
rsource source line_in 50

* DUT
Xdrive line_in tap_in vbn vbp vdd_bench 0 delay_cell
Xdut tap_in tap_out vbn vbp vdd_cell 0 delay_cell
Xload tap_out tap_next vbn vbp vdd_bench 0 delay_cell

* LOADS
* tap buffers of dl_core on the cell input and output
XMA1 in_1 tap_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
XMA2 in_1 tap_in 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMA3 in_2 in_1 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
XMA4 in_2 in_1 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMA5 in_3 in_2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=15.68 l=0.15 nf=2 ad=2.274 as=4.547 pd=16.26 ps=32.52
XMA6 in_3 in_2 0 0 sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36
XMA7 in_4 in_3 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 nf=4 ad=7.308 as=10.96 pd=51.56 ps=77.34
XMA8 in_4 in_3 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
cin in_4 0 150f
XMB1 out_1 tap_out vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
XMB2 out_1 tap_out 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMB3 out_2 out_1 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
XMB4 out_2 out_1 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMB5 out_3 out_2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=15.68 l=0.15 nf=2 ad=2.274 as=4.547 pd=16.26 ps=32.52
XMB6 out_3 out_2 0 0 sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36
XMB7 out_4 out_3 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 nf=4 ad=7.308 as=10.96 pd=51.56 ps=77.34
XMB8 out_4 out_3 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
cout out_4 0 150f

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
