.subckt clk_buf clk ck_line ck_demux vdd vss

* INPUT
XMI1N clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ select path, 20 fF on the 50 ohm input
XMI1P clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ select path, 20 fF on the 50 ohm input

* DEMUX BRANCH
XMD1N ck_demux clock_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two NAND inputs, fast edge for the selects
XMD1P ck_demux clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 $ two NAND inputs, fast edge for the selects

* LINE BRANCH
XML1N line_1 clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, ck_line trails ck_demux
XML1P line_1 clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, ck_line trails ck_demux
XML2N line_2 line_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XML2P line_2 line_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XML3N ck_line line_2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 fF mux input
XML3P ck_line line_2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 20 fF mux input

.ends clk_buf
