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

## On the drawn core

With the transmitter on the extracted core, the trim bench's eight samples at tt first gave 3.846 to 4.283 GHz (`signoff sim signoff/hutch_pulse.toml trim --corner tt`, commit e067508), and sample 1 missed trim_accuracy_mismatch. The counts of every sample lay within one count of the nominal run, so the mismatch moved window 1 and not the ring. The per-block record on that extraction (`make record RECORD=mismatch CODE=13 SEED=S CORE=build/extracted/dl_core.spice`, whose CORE= option came with commit b63c6ac, the pulse check at code 13, extracted core) gave:

| Mismatch drawn in | Seed 1 | Seed 3 | Seed 5 |
|---|---|---|---|
| no block | 4.021 GHz | 4.021 GHz | 4.021 GHz |
| every block | 4.283 | 4.102 | 3.846 |
| dl_core | 4.209 | 4.151 | 3.839 |
| pulse-generator units | 4.092 | 4.022 | 4.012 |
| clk_buf and demux | 4.021 | 4.021 | 4.022 |
| pg_cascode, band_filter and balun | 4.002 | 3.972 | 4.046 |

The core again carries most of the shift. The extracted core is flat, so we split it on scratch copies of the extraction in which a group of devices was made four times wider, which halves its sigma and keeps every draw (the nominal f_c moves with the sizes, so the shifts are compared in percent):

| Four times wider | Nominal f_c at code 13 | Core drawn, seed 1 | Core drawn, seed 5 |
|---|---|---|---|
| nothing | 4.021 GHz | +4.7 % | -4.5 % |
| the b0 and b1 buffer chains | 3.400 GHz | +1.3 % | -2.4 % |
| the T0 driver and cell 1 | 4.955 GHz | +2.8 % | -3.8 % |

The b0 and b1 buffers still carry about half of it. Every tap buffer was therefore made twice as wide in its first and second stages and 1.5 times in its third, and the plain inverters 1.5 times, so that the plain node keeps its edge (commit b63c6ac). On a scratch copy with these widths the nominal f_c at code 13 fell by 0.9 %, and the whole macro's shift went from +6.5 to +3.4 % at seed 1 and from -4.3 to -2.7 % at seed 5. Three times and twice the widths gave +3.2 and -1.9 % for a 3 % lower f_c, so the smaller step was kept. The redrawn core draws its mismatch in another instance order, so its samples are new draws. On its extraction the per-block record gave 3.828, 3.988 and 3.863 GHz with every block drawn (seeds 1, 3 and 5, against 3.975 GHz with none), of which the core alone gave 3.872, 4.056 and 3.847 GHz. Making the T0 driver and cell 1 four times wider on that extraction changed the core's shift by less than 0.2 %, so what is left comes from the masters, the other taps or the interplay the first cut showed.
