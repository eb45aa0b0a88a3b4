# Balun: pair sources clip at slow corners

## What failed

The first sizing of the capacitively degenerated pair was searched at tt alone for its centre frequency. At ss with 85 C and 1.62 V (output_chain, ss_hot, schematic) the N = 1 high pulse came out as a -64 mV peak followed by a +30 mV peak with a slow tail, and its centre frequency fell to 2.30 GHz (3.45 GHz at tt).

## Cause

With the differentiating pair the whole pg lobe reaches the gate of XM6, so bin drops by about 280 mV during a sink lobe, and the source sa follows it. The pair sinks ran at 25 uA/um with l = 0.15, and sa rested at 0.17 V and dipped to 0.07 V at ss_hot, so XM5A left saturation and XM6 nearly cut off until the lobe ended. The shunt devices of the output stages sat at 0.16 V too. The clipped edge comes out as low-frequency energy, which pulls the PSD peak down.

## Fix

We added floors on the centre frequency at ss_cold, ss_hot and ff_hot (3.25, 3.0 and 3.4 GHz, near the first cut) to the search. The point it kept has a lower sink density (21 uA/um), a wider pair (22.2 um), a little less tail current and more follower current. At ss_hot sa now rests at 0.21 V and dips to 0.09 V, and the centre frequency is 3.02 GHz against 3.05 GHz for the first cut (output_chain, ss_hot, schematic). ss_cold gives 3.37 GHz and ff_hot 3.46 GHz (first cut 3.28 and 3.51 GHz). The headroom is still the tightest margin of the block. The N = 8 ratio at ss_cold (1.80) is the first figure to move if it shrinks further.
