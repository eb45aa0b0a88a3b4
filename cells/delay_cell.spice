.subckt delay_cell in out tap vbn vbp vdd vss

* STARVED INVERTER
* 2.9 times the master, wide for headroom on vbp at 1.62 V, about 4.4 mV sigma Vt
XM1 rail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.7 l=0.15 nf=2 ad=1.697 as=3.393 pd=12.28 ps=24.56
* passes the starving current with little drop
XM2 stage1 in rail_p vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* passes the starving current with little drop
XM3 stage1 in rail_n vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
* 2.9 times the master, about 7.8 mV sigma Vt
XM4 rail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.088 as=1.088 pd=8.08 ps=8.08

* PLAIN INVERTER
* drives the tap node, unstarved
XM5 tap stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the pseudo-nMOS gate
XM6 tap stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28

* PSEUDO-NMOS INVERTER
* 0.74 times the master, static current while low
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* low level near 50 mV against the load
XM8 out tap vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

.ends delay_cell
