.subckt dl_core ck_line test code4 code3 code2 code1 code0 iref b0 b1 b2 b3 b4 b5 b6 b7 b8 ring_out nref vdd vss

* REFERENCE
* joins the pin to the diode net, about 0.1 kohm and 2 mV
XR1 iref nref sky130_fd_pr__res_generic_po w=1 l=2
* 20 uA reference diode, fixed for every mirror of the macro
XM1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BASE MIRROR AND DAC
* base current, 20 units, so that one code moves the current by 5 % or less
XM2 vbp nref vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=20 ad=5.22 as=5.742 pd=41.8 ps=45.98
* 1 unit, about 9 uA
XM3 dac0 nref vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM4 vbp code0 dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 units
XM5 dac1 nref vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=1 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
XM6 vbp code1 dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4 units
XM7 dac2 nref vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=1 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
XM8 vbp code2 dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 8 units
XM9 dac3 nref vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=1 nf=8 ad=2.088 as=2.61 pd=16.72 ps=20.9
XM10 vbp code3 dac3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 16 units
XM11 dac4 nref vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=1 nf=16 ad=4.176 as=4.698 pd=33.44 ps=37.62
* code switch, 16 units
XM12 vbp code4 dac4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STARVING MIRRORS
* master of every vbp device, starving pMOS scaled down 3.8 times
* about 7.4 mV sigma Vt, scaled by area from the kit model's 12 mV at 1.56 um
XM13 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 ad=1.174 as=1.174 pd=8.68 ps=8.68
* copies the DAC current into the vbn diode, with vdd - vbn at least 0.57 V (ss, -40 C, 1.62 V, code 31)
XM14 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 ad=1.174 as=1.174 pd=8.68 ps=8.68
* master of every vbn device, starving nMOS scaled down 3.8 times, wide so that vbn stays low
* about 19 mV sigma Vt, scaled by area from the kit model's 44 mV at 0.5 um, common to every cell
XM15 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74

* INPUT MUX
XM16 test_n test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 test_n test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clock gate, a few ps into the driver input
XM18 line_in test ck_line vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM19 line_in test_n ck_line vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ring gate, same as the clock gate
XM20 line_in test_n ring_back vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM21 line_in test ring_back vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* T0 DRIVER
* plain and pseudo-nMOS stages sized as in delay_cell, so T0 has the shape of every tap
XM22 drive line_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XM23 drive line_in vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
XM24 t0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XM25 t0 drive vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* DELAY LINE
XCELL1 t0 t1 s1 vbn vbp vdd vss delay_cell
XCELL2 t1 t2 s2 vbn vbp vdd vss delay_cell
XCELL3 t2 t3 s3 vbn vbp vdd vss delay_cell
XCELL4 t3 t4 s4 vbn vbp vdd vss delay_cell
XCELL5 t4 t5 s5 vbn vbp vdd vss delay_cell
XCELL6 t5 t6 s6 vbn vbp vdd vss delay_cell
XCELL7 t6 t7 s7 vbn vbp vdd vss delay_cell
XCELL8 t7 t8 s8 vbn vbp vdd vss delay_cell

* ADDED STAGE
* starved inverter as in delay_cell, so t8 carries the load of every other tap
XM26 added_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15.3 l=0.15 nf=3 ad=2.958 as=2.958 pd=21.56 ps=21.56
XM27 ring_back t8 added_p vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XM28 ring_back t8 added_n vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XM29 added_n vbn vss vss sky130_fd_pr__nfet_01v8 w=9.75 l=0.15 nf=3 ad=1.885 as=1.885 pd=14.16 ps=14.16

* TAP BUFFERS
* first stage on the plain-inverter node, about 6 fF of gate on the cell
* twice the width that speed needs: window 1 rests on the b0 and b1 chains, so they are sized for matching
XM30 tap0_1 drive vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
XM31 tap0_1 drive vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* fanout about 2.5, twice the width for matching
XM32 tap0_2 tap0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM33 tap0_2 tap0_1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* into 25 to 35 fF of unit inputs and wire
XM34 b0 tap0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM35 b0 tap0_2 vss vss sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 nf=2 ad=0.6307 as=1.261 pd=4.93 ps=9.86

XM38 tap1_1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
XM39 tap1_1 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM40 tap1_2 tap1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM41 tap1_2 tap1_1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM42 b1 tap1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM43 b1 tap1_2 vss vss sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 nf=2 ad=0.6307 as=1.261 pd=4.93 ps=9.86

XM46 tap2_1 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
XM47 tap2_1 s2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM48 tap2_2 tap2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM49 tap2_2 tap2_1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM50 b2 tap2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM51 b2 tap2_2 vss vss sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 nf=2 ad=0.6307 as=1.261 pd=4.93 ps=9.86

XM54 tap3_1 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
XM55 tap3_1 s3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM56 tap3_2 tap3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM57 tap3_2 tap3_1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM58 b3 tap3_2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM59 b3 tap3_2 vss vss sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 nf=2 ad=0.6307 as=1.261 pd=4.93 ps=9.86

XM62 tap4_1 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
XM63 tap4_1 s4 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM64 tap4_2 tap4_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM65 tap4_2 tap4_1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM66 b4 tap4_2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM67 b4 tap4_2 vss vss sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 nf=2 ad=0.6307 as=1.261 pd=4.93 ps=9.86

XM70 tap5_1 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
XM71 tap5_1 s5 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM72 tap5_2 tap5_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM73 tap5_2 tap5_1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM74 b5 tap5_2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM75 b5 tap5_2 vss vss sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 nf=2 ad=0.6307 as=1.261 pd=4.93 ps=9.86

XM78 tap6_1 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
XM79 tap6_1 s6 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM80 tap6_2 tap6_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM81 tap6_2 tap6_1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM82 b6 tap6_2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM83 b6 tap6_2 vss vss sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 nf=2 ad=0.6307 as=1.261 pd=4.93 ps=9.86

XM86 tap7_1 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
XM87 tap7_1 s7 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM88 tap7_2 tap7_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM89 tap7_2 tap7_1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM90 b7 tap7_2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM91 b7 tap7_2 vss vss sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 nf=2 ad=0.6307 as=1.261 pd=4.93 ps=9.86

XM94 tap8_1 s8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
XM95 tap8_1 s8 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM96 tap8_2 tap8_1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM97 tap8_2 tap8_1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM98 b8 tap8_2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM99 b8 tap8_2 vss vss sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 nf=2 ad=0.6307 as=1.261 pd=4.93 ps=9.86

* END DUMMIES
* b0 gets the ta inverter of a source unit, so it carries the load of b1 (one unit more than it drives)
XM36 end0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM37 end0 b0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* b8 gets the ta inverter of a sink unit, so it carries the load of b2
XM100 end8 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM101 end8 b8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRESCALER TAP
* ring_out stays low unless test is high
XM102 ring_n b8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM103 ring_n test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM104 ring_n b8 ring_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM105 ring_stack test vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* flip-flop clock pin and wire
XM106 ring_out ring_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM107 ring_out ring_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dl_core
