# Which block moves mismatch sample 5

Sample 5 of the trim bench (seed 5, tt, 25 C, 1.8 V) gave f_c = 4.292 GHz at code 15 with the first-cut core, 8 % above the nominal 3.968 GHz at an unchanged ring count. We drew the mismatch in one group of leaves at a time and held every other leaf at its nominal devices (`.param mismatch_factor=0` inside the quiet subcircuits, so each device still makes its draw and keeps its value). The run is `make record RECORD=mismatch CODE=15 SEED=5` (hutch_pulse/mismatch.py), the pulse check of the trim bench at code 15, schematic.

| Mismatch drawn in | f_c at code 15 |
|---|---|
| no block | 3.968 GHz |
| every block | 4.292 GHz |
| dl_core and delay_cell | 4.277 GHz |
| pulse-generator units | 3.964 GHz |
| clk_buf and demux | 3.968 GHz |
| pg_cascode, band_filter and balun | 3.983 GHz |

The core carries the whole shift. Inside dl_core we split the devices further on a development copy of the first cut, in which every device outside the chosen group was wrapped in a subcircuit that holds mismatch_factor at 0 (the wrapped copy with every group drawn gave 4.277 GHz, as above):

| Drawn inside the core | f_c at code 15 |
|---|---|
| b0 and b1 tap buffers (XM30 to XM45) | 4.099 GHz |
| starving masters, reference and DAC (XM1 to XM15) | 3.992 GHz |
| the eight delay cells | 3.920 GHz |
| other tap buffers, mux, T0 driver, added stage, prescaler tap | 3.969 to 3.971 GHz |
| b0 and b1 buffers with the masters | 4.203 GHz |
| b0 and b1 buffers with the cells | 4.040 GHz |
| masters with the cells | 4.017 GHz |

The effects do not add. The b0 and b1 buffers move window 1 by their threshold offsets, and the masters' offsets change vbn and vbp, which set how slowly the pseudo-nMOS taps ramp through those thresholds, so together they give 0.72 of the shift. This is the cause that the design review named: small first stages of the b0 and b1 buffers detecting a slow ramp, and short starving masters common to every cell. The fix is in the redesigned core (doc/notes/dl_core-window-tracking.md): fast tap edges, first stages sized for matching and masters of the cells' length and finger.
