pulse generator units, load on the delay line taps

* PARAMETERS
.param tedge = 30p
.param dtap = 110p
.param trise = 1n
.param tfall = 3n
.param vb = {vdd/2}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
vbias vbias 0 {vb}

* REFERENCE
iref vbench nref 20u
XMREF nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STIMULUS
* The four tap nets follow b0, b1 and b1, b2 of a burst, selected for the high group.
.param h = {tedge/2}
vb0 b0_source 0 pwl(0 0 {trise-h} 0 {trise+h} {vdd} {tfall-h} {vdd} {tfall+h} 0)
vb1 b1_source 0 pwl(0 {vdd} {trise+dtap-h} {vdd} {trise+dtap+h} 0 {tfall+dtap-h} 0 {tfall+dtap+h} {vdd})
vb2 b2_source 0 pwl(0 0 {trise+2*dtap-h} 0 {trise+2*dtap+h} {vdd} {tfall+2*dtap-h} {vdd} {tfall+2*dtap+h} 0)
rsink_ta b0_source sink_ta_in 50
rsink_tb b1_source sink_tb_in 50
rsource_ta b1_source source_ta_in 50
rsource_tb b2_source source_tb_in 50
vsink_ta sink_ta_in sink_ta 0
vsink_tb sink_tb_in sink_tb 0
vsource_ta source_ta_in source_ta 0
vsource_tb source_tb_in source_tb 0
ven en 0 {vdd}
vselh selh 0 {vdd}
vsell sell 0 0

* DUT
XU1 sink_ta sink_tb en selh sell pgn pgp vdd vss pgu_sink
XU2 source_ta source_tb en selh sell pgn pgp vdd vss pgu_source
XCAS pgn pgp pg nref vdd vss pg_cascode

* LOADS
XRPG pg vbias vss sky130_fd_pr__res_high_po w=5.73 l=1
cpg pg vss 20f

* MEASURE
* Input charge over each edge, divided by the supply, is the load that a tap buffer sees.
.control
tran 2p 5n 0 5p
let vsup = v(vdd)[0]
let names = 0
foreach tap sink_ta sink_tb source_ta source_tb
  meas tran q_up integ i(v{$tap}) from=0.8n to=2.6n
  meas tran q_dn integ i(v{$tap}) from=2.8n to=4.6n
  let c_ff = 1e15*(abs(q_up) + abs(q_dn))/(2*vsup)
  echo "tap_load_{$tap}_ff = $&c_ff"
end
.endc
.end
