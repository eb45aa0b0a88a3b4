.subckt pg_cascode pgn pgp pg nref vdd vss

* MIRRORS
XMM1 pmirror nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the pMOS diode
XMM2 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode
XMM3 casn pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=1 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ 54 uA sets the 2.3 mA sink lobe
XMM4 casp nref vss vss sky130_fd_pr__nfet_01v8 w=9.8 l=1 ad=2.842 as=2.842 pd=20.18 ps=20.18 $ 49 uA sets the 2.3 mA source lobe

* KEEP-ALIVE
XMK1 pgn nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA holds pgn between lobes
XMK2 pgp pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA matches the nMOS side

* NMOS REPLICA
XMRN casn casn repn_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ cascode at 1/50
XMRN1 repn_1 vdd repn_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five in series copy the 10 um switch at 1/50
XMRN2 repn_2 vdd repn_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch copy
XMRN3 repn_3 vdd repn_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch copy
XMRN4 repn_4 vdd repn_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch copy
XMRN5 repn_5 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch copy

* PMOS REPLICA
XMRP casp casp repp_1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ cascode at 1/50
XMRP1 repp_1 vss repp_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five in series copy the 40 um switch at 1/50
XMRP2 repp_2 vss repp_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch copy
XMRP3 repp_3 vss repp_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch copy
XMRP4 repp_4 vss repp_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch copy
XMRP5 repp_5 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch copy

* CASCODES
XMCN pg casn pgn vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 2.3 mA at 0.2 V saturation, 15 fF on pg
XMCP pg casp pgp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 18 fF on pg, near triode at the top of a source lobe

* DECOUPLING
XCN casn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, a lobe kicks casn by a few mV
XCP casp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, a lobe kicks casp by a few mV

.ends pg_cascode
