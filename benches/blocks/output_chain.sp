output chain, lobe train through band_filter and balun into the off-chip loads

* OPTIONS
.option method=gear

* PARAMETERS
* Lobe currents and edges are those of the pulse generator at tt. Edges are 10-90 % times, and
* the first lobe rises and the last one falls at the N = 1 edges.
.param ihigh=2.28m ilow=1.195m
.param nlobes=1 highdata=1
.param amp={highdata > 0.5 ? ihigh : ilow}
.param dlobe=110p t0=0.4n
.param tlead=33p ttrail=48p tinner=50p
.param rlead={tlead/0.8} rtrail={ttrail/0.8} rinner={tinner/0.8}
.param f1={nlobes == 1 ? rtrail : rinner} f2={nlobes == 2 ? rtrail : rinner}
.param f3={nlobes == 3 ? rtrail : rinner} f4={nlobes == 4 ? rtrail : rinner}
.param f5={nlobes == 5 ? rtrail : rinner} f6={nlobes == 6 ? rtrail : rinner}
.param f7={nlobes == 7 ? rtrail : rinner} f8={nlobes == 8 ? rtrail : rinner}

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* REFERENCE
iref 0 nref 20u
xref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STIMULUS
* Lobe k starts at t0 + (k-1) dlobe, odd lobes pull current out of pg.
il1 pg vss pwl(0 0 {t0} 0 {t0+rlead} {amp*(nlobes>=1)} {t0+dlobe} {amp*(nlobes>=1)} {t0+dlobe+f1} 0)
il2 pg vss pwl(0 0 {t0+dlobe} 0 {t0+dlobe+rinner} {-amp*(nlobes>=2)} {t0+2*dlobe} {-amp*(nlobes>=2)} {t0+2*dlobe+f2} 0)
il3 pg vss pwl(0 0 {t0+2*dlobe} 0 {t0+2*dlobe+rinner} {amp*(nlobes>=3)} {t0+3*dlobe} {amp*(nlobes>=3)} {t0+3*dlobe+f3} 0)
il4 pg vss pwl(0 0 {t0+3*dlobe} 0 {t0+3*dlobe+rinner} {-amp*(nlobes>=4)} {t0+4*dlobe} {-amp*(nlobes>=4)} {t0+4*dlobe+f4} 0)
il5 pg vss pwl(0 0 {t0+4*dlobe} 0 {t0+4*dlobe+rinner} {amp*(nlobes>=5)} {t0+5*dlobe} {amp*(nlobes>=5)} {t0+5*dlobe+f5} 0)
il6 pg vss pwl(0 0 {t0+5*dlobe} 0 {t0+5*dlobe+rinner} {-amp*(nlobes>=6)} {t0+6*dlobe} {-amp*(nlobes>=6)} {t0+6*dlobe+f6} 0)
il7 pg vss pwl(0 0 {t0+6*dlobe} 0 {t0+6*dlobe+rinner} {amp*(nlobes>=7)} {t0+7*dlobe} {amp*(nlobes>=7)} {t0+7*dlobe+f7} 0)
il8 pg vss pwl(0 0 {t0+7*dlobe} 0 {t0+7*dlobe+rinner} {-amp*(nlobes>=8)} {t0+8*dlobe} {-amp*(nlobes>=8)} {t0+8*dlobe+f8} 0)
* cascode drains
cpg pg vss 40f

* DUT
xfilter pg bin vr vdd vss band_filter
xbalun bin vr nref txp txn gn gn gp gp vddb vss balun

* LOADS
rloadp txp 0 50
rloadn txn 0 50
cpadp txp 0 300f
cpadn txn 0 300f

* MEASURE
.control
save v(pg) v(bin) v(vr) v(txp) v(txn) i(vdd) i(vddb) v(vdd) v(xbalun.csmid) v(xbalun.sa) v(xbalun.sb)
foreach n 1 8
  foreach h 1 0
    alterparam nlobes=$n
    alterparam highdata=$h
    reset
    tran 1p 3n 0 2p
    if $h = 1
      set case = n{$n}_high
    else
      set case = n{$n}_low
    end
    let vdif=v(txp)-v(txn)
    let vbin=v(bin)-v(vr)
    meas tran pgrest find v(pg) at=0.3n
    meas tran pglow min v(pg) from=0.35n to=2.5n
    meas tran binmax max vbin from=0.3n to=2.5n
    meas tran binmin min vbin from=0.3n to=2.5n
    meas tran outmax max vdif from=0.3n to=2.9n
    meas tran outmin min vdif from=0.3n to=2.9n
    let pglobe=1000*(pgrest-pglow)
    let binpp=1000*(binmax-binmin)
    let outpp=1000*(outmax-outmin)
    echo "pg_lobe_{$case}_mv = $&pglobe"
    echo "bin_pp_{$case}_mv = $&binpp"
    echo "amp_{$case}_mv = $&outpp"
    if $h = 1
      set amphigh = $&outpp
    else
      let ratio=$amphigh/outpp
      echo "ratio_n{$n} = $&ratio"
    end
    wrdata vdif_{$case}.txt vdif
    if $n = 1
      if $h = 1
        * Gate-oxide C_s: the shared node csmid, the pair source that follows bin, and the
        * half-cycle asymmetry of the monocycle (positive when the positive half is larger)
        meas tran csmax max v(xbalun.csmid) from=0.3n to=2.5n
        meas tran csmin min v(xbalun.csmid) from=0.3n to=2.5n
        meas tran samax max v(xbalun.sa) from=0.3n to=2.5n
        meas tran samin min v(xbalun.sa) from=0.3n to=2.5n
        meas tran sarest find v(xbalun.sa) at=0.3n
        let csmid_swing_mv = 1000*(csmax-csmin)
        let source_swing_mv = 1000*(samax-samin)
        let source_low_v = samin
        let asymmetry_pct = 100*(outmax+outmin)/(outmax-outmin)
        echo "csmid_swing_n1_high_mv = $&csmid_swing_mv"
        echo "source_swing_n1_high_mv = $&source_swing_mv"
        echo "source_rest_v = $&sarest"
        echo "source_low_n1_high_v = $&source_low_v"
        echo "half_cycle_asymmetry_n1_high_pct = $&asymmetry_pct"
        let pb=-v(vdd)*i(vddb)*1000
        let pf=-v(vdd)*i(vdd)*1000
        meas tran pbal avg pb from=0.1n to=0.35n
        meas tran pfil avg pf from=0.1n to=0.35n
        echo "power_balun_mw = $&pbal"
        echo "power_filter_mw = $&pfil"
      end
    end
  end
end
.endc

.end
