pulse generator cascodes, lobe current against the pg level

* PARAMETERS
.param vb = {0.57*vdd}
.param swing = 0.35

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* REFERENCE
iref vbench nref 20u
XMREF nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STIMULUS
* Both units hold their high window open, so each switch conducts its full lobe current in DC. The
* sink side sees pg at vb - swing, vb and vb + swing, the source side the mirror image.
vhigh on 0 {vdd}
vlow off 0 0
vpg_sink pg_sink 0 {vb}
vpg_source pg_source 0 {vb}

* DUT
XSINK on on on on off pgn_a pgp_a vdd vss pgu_sink
XCAS_A pgn_a pgp_a pg_sink nref vdd vss pg_cascode
XSOURCE off off on on off pgn_b pgp_b vdd vss pgu_source
XCAS_B pgn_b pgp_b pg_source nref vdd vss pg_cascode

* MEASURE
.control
op
let vsup = v(vdd)
let vmid = 0.57*vsup
let lo = vmid - 0.35
let hi = vmid + 0.35
set vmid = $&vmid
set lo = $&lo
set hi = $&hi
alter @vpg_sink[dc] = $vmid
alter @vpg_source[dc] = $vmid
op
let sink_mid = -i(vpg_sink)
let source_mid = i(vpg_source)
set sink_mid = $&sink_mid
set source_mid = $&source_mid
alter @vpg_sink[dc] = $lo
alter @vpg_source[dc] = $hi
op
let sink_mid = $sink_mid
let source_mid = $source_mid
let sink_far = -i(vpg_sink)
let source_far = i(vpg_source)
let sink_ma = 1e3*sink_far
let source_ma = 1e3*source_far
let sink_drop_pct = 100*(sink_mid - sink_far)/sink_mid
let source_drop_pct = 100*(source_mid - source_far)/source_mid
echo "dc_sink_at_vb_minus_350mv_ma = $&sink_ma"
echo "dc_source_at_vb_plus_350mv_ma = $&source_ma"
echo "dc_sink_drop_pct = $&sink_drop_pct"
echo "dc_source_drop_pct = $&source_drop_pct"
.endc
.end
