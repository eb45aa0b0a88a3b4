.subckt balun bin vr nref txp txn gn hn gp hp vdd vss

* BIAS
* 40 uA from nref, 2x the reference diode
XM1 pbias nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide pMOS mirror, keeps XM1 out of triode at 1.62 V and -40 C
XM2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XM3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
* local diode at 21 uA/um, small sinks keep the pair sources light
XM4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.87 l=0.15 nf=1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
* 1 pF keeps the source swing of the sinks off the shared gate line
XCN nbias vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* 40 uA from nref into the pMOS diode of the output current sources
XM12 pref nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM13 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PAIR
* Each side has its own sink and the sources meet only through C_s, so the pair passes
* the derivative of bin. The time constant is R_L times the source capacitance.
* 24x the local diode, 0.96 mA a side at tt
XM5A sa nbias vss vss sky130_fd_pr__nfet_01v8 w=44.2 l=0.15 nf=2 ad=6.409 as=12.82 pd=44.78 ps=89.56
XM5B sb nbias vss vss sky130_fd_pr__nfet_01v8 w=44.2 l=0.15 nf=2 ad=6.409 as=12.82 pd=44.78 ps=89.56
* lvt for source headroom under a 300 mV gate swing at 1.62 V
XM6 dn bin sa vss sky130_fd_pr__nfet_01v8_lvt w=22.2 l=0.15 nf=4 ad=3.219 as=4.829 pd=23.36 ps=35.04
XM7 dp vr sb vss sky130_fd_pr__nfet_01v8_lvt w=22.2 l=0.15 nf=4 ad=3.219 as=4.829 pd=23.36 ps=35.04
* C_s is gate oxide, two pMOS in series whose shared well and diffusion sit at vdd through XRS.
* Both gates rest near 0.25 V, so both channels stay inverted at every corner, and C_s follows
* neither the MIM corner nor temperature. 40 um holds the N = 8 burst at ss, 85 C and 1.62 V
* above 80 mV, and 4.0 GHz then needs D = 82 ps at tt.
XCSA csmid sa csmid csmid sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XCSB csmid sb csmid csmid sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 29 kohm, holds csmid at vdd far below the band
XRS vdd csmid vss sky130_fd_pr__res_high_po w=1 l=80
* 420 ohm, the largest load that holds f_c near 3.45 GHz at 110 ps
XRL1 vdd dn sky130_fd_pr__res_generic_po w=1.5 l=13
XRL2 vdd dp sky130_fd_pr__res_generic_po w=1.5 l=13

* OUTPUT STAGES
* Flipped voltage followers. XFN1 fixes the current of the follower XFN2, so the shunt XFN3
* takes the load current under local feedback. XFN4 and XFN5 lift xn above the gate of XFN3,
* so that XFN2 stays saturated as the pair drains move with vdd from 1.62 V to 1.98 V.
* The follower bodies are tied to their sources, so XFN2 and XFP2 need a deep n-well.
* The shunt gates hn and hp are ports, joined to gn and gp outside the cell, so that the loop
* bench can open each loop there.
* 58x the pMOS diode, 1.6 mA at tt because the sources sit at a lower Vsd than the diode
XFN1 xn pref vdd vdd sky130_fd_pr__pfet_01v8 w=116.3 l=0.15 nf=12 ad=16.86 as=19.67 pd=119.8 ps=139.7
XFP1 xp pref vdd vdd sky130_fd_pr__pfet_01v8 w=116.3 l=0.15 nf=12 ad=16.86 as=19.67 pd=119.8 ps=139.7
* lvt follower at constant current. Its gain is gm/(gm + gds), so l = 0.25 keeps 5 % more of the
* pair swing at ff and 85 C than l = 0.15.
XFN2 xn dn sn sn sky130_fd_pr__nfet_01v8_lvt w=42.2 l=0.25 nf=2 ad=6.119 as=12.238 pd=42.78 ps=85.56
XFP2 xp dp sp sp sky130_fd_pr__nfet_01v8_lvt w=42.2 l=0.25 nf=2 ad=6.119 as=12.238 pd=42.78 ps=85.56
* shunt device, carries the follower current and the load current
XFN3 sn hn vss vss sky130_fd_pr__nfet_01v8 w=65.1 l=0.15 nf=14 ad=9.439 as=10.79 pd=69.16 ps=79.04
XFP3 sp hp vss vss sky130_fd_pr__nfet_01v8 w=65.1 l=0.15 nf=14 ad=9.439 as=10.79 pd=69.16 ps=79.04
* 7.3 kohm at 55 uA, a 0.4 V shift
XFN4 xn gn vss sky130_fd_pr__res_high_po w=1 l=21.3
XFP4 xp gp vss sky130_fd_pr__res_high_po w=1 l=21.3
* 1 pF bypass, the loop sees the shift as a short
XFN5 xn gn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XFP5 xp gp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* 55 uA shift current
XFN6 gn nbias vss vss sky130_fd_pr__nfet_01v8 w=2.34 l=0.15 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
XFP6 gp nbias vss vss sky130_fd_pr__nfet_01v8 w=2.34 l=0.15 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26

* OUTPUT
* 100 ohm series
XRO1 sn on sky130_fd_pr__res_generic_po w=4 l=8.2
XRO2 sp op sky130_fd_pr__res_generic_po w=4 l=8.2
* 5.1 pF coupling, three 1.7 pF plates a side
XCO1 on txn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCO2 on txn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCO3 on txn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCO4 op txp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCO5 op txp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCO6 op txp sky130_fd_pr__cap_mim_m3_1 w=29 l=29

.ends balun
