output ac, small-signal response of band_filter and balun from pg and from the loads

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE
iref 0 nref 20u
xref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STIMULUS
.param lobeac=1 loadac=0
ilobe pg vss dc 0 ac {lobeac}
iload 0 txp dc 0 ac {loadac}
* cascode drains
cpg pg vss 40f

* DUT
xfilter pg bin vr vdd vss band_filter
xbalun bin vr nref txp txn gn gn gp gp vdd vss balun

* LOADS
rloadp txp 0 50
rloadn txn 0 50
cpadp txp 0 300f
cpadn txn 0 300f

* MEASURE
* The filter is a high-pass into the pair, and the pair differentiates through its source
* capacitance, so the pair and the whole chain are normalised to an ideal differentiator.
.control
save v(pg) v(bin) v(vr) v(txp) v(txn) v(xbalun.dn) v(xbalun.dp) v(xbalun.sn) v(xbalun.sp)
ac dec 50 100meg 100g
let fnorm=frequency/1e9
let vin=v(bin)-v(vr)
let vout=v(txp)-v(txn)
let vpair=v(xbalun.dp)-v(xbalun.dn)
let vfollow=v(xbalun.sp)-v(xbalun.sn)
let zpg=mag(v(pg))
let hfilter=mag(vin/v(pg))
let hpair=mag(vpair/vin)
let hfollow=mag(vfollow/vpair)
let hpad=mag(vout/vfollow)
let hchain=mag(vout/v(pg))
meas ac zpg1 find zpg at=1g
meas ac hfilter20 find hfilter at=20g
meas ac hpair1 find hpair at=1g
meas ac hfollow1 find hfollow at=1g
meas ac hfollowmax max hfollow from=1g to=100g
meas ac hpad1 find hpad at=1g
meas ac hchain1 find hchain at=1g
let npg=zpg/zpg1
let nfilter=hfilter/hfilter20
let npair=hpair/(hpair1*fnorm)
let nfollow=hfollow/hfollow1
let npad=hpad/hpad1
let nchain=hchain/(hchain1*fnorm)
meas ac fpg when npg=0.7071 fall=1
meas ac ffilter when nfilter=0.7071 rise=1
meas ac fpair when npair=0.7071 fall=1
meas ac ffollow when nfollow=0.7071 fall=1
meas ac fpad when npad=0.7071 fall=1
meas ac fchain when nchain=0.7071 fall=1
let pg_pole_ghz=fpg/1e9
let filter_corner_ghz=ffilter/1e9
let pair_tau_ps=1e12*hpair1/(2*pi*1e9)
let pair_pole_ghz=fpair/1e9
let follower_pole_ghz=ffollow/1e9
let follower_peak_db=20*log10(hfollowmax/hfollow1)
let pad_pole_ghz=fpad/1e9
let chain_bw_ghz=fchain/1e9
echo "pg_ohm = $&zpg1"
echo "pg_pole_ghz = $&pg_pole_ghz"
echo "filter_gain = $&hfilter20"
echo "filter_corner_ghz = $&filter_corner_ghz"
echo "pair_tau_ps = $&pair_tau_ps"
echo "pair_pole_ghz = $&pair_pole_ghz"
echo "follower_gain = $&hfollow1"
echo "follower_pole_ghz = $&follower_pole_ghz"
echo "follower_peak_db = $&follower_peak_db"
echo "pad_gain = $&hpad1"
echo "pad_pole_ghz = $&pad_pole_ghz"
echo "chain_bw_ghz = $&chain_bw_ghz"

* Drive impedance seen from txp: the 100 ohm resistor, the coupling capacitors and the
* follower output, with the bench loads taken off.
alterparam lobeac=0
alterparam loadac=1
reset
ac dec 50 100meg 100g
let yload=1/v(txp)
let zdrive=1/(yload-1/50-j(2*pi*frequency*300e-15))
let zmag=mag(zdrive)
meas ac zdrive1 find zmag at=1g
meas ac zdrive4 find zmag at=4g
meas ac zdrive10 find zmag at=10g
meas ac zdrivemax max zmag from=2g to=100g
echo "drive_1ghz_ohm = $&zdrive1"
echo "drive_4ghz_ohm = $&zdrive4"
echo "drive_10ghz_ohm = $&zdrive10"
echo "drive_max_ohm = $&zdrivemax"
.endc

.end
