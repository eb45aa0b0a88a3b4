.subckt delay_cell in out tap vbn vbp vdd vss

* STARVED INVERTER
* four fingers of the vbp master's, about 0.26 mA at code 15
XM1 rail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
* passes the starving current with little drop, kept small because it loads the pseudo-nMOS ramp
XM2 stage1 in rail_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide enough that XM4, not the ramp on its gate, sets the fall
XM3 stage1 in rail_n vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* six fingers of the vbn master's, at its length, about 0.32 mA at code 15
XM4 rail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* PLAIN INVERTER
* drives the tap node and its 6 fF of wire, unstarved, so it is made strong
XM5 tap stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* falling tap node, sized as XM5
XM6 tap stage1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PSEUDO-NMOS INVERTER
* two fingers of the vbp master's, 0.17 mA static while out is low, which sets most of the core's power
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* low level near 50 mV against XM7, fast fall into about 7 fF of wire
XM8 out tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends delay_cell
