.subckt demux ck data selh sell vdd vss

* DATA INVERTER
XMI1N data_b data vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static while ck is high
XMI1P data_b data vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static while ck is high

* GATES
XMGHN1 high_b ck gh_x vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ck on top for speed
XMGHN2 gh_x data vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ data settled early
XMGHP1 high_b ck vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives the select driver
XMGHP2 high_b data vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives the select driver
XMGLN1 low_b ck gl_x vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ck on top for speed
XMGLN2 gl_x data_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ data settled early
XMGLP1 low_b ck vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives the select driver
XMGLP2 low_b data_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives the select driver

* DRIVERS
XMDHN selh high_b vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ eight window gates and wire, about 120 fF
XMDHP selh high_b vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=4 ad=7.25 as=10.87 pd=51.16 ps=76.74 $ eight window gates and wire, about 120 fF
XMDLN sell low_b vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ eight window gates and wire, about 120 fF
XMDLP sell low_b vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=4 ad=7.25 as=10.87 pd=51.16 ps=76.74 $ eight window gates and wire, about 120 fF

.ends demux
