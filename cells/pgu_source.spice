.subckt pgu_source ta tb en selh sell pgn pgp vdd vss

* TAP INVERTERS
XMA1N ta_b ta vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ light tap load
XMA1P ta_b ta vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fast rise keeps the window wide at ss
XMB1N tb_b tb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tb input and pull-up of both windows
XMB1P tb_b tb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tb input and pull-up of both windows

* WINDOW H
XMWHN1 window_h_b tb_b wh_1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top of three in series
XMWHN2 wh_1 ta_b wh_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ last to arrive, opens the window
XMWHN3 wh_2 selh vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ select, discharges the stack before ta_b
XMWHP1 window_h_b tb_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ closes the window, weak so the lobe stays near D
XMWHP2 window_h_b ta_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches outside the lobe only
XMWHP3 window_h_b selh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches outside the lobe only
XMIHN window_h window_h_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast rise keeps the window at ss
XMIHP window_h window_h_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ fast rise keeps the window at ss

* DRIVER H
XMDHN1 gate_h_b window_h dh_1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switch on edge
XMDHN2 dh_1 en vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ static enable, wide
XMDHP1 gate_h_b window_h vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ switch off edge
XMDHP2 gate_h_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds a disabled switch off

* SWITCH H
XMOH pgp gate_h_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 2.3 mA lobe at 0.2 V drop

* WINDOW L
XMWLN1 window_l_b tb_b wl_1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ top of three in series
XMWLN2 wl_1 ta_b wl_2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ last to arrive, opens the window
XMWLN3 wl_2 sell vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ select, discharges the stack before ta_b
XMWLP1 window_l_b tb_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ closes the window, weak so the lobe stays near D
XMWLP2 window_l_b ta_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches outside the lobe only
XMWLP3 window_l_b sell vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches outside the lobe only
XMILN window_l window_l_b vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ fast rise keeps the window at ss
XMILP window_l window_l_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fast rise keeps the window at ss

* DRIVER L
XMDLN1 gate_l_b window_l dl_1 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ switch on edge
XMDLN2 dl_1 en vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ static enable, wide
XMDLP1 gate_l_b window_l vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ switch off edge
XMDLP2 gate_l_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds a disabled switch off

* SWITCH L
XMOL pgp gate_l_b vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 nf=2 ad=1.957 as=3.915 pd=14.08 ps=28.16 $ ratio 1.9 after cascode compression

.ends pgu_source
