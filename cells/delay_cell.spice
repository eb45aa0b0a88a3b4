.subckt delay_cell in out tap vbn vbp vdd vss

* STARVED INVERTER
* 2.9 times the master, 5.4 mV sigma Vt (1.6 %)
XM1 rail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
* passes the starving current with little drop
XM2 stage1 in rail_p vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* passes the starving current with little drop
XM3 stage1 in rail_n vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
* 2.9 times the master, 9.5 mV sigma Vt (2.9 %)
XM4 rail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* PLAIN INVERTER
* drives the tap node, unstarved
XM5 tap stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the pseudo-nMOS gate
XM6 tap stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28

* PSEUDO-NMOS INVERTER
* 0.74 times the master, static current while low
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low level near 50 mV against the load
XM8 out tap vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

.ends delay_cell
