start-up of the lobe reference in pg_cascode, supply ramped from 0

* PARAMETERS
.param tramp=100n

* SUPPLIES
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* REFERENCE
iref vdd nref 20u
xref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DUT
xcas pgn pgp pg nref vdd vss pg_cascode
xfilter pg bin vr vdd vss band_filter
cw_pgn pgn vss 40f
cw_pgp pgp vss 40f

* MEASURE
* The voltage across R_B is n V_T ln 8, about 73 mV at 27 C whatever the res corner. Settling is
* counted from the start of the 100 ns supply ramp and ends where that voltage last rises through
* 98 % of its final value. kick_ua is the drain current of the start-up device XMS1 averaged over
* the last 500 ns, when it should be off, and kick_pct is that current against the multiplier's.
.control
save v(vdd) v(xcas.rbeta) @m.xcas.xms1.msky130_fd_pr__nfet_01v8[id] @m.xcas.xmb2.msky130_fd_pr__nfet_01v8[id]
tran 1n 3u 0 2n
let vfinal = v(xcas.rbeta)[length(v(xcas.rbeta))-1]
let vlow = 0.98*vfinal
meas tran tsettle when v(xcas.rbeta)=$&vlow rise=last
let settle_ns = 1e9*tsettle
let ptat_mv = 1000*vfinal
let bias_ok = 0
if ptat_mv > 40
  if ptat_mv < 130
    let bias_ok = 1
  end
end
meas tran kick avg @m.xcas.xms1.msky130_fd_pr__nfet_01v8[id] from=2.5u to=3u
meas tran ibeta avg @m.xcas.xmb2.msky130_fd_pr__nfet_01v8[id] from=2.5u to=3u
let kick_ua = 1e6*kick
let kick_pct = 100*kick/ibeta
echo "settle_ns = $&settle_ns"
echo "kick_ua = $&kick_ua"
echo "kick_pct = $&kick_pct"
echo "ptat_mv = $&ptat_mv"
echo "bias_ok = $&bias_ok"
.endc

.end
