.subckt pg_cascode pgn pgp pg nref vdd vss

* REFERENCE
* Beta multiplier in weak inversion, I_B = n V_T ln 8 / R_B, about 5.7 uA at tt. Half of each
* lobe comes from here, so that half of the lobe voltage I R_pg is a res_high_po ratio times kT/q.
XMB1 nbeta nbeta vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1x, weak inversion
XMB2 pbeta nbeta rbeta vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 8x, ln 8 across R_B
XRB rbeta vss vss sky130_fd_pr__res_high_po w=1 l=38 $ 13.8 kohm
XMB3 pbeta pbeta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 nbeta pbeta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB5 nptat pbeta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ into a strong-inversion diode
XMB6 nptat nptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5.7 uA diode for the nMOS side
XCB pbeta vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, quiet mirror gate

* START-UP
* The multiplier also rests at zero current. Until nptat is near its final level, st stays high and
* XMS1 pulls pbeta down. Once I_B flows, XMS3 holds st low and XMS1 off.
XMS2 st vss stm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, under 1 uA pull-up
XMS4 stm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 st nptat vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, keeps st high until I_B is near its final value
XMS1 pbeta st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRRORS
XMM1 pmirror nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the pMOS diode
XMM2 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode
XMM3 casn pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=32.29 l=1 ad=9.364 as=9.364 pd=65.16 ps=65.16 $ 80 uA, fixed half of the sink lobe
XMM5 casn pbeta vdd vdd sky130_fd_pr__pfet_01v8 w=56.35 l=2 ad=16.34 as=16.34 pd=113.3 ps=113.3 $ 80 uA at tt, PTAT half of the sink lobe
XMM4 casp nref vss vss sky130_fd_pr__nfet_01v8 w=6.37 l=1 ad=1.847 as=1.847 pd=13.32 ps=13.32 $ 32 uA, fixed half of the source lobe
XMM6 casp nptat vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=1 ad=1.624 as=1.624 pd=12.38 ps=12.38 $ 32 uA at tt, PTAT half of the source lobe

* KEEP-ALIVE
XMK1 pgn nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA holds pgn between lobes
XMK2 pgp pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA matches the nMOS side

* NMOS REPLICA
* Each replica device has exactly the finger width of the device it copies (the cascode 1.1 um,
* the switch 5 um), so that both sit in the same model bin. A 1 um stack copying 5 um fingers let
* the lobe fall from 52 to 41 times the replica current between tt and ff.
XMRN casn casn repn_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ one cascode finger, 1/28
XMRN1 repn_1 vdd repn_2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fourteen in series copy the switch at 1/28
XMRN2 repn_2 vdd repn_3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRN3 repn_3 vdd repn_4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRN4 repn_4 vdd repn_5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRN5 repn_5 vdd repn_6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRN6 repn_6 vdd repn_7 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRN7 repn_7 vdd repn_8 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRN8 repn_8 vdd repn_9 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRN9 repn_9 vdd repn_10 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRN10 repn_10 vdd repn_11 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRN11 repn_11 vdd repn_12 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRN12 repn_12 vdd repn_13 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRN13 repn_13 vdd repn_14 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRN14 repn_14 vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS REPLICA
XMRP casp casp repp_1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ cascode at 1/50
XMRP1 repp_1 vss repp_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five in series copy the 40 um switch at 1/50
XMRP2 repp_2 vss repp_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch copy
XMRP3 repp_3 vss repp_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch copy
XMRP4 repp_4 vss repp_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch copy
XMRP5 repp_5 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch copy

* CASCODES
XMCN pg casn pgn vss sky130_fd_pr__nfet_01v8_lvt w=30.8 l=0.15 nf=28 ad=4.466 as=4.466 pd=38.92 ps=38.92 $ lvt lowers casn, which keeps XMM3 and XMM5 out of triode at 1.62 V
XMCP pg casp pgp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 18 fF on pg, near triode at the top of a source lobe

* DECOUPLING
XCN casn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, a lobe kicks casn by a few mV
XCP casp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, a lobe kicks casp by a few mV

.ends pg_cascode
