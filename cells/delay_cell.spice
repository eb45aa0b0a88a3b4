.subckt delay_cell in out tap vbn vbp vdd vss

* STARVED INVERTER
* 3.8 times the master, wide for headroom on vbp at 1.62 V, about 3.9 mV sigma Vt
XM1 rail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15.3 l=0.15 nf=3 ad=2.958 as=2.958 pd=21.56 ps=21.56
* passes the starving current with little drop
XM2 stage1 in rail_p vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
* passes the starving current with little drop
XM3 stage1 in rail_n vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* 3.8 times the master, about 4.8 mV sigma Vt
XM4 rail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=9.75 l=0.15 nf=3 ad=1.885 as=1.885 pd=14.16 ps=14.16

* PLAIN INVERTER
* drives the tap node, unstarved
XM5 tap stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
* drives the pseudo-nMOS gate
XM6 tap stage1 vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88

* PSEUDO-NMOS INVERTER
* 0.96 times the master, static current while low
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
* low level near 50 mV against the load
XM8 out tap vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

.ends delay_cell
