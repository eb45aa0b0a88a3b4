.subckt hutch_pulse clk data en8 en7 en6 en5 en4 en3 en2 en1 code4 code3 code2 code1 code0
+ test iref div_out txp txn vdd vss

* CORE
* dl_core comes first so that it draws the same mismatch as in the search deck
xcore ck_line test code4 code3 code2 code1 code0 iref b0 b1 b2 b3 b4 b5 b6 b7 b8 ring_out nref
+ vdd vss dl_core
xdiv ring_out div_out vdd vss prescaler

* CLOCK AND SELECT
xclk clk ck_line ck_demux vdd vss clk_buf
xdemux ck_demux data selh sell vdd vss demux

* PULSE GENERATOR UNITS
xu1 b0 b1 en1 selh sell pgn pgp vdd vss pgu_sink
xu2 b1 b2 en2 selh sell pgn pgp vdd vss pgu_source
xu3 b2 b3 en3 selh sell pgn pgp vdd vss pgu_sink
xu4 b3 b4 en4 selh sell pgn pgp vdd vss pgu_source
xu5 b4 b5 en5 selh sell pgn pgp vdd vss pgu_sink
xu6 b5 b6 en6 selh sell pgn pgp vdd vss pgu_source
xu7 b6 b7 en7 selh sell pgn pgp vdd vss pgu_sink
xu8 b7 b8 en8 selh sell pgn pgp vdd vss pgu_source
xcas pgn pgp pg nref vdd vss pg_cascode

* SHAPING AND OUTPUT
xfilter pg bin vr vdd vss band_filter
* Each follower loop of the balun closes at its shunt gate, between ports gn and hn (gp and hp
* on the other side), so that the loop bench can open it.
xbalun bin vr nref txp txn gn gn gp gp vdd vss balun

* WIRE LOADS
* estimates at about 0.15 fF per um of route, from a floorplan with the units
* along the delay line and the filter and balun at its far end
cw_clk clk vss 10f
cw_data data vss 10f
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
cw_bin bin vss 3f
cw_vr vr vss 5f
cw_nref nref vss 30f
cw_ring ring_out vss 4f
.ends hutch_pulse
