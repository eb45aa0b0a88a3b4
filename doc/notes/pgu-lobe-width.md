# Pulse generator units: lobe width against the tap spacing

## What failed

With a 10 um window pull-up in the sink NAND3, the N = 1 sink lobe at pg was 88 ps wide at half height at tt, 72 ps at ss, 93 ps at ff, 93 ps at sf and 83 ps at fs, for taps 110 ps apart (pulse_burst, schematic). The window closed through one strong pMOS, but it opened through three nMOS in series and then had to pull pgn down from its idle level before the cascode conducted, and that lag grows at ss. Because the trim sets the tap spacing, not the lobe, a lobe that narrows by 16 ps from tt to ss moves the centre frequency by more than the trim can see.

## Fix

The window pull-ups that close the lobe are weak on purpose (4 um in the sink ECH, 6 um in the source ECH), so closing lags as much as opening. The lobe is now 105 ps at tt, 99 ps at ss, 104 ps at ff, 111 ps at sf and 98 ps at fs (pulse_burst, schematic), a spread of 13 ps instead of 21 ps. The sink-to-source transition inside a burst became faster (54 ps to 44 ps at tt) and the source-to-sink one slower (45 ps to 56 ps).
