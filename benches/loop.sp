loop gain of the balun's flipped voltage followers, Middlebrook double injection at the shunt gates

* PARAMETERS
.param va=1 ia=0

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE
iref 0 nref 20u
xref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DUT
* Copy a opens the loop of the txn follower, copy b that of the txp follower. Each loop is
* broken between its level shift (gn, gp) and the shunt gate (hn, hp) by a 0 V source, which
* keeps the operating point. A voltage run and a current run then give the return ratio.
xfilter_a pg_a bin_a vr_a vdd vss band_filter
xbalun_a bin_a vr_a nref txp_a txn_a gn_a hn_a gp_a gp_a vdd vss balun
vtn hn_a gn_a dc 0 ac {va}
itn 0 hn_a dc 0 ac {ia}
cpg_a pg_a vss 40f
rloadp_a txp_a 0 50
rloadn_a txn_a 0 50
cpadp_a txp_a 0 300f
cpadn_a txn_a 0 300f

xfilter_b pg_b bin_b vr_b vdd vss band_filter
xbalun_b bin_b vr_b nref txp_b txn_b gn_b gn_b gp_b hp_b vdd vss balun
vtp hp_b gp_b dc 0 ac {va}
itp 0 hp_b dc 0 ac {ia}
cpg_b pg_b vss 40f
rloadp_b txp_b 0 50
rloadn_b txn_b 0 50
cpadp_b txp_b 0 300f
cpadn_b txn_b 0 300f

* MEASURE
* T_v = -v(driver side)/v(gate side) with the voltage injected, T_i = i(driver side)/i(gate side)
* with the current injected, and T = (T_v T_i - 1)/(T_v + T_i + 2). The margin is read where |T|
* falls through 1. A loop whose |T| stays below 1 has no crossover and prints 180.
.control
save v(gn_a) v(hn_a) v(gp_b) v(hp_b) i(vtn) i(vtp)
ac dec 100 1meg 200g
alterparam va=0
alterparam ia=1
reset
ac dec 100 1meg 200g

foreach k 1 2
  if $k = 1
    set side = n
    let tv = -ac1.v(gn_a)/ac1.v(hn_a)
    let idrive = ac2.i(vtn)
  else
    set side = p
    let tv = -ac1.v(gp_b)/ac1.v(hp_b)
    let idrive = ac2.i(vtp)
  end
  let ti = idrive/(1 - idrive)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tdeg = 180/pi*cph(t)
  let dc_gain = tmag[0]
  if dc_gain > 1
    meas ac fcross when tmag=1 fall=1
    meas ac phase_cross find tdeg when tmag=1 fall=1
    let margin = 180 + phase_cross
    let cross_ghz = fcross/1e9
  else
    let margin = 180
    let cross_ghz = 0
  end
  let dc_db = 20*log10(dc_gain)
  echo "loop_{$side}_dc_gain_db = $&dc_db"
  echo "loop_{$side}_crossover_ghz = $&cross_ghz"
  echo "phase_margin_deg = $&margin"
end
.endc

.end
