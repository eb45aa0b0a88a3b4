.subckt band_filter pg bin vr vdd vss

* PG TERMINATION
* 130 ohm, a 2.3 mA lobe gives about 300 mV
XRPG pg vb vss sky130_fd_pr__res_high_po w=5.73 l=1

* VB DIVIDER
* vb at 0.57 vdd gives the sink lobe the larger share of the pg range at 1.62 V. The source is
* about 0.75 kohm so that vb holds when the source lobes of a burst come out weaker than its sinks.
XRB1 vdd vb vss sky130_fd_pr__res_high_po w=1 l=3.87
XRB2 vb vss vss sky130_fd_pr__res_high_po w=1 l=5.13
* 7.3 pF holds the droop under a 0.25 pC lobe to about 25 mV
XCB1 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB3 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB4 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* HIGH-PASS
* The balun differentiates, so this stage only couples the lobe to bin and trims its low end.
* 170 fF, passes 0.9 of the lobe against the pair input
XCD pg bin sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
* 850 ohm, corner near 1.1 GHz
XRF bin vr vss sky130_fd_pr__res_high_po w=1 l=1.42

* VR DIVIDER
* 0.7 vdd keeps the pair sources off their sinks' knee at 1.62 V under a 370 mV lobe, 50 uA
XRR1 vdd vr vss sky130_fd_pr__res_high_po w=1 l=34.8
XRR2 vr vss vss sky130_fd_pr__res_high_po w=1 l=81.2
* 1.3 pF quiet reference for the pair
XCR vr vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends band_filter
