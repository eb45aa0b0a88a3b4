pulse generator burst, clock buffer to pg

* PARAMETERS
.param N = 1
.param period = 10n
.param tclk = 0.4n
.param tedge_clk = 75p
.param tedge_tap = 30p
.param tb0 = 190p
.param dtap = 110p
.param tpair = 43p
.param tdata = 8n
.param vb = {0.57*vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
vbias vbias 0 {vb}

* REFERENCE
iref vbench nref 20u
XMREF nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STIMULUS
vclk clk_source 0 pwl(0 0 {tclk-tedge_clk/2} 0 {tclk+tedge_clk/2} {vdd}
+ {tclk+period/2-tedge_clk/2} {vdd} {tclk+period/2+tedge_clk/2} 0
+ {tclk+period-tedge_clk/2} 0 {tclk+period+tedge_clk/2} {vdd}
+ {tclk+1.5*period-tedge_clk/2} {vdd} {tclk+1.5*period+tedge_clk/2} 0)
rclk clk_source clk 50
vdata data_source 0 pwl(0 {vdd} {tdata-50p} {vdd} {tdata+50p} 0)
rdata data_source data 50

ven1 en1 0 {N>=1 ? vdd : 0}
ven2 en2 0 {N>=2 ? vdd : 0}
ven3 en3 0 {N>=3 ? vdd : 0}
ven4 en4 0 {N>=4 ? vdd : 0}
ven5 en5 0 {N>=5 ? vdd : 0}
ven6 en6 0 {N>=6 ? vdd : 0}
ven7 en7 0 {N>=7 ? vdd : 0}
ven8 en8 0 {N>=8 ? vdd : 0}

* TAPS
* Tap k switches tb0 + k*dtap after each clock edge, even taps rise on the rising edge. Each PWL
* leads its tap by tpair, the delay of the driver pair at tt.
.subckt tap_driver in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
.ends tap_driver

.param t1 = {tclk+tb0-tpair}
.param t2 = {tclk+period/2+tb0-tpair}
.param t3 = {tclk+period+tb0-tpair}
.param t4 = {tclk+1.5*period+tb0-tpair}
.param h = {tedge_tap/2}
vt0 s0 0 pwl(0 0 {t1-h} 0 {t1+h} {vdd} {t2-h} {vdd} {t2+h} 0 {t3-h} 0 {t3+h} {vdd} {t4-h} {vdd} {t4+h} 0)
vt1 s1 0 pwl(0 {vdd} {t1+dtap-h} {vdd} {t1+dtap+h} 0 {t2+dtap-h} 0 {t2+dtap+h} {vdd} {t3+dtap-h} {vdd} {t3+dtap+h} 0 {t4+dtap-h} 0 {t4+dtap+h} {vdd})
vt2 s2 0 pwl(0 0 {t1+2*dtap-h} 0 {t1+2*dtap+h} {vdd} {t2+2*dtap-h} {vdd} {t2+2*dtap+h} 0 {t3+2*dtap-h} 0 {t3+2*dtap+h} {vdd} {t4+2*dtap-h} {vdd} {t4+2*dtap+h} 0)
vt3 s3 0 pwl(0 {vdd} {t1+3*dtap-h} {vdd} {t1+3*dtap+h} 0 {t2+3*dtap-h} 0 {t2+3*dtap+h} {vdd} {t3+3*dtap-h} {vdd} {t3+3*dtap+h} 0 {t4+3*dtap-h} 0 {t4+3*dtap+h} {vdd})
vt4 s4 0 pwl(0 0 {t1+4*dtap-h} 0 {t1+4*dtap+h} {vdd} {t2+4*dtap-h} {vdd} {t2+4*dtap+h} 0 {t3+4*dtap-h} 0 {t3+4*dtap+h} {vdd} {t4+4*dtap-h} {vdd} {t4+4*dtap+h} 0)
vt5 s5 0 pwl(0 {vdd} {t1+5*dtap-h} {vdd} {t1+5*dtap+h} 0 {t2+5*dtap-h} 0 {t2+5*dtap+h} {vdd} {t3+5*dtap-h} {vdd} {t3+5*dtap+h} 0 {t4+5*dtap-h} 0 {t4+5*dtap+h} {vdd})
vt6 s6 0 pwl(0 0 {t1+6*dtap-h} 0 {t1+6*dtap+h} {vdd} {t2+6*dtap-h} {vdd} {t2+6*dtap+h} 0 {t3+6*dtap-h} 0 {t3+6*dtap+h} {vdd} {t4+6*dtap-h} {vdd} {t4+6*dtap+h} 0)
vt7 s7 0 pwl(0 {vdd} {t1+7*dtap-h} {vdd} {t1+7*dtap+h} 0 {t2+7*dtap-h} 0 {t2+7*dtap+h} {vdd} {t3+7*dtap-h} {vdd} {t3+7*dtap+h} 0 {t4+7*dtap-h} 0 {t4+7*dtap+h} {vdd})
vt8 s8 0 pwl(0 0 {t1+8*dtap-h} 0 {t1+8*dtap+h} {vdd} {t2+8*dtap-h} {vdd} {t2+8*dtap+h} 0 {t3+8*dtap-h} 0 {t3+8*dtap+h} {vdd} {t4+8*dtap-h} {vdd} {t4+8*dtap+h} 0)
XT0 s0 b0 vbench vss tap_driver
XT1 s1 b1 vbench vss tap_driver
XT2 s2 b2 vbench vss tap_driver
XT3 s3 b3 vbench vss tap_driver
XT4 s4 b4 vbench vss tap_driver
XT5 s5 b5 vbench vss tap_driver
XT6 s6 b6 vbench vss tap_driver
XT7 s7 b7 vbench vss tap_driver
XT8 s8 b8 vbench vss tap_driver

* DUT
XCLK clk ck_line ck_demux vdd vss clk_buf
XDMX ck_demux data selh sell vdd vss demux
XU1 b0 b1 en1 selh sell pgn pgp vdd vss pgu_sink
XU2 b1 b2 en2 selh sell pgn pgp vdd vss pgu_source
XU3 b2 b3 en3 selh sell pgn pgp vdd vss pgu_sink
XU4 b3 b4 en4 selh sell pgn pgp vdd vss pgu_source
XU5 b4 b5 en5 selh sell pgn pgp vdd vss pgu_sink
XU6 b5 b6 en6 selh sell pgn pgp vdd vss pgu_source
XU7 b6 b7 en7 selh sell pgn pgp vdd vss pgu_sink
XU8 b7 b8 en8 selh sell pgn pgp vdd vss pgu_source
XCAS pgn pgp pg_dut nref vdd vss pg_cascode

* LOADS
cline ck_line vss 20f
vprobe pg_dut pg 0
XRPG pg vbias vss sky130_fd_pr__res_high_po w=5.73 l=1
cpg pg vss 20f

* WIRES
* route estimates of the top level
cw_ck_line ck_line vss 8f
cw_ck_demux ck_demux vss 4f
cw_selh selh vss 30f
cw_sell sell vss 30f
cw_b0 b0 vss 5f
cw_b1 b1 vss 5f
cw_b2 b2 vss 5f
cw_b3 b3 vss 5f
cw_b4 b4 vss 5f
cw_b5 b5 vss 5f
cw_b6 b6 vss 5f
cw_b7 b7 vss 5f
cw_b8 b8 vss 5f
cw_pgn pgn vss 40f
cw_pgp pgp vss 40f
cw_pg pg vss 5f
cw_nref nref vss 30f

* MEASURE
* Times below repeat the PARAMETERS section. A lobe trails its taps by 100 to 200 ps of decoding,
* and a source lobe peaks at its end, so lobe k is searched from 130 ps to 320 ps after tap k-1, clear
* of lobe k-2 at ss and of lobe k+2 at ff. Sink lobes (odd k) are a minimum of i(vprobe), source
* lobes a maximum.
.control
save v(pg) i(vprobe) i(vdd) v(clk) v(selh) v(sell) v(ck_line) v(ck_demux) v(b0) v(xu1.ta_d)
let period = 10e-9
let tclk = 0.4e-9
let tb0 = 190e-12
let dtap = 110e-12
let vsup = 0
let halfway = 0

foreach n 0 1 8
  alterparam N = $n
  reset
  tran 2p 21n 0 5p

  let vsup = v(vdd)[0]
  let halfway = vsup/2
  let settled = 0.9*vsup
  let vrest = v(pg)[0]
  meas tran p_avg avg i(vdd) from=0.3n to=20.3n
  let power_mw = -p_avg*vsup*1e3
  echo "power_n{$n}_mw = $&power_mw"

  if $n = 0
    let t0 = tclk
    let t1 = tclk + period + 2n
    meas tran i_off_max max i(vprobe) from=$&t0 to=$&t1
    meas tran i_off_min min i(vprobe) from=$&t0 to=$&t1
    let idle_ua = 1e6*(abs(i_off_max) + abs(i_off_min) + abs(abs(i_off_max) - abs(i_off_min)))/2
    echo "disabled_peak_ua = $&idle_ua"
  end

  if $n = 1
    let t0 = tclk + tb0
    let t1 = t0 + dtap + 0.4n
    meas tran i_high min i(vprobe) from=$&t0 to=$&t1
    meas tran v_high min v(pg) from=$&t0 to=$&t1
    meas tran t_high min_at v(pg) from=$&t0 to=$&t1
    let a_high = vrest - v_high
    let l10 = vrest - 0.1*a_high
    let l90 = vrest - 0.9*a_high
    meas tran t_lead10 when v(pg)=$&l10 fall=1 from=$&t0
    meas tran t_lead90 when v(pg)=$&l90 fall=1 from=$&t0
    meas tran t_trail90 when v(pg)=$&l90 rise=1 from=$&t_high
    meas tran t_trail10 when v(pg)=$&l10 rise=1 from=$&t_high
    let l50 = vrest - 0.5*a_high
    meas tran t_lead50 when v(pg)=$&l50 fall=1 from=$&t0
    meas tran t_trail50 when v(pg)=$&l50 rise=1 from=$&t_high
    let t2 = t0 + period
    let t3 = t1 + period
    meas tran i_low min i(vprobe) from=$&t2 to=$&t3
    meas tran v_low min v(pg) from=$&t2 to=$&t3
    let lobe_high_ma = -1e3*i_high
    let lobe_low_ma = -1e3*i_low
    let lobe_ratio = i_high/i_low
    let pg_high_mv = 1e3*a_high
    let pg_low_mv = 1e3*(vrest - v_low)
    let edge_lead_ps = 1e12*(t_lead90 - t_lead10)
    let edge_trail_ps = 1e12*(t_trail10 - t_trail90)
    let width_ps = 1e12*(t_trail50 - t_lead50)
    echo "lobe_high_n1_ma = $&lobe_high_ma"
    echo "lobe_low_n1_ma = $&lobe_low_ma"
    echo "lobe_ratio_n1 = $&lobe_ratio"
    echo "pg_high_n1_mv = $&pg_high_mv"
    echo "pg_low_n1_mv = $&pg_low_mv"
    echo "edge_lead_n1_ps = $&edge_lead_ps"
    echo "edge_trail_n1_ps = $&edge_trail_ps"
    echo "lobe_width_n1_ps = $&width_ps"

    let t4 = tclk + period/2
    let t5 = t4 + 2n
    meas tran i_fall_max max i(vprobe) from=$&t4 to=$&t5
    meas tran i_fall_min min i(vprobe) from=$&t4 to=$&t5
    let residue = (abs(i_fall_max) + abs(i_fall_min) + abs(abs(i_fall_max) - abs(i_fall_min)))/2
    let falling_residue_pct = 100*residue/abs(i_high)
    echo "falling_residue_pct = $&falling_residue_pct"

    meas tran t_clk when v(clk)=$&halfway rise=1
    meas tran t_dmx when v(ck_demux)=$&halfway rise=1
    meas tran t_line when v(ck_line)=$&halfway rise=1
    meas tran t_selh when v(selh)=$&halfway rise=1
    meas tran t_selh_set when v(selh)=$&settled rise=1
    meas tran t_tad when v(xu1.ta_d)=$&halfway rise=1
    meas tran t_b0 when v(b0)=$&halfway rise=1
    let t2 = tclk + period - 0.2n
    meas tran t_clk2 when v(clk)=$&halfway rise=1 from=$&t2
    meas tran t_sell when v(sell)=$&halfway rise=1 from=$&t2
    meas tran t_sell_set when v(sell)=$&settled rise=1 from=$&t2
    meas tran t_tad2 when v(xu1.ta_d)=$&halfway rise=1 from=$&t2
    let clk_to_ck_demux_ps = 1e12*(t_dmx - t_clk)
    let clk_to_ck_line_ps = 1e12*(t_line - t_clk)
    let clk_to_selh_ps = 1e12*(t_selh - t_clk)
    let clk_to_sell_ps = 1e12*(t_sell - t_clk2)
    let clk_to_b0_ps = 1e12*(t_b0 - t_clk)
    let enable_margin_high_ps = 1e12*(t_tad - t_selh_set)
    let enable_margin_low_ps = 1e12*(t_tad2 - t_sell_set)
    echo "clk_to_ck_demux_ps = $&clk_to_ck_demux_ps"
    echo "clk_to_ck_line_ps = $&clk_to_ck_line_ps"
    echo "clk_to_selh_ps = $&clk_to_selh_ps"
    echo "clk_to_sell_ps = $&clk_to_sell_ps"
    echo "clk_to_b0_ps = $&clk_to_b0_ps"
    echo "enable_margin_high_ps = $&enable_margin_high_ps"
    echo "enable_margin_low_ps = $&enable_margin_low_ps"
  end

  if $n = 8
    foreach cycle 0 1
      let tc = tclk + tb0 + $cycle*period
      let sink = 0
      let source = 0
      foreach k 1 2 3 4 5 6 7 8
        let ta = tc + ($k - 1)*dtap + 130e-12
        let tz = ta + 190e-12
        meas tran i_min min i(vprobe) from=$&ta to=$&tz
        meas tran i_max max i(vprobe) from=$&ta to=$&tz
        if $k = 1 | $k = 3 | $k = 5 | $k = 7
          let sink = sink - i_min
        else
          let source = source + i_max
        end
      end
      let sink_ma = 1e3*sink/4
      let source_ma = 1e3*source/4
      let balance_pct = 100*(source - sink)/sink
      if $cycle = 0
        echo "lobe_sink_high_n8_ma = $&sink_ma"
        echo "lobe_source_high_n8_ma = $&source_ma"
        echo "balance_high_n8_pct = $&balance_pct"
        let sink_high = sink
      else
        echo "lobe_sink_low_n8_ma = $&sink_ma"
        echo "lobe_source_low_n8_ma = $&source_ma"
        echo "balance_low_n8_pct = $&balance_pct"
        let ratio = sink_high/sink
        echo "lobe_ratio_n8 = $&ratio"
      end
    end

    let t0 = tclk + tb0
    let t1 = t0 + 9*dtap + 0.3n
    meas tran v_min min v(pg) from=$&t0 to=$&t1
    meas tran v_max max v(pg) from=$&t0 to=$&t1
    let pg_swing_mv = 1e3*(v_max - v_min)
    echo "pg_swing_n8_mv = $&pg_swing_mv"

    let t2 = t0 + 7*dtap + 150e-12
    let t3 = t2 + 350e-12
    meas tran v_last max v(pg) from=$&t2 to=$&t3
    meas tran t_last max_at v(pg) from=$&t2 to=$&t3
    let a_last = v_last - vrest
    let l10 = vrest + 0.1*a_last
    let l90 = vrest + 0.9*a_last
    meas tran t_last90 when v(pg)=$&l90 fall=1 from=$&t_last
    meas tran t_last10 when v(pg)=$&l10 fall=1 from=$&t_last
    let edge_trail_n8_ps = 1e12*(t_last10 - t_last90)
    echo "edge_trail_n8_ps = $&edge_trail_n8_ps"

    let t4 = t0 + 2*dtap + 130e-12
    let t5 = t4 + 190e-12
    let t6 = t0 + 3*dtap + 130e-12
    let t7 = t6 + 190e-12
    let t8 = t0 + 4*dtap + 130e-12
    let t9 = t8 + 190e-12
    meas tran v3 min v(pg) from=$&t4 to=$&t5
    meas tran t3min min_at v(pg) from=$&t4 to=$&t5
    meas tran v4 max v(pg) from=$&t6 to=$&t7
    meas tran t4max max_at v(pg) from=$&t6 to=$&t7
    meas tran v5 min v(pg) from=$&t8 to=$&t9
    let l10 = v3 + 0.1*(v4 - v3)
    let l90 = v3 + 0.9*(v4 - v3)
    meas tran t_up10 when v(pg)=$&l10 rise=1 from=$&t3min
    meas tran t_up90 when v(pg)=$&l90 rise=1 from=$&t3min
    let l10 = v4 - 0.1*(v4 - v5)
    let l90 = v4 - 0.9*(v4 - v5)
    meas tran t_dn10 when v(pg)=$&l10 fall=1 from=$&t4max
    meas tran t_dn90 when v(pg)=$&l90 fall=1 from=$&t4max
    let edge_sink_to_source_ps = 1e12*(t_up90 - t_up10)
    let edge_source_to_sink_ps = 1e12*(t_dn90 - t_dn10)
    echo "edge_sink_to_source_n8_ps = $&edge_sink_to_source_ps"
    echo "edge_source_to_sink_n8_ps = $&edge_source_to_sink_ps"
  end
end
.endc
.end
