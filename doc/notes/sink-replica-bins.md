# Sink lobe at ff, 85 C, 1.62 V

## What failed

The crossing at ff with 85 C, 1.62 V and low res and cap gave 68.9 mV in the whole macro at N = 1, against the specification's 80 mV. At the code that the present search picks at ff (31), the N = 8 burst there was lower still, 62.6 mV (tx deck at code 31, schematic). The earlier record blamed the switch gate drive and the sink cascode entering triode.

## Cause

DC runs of one sink unit on pg_cascode (pulse_cascode with extra prints, schematic) showed a different main cause. The sink lobe is meant to be 50 times the replica current, and it was 52 times at tt, 55 at ss, but 41 at ff and at ff with 85 C and 1.62 V. The replica devices sat in other model bins than the devices they copy. The switch copy was a stack of five 1 um devices against the 5 um fingers of XMOH, and the cascode copy a single 0.6 um device against the 5 um fingers of XMCN. SKY130 bins nfet_01v8 by finger width, and the corners move each bin by its own amount. A copy of one 5 um finger of each device tracked within 4 % over tt, ss, ff and the hot corners. So the reference asked for 3.1 mA at that crossing and the sink delivered 2.49 mA at pg = vb in DC and 2.30 mA in a lobe.

Two smaller causes add to it at 1.62 V:

- casn sat at 1.41 V, so the pMOS mirrors that feed the replica (XMM3, XMM5) had about 0.2 V across them.
- pg rests at vdd/2 = 0.81 V, and the sink stack leaves its flat part below about 0.6 V.

The N = 8 burst at this crossing has a further cause outside the output chain. At code 31 the taps come out at alternating intervals of 131 to 140 ps and 41 ps (b0 to b8 at 451, 582, 623, 763, 804, 943, 984, 1124 and 1177 ps after the clock, tx deck, schematic), against 100 to 113 ps at tt. The source units get the 41 ps windows and hardly fire, so each burst takes charge out of pg through the sinks alone, and vb, which had a 3 kohm source, drooped from 0.81 V to 0.71 V at rest and 0.37 V by the end of the burst.

## Fix

- **Replica in the same bins.** The cascode XMCN is now 28 fingers of 1.1 um, and its replica XMRN is one such finger. The switch copy is a stack of fourteen 5 um devices, each one finger of XMOH, which makes both ratios 1/28. The replica currents grow to about 80 uA a half (2.3 times), so that tt keeps its lobe.
- **lvt cascode.** XMCN and XMRN are nfet_01v8_lvt, which lowers casn and gives the replica mirrors more headroom at 1.62 V.
- **vb at 0.57 vdd on a 0.75 kohm divider.** The sink gets the larger share of the pg range, and vb holds when the source lobes are weak. This costs about 0.5 mW at tt.
- **Longer followers.** XFN2 and XFP2 are 42.2 by 0.25 um (were 25.3 by 0.15 um), which keeps more of the pair swing at ff, where the short device's gds takes 17 % of it.

The pgu_sink cell is unchanged. pulse_burst and pulse_cascode bias pg at 0.57 vdd to match the filter.

| Sink lobe, DC at pg = vb (pulse_cascode, schematic) | tt | ss | ff | ss, 85 C, 1.62 V | ff, 85 C, 1.62 V |
|---|---|---|---|---|---|
| before | 3.05 mA | 2.53 mA | 3.00 mA | 2.42 mA | 2.49 mA |
| replica in the same bins, lvt cascode (vb at vdd/2) | 3.24 mA | 2.62 mA | 3.77 mA | 2.55 mA | 2.90 mA |

## Results

Whole macro on the tx deck, schematic, at the codes that the search picked in the last CI run (13 at tt, 0 at ss, 31 at ff), before and after the fix. Amplitudes are the high level at N = 1 and N = 8.

| Case | Amplitude before | Amplitude after | Ratio after | f_c N = 1 after | Bandwidth ratio after | Power, N = 8 |
|---|---|---|---|---|---|---|
| tt | 132.2, 229.5 mV | 146.5, 238.8 mV | 2.09, 2.06 | 4.001 GHz | 0.235 | 14.05 mW (13.29 before) |
| ss | 131.2, 199.3 mV | 142.0, 202.9 mV | 2.08, 2.08 | 3.233 GHz | 0.174 | 9.98 mW |
| ff | 92.5, 168.8 mV | 121.5, 193.5 mV | 1.87, 2.06 | 4.298 GHz | 0.291 | 20.65 mW |
| ss, 85 C, 1.62 V | 98.3, 161.3 mV | 109.9, 165.5 mV | 2.22, 2.06 | 3.181 GHz | 0.180 | 11.24 mW |
| ff, 85 C, 1.62 V (crossing) | 69.2, 62.6 mV | 84.5, 81.3 mV | 2.09, 2.06 | 3.487 GHz | 0.308 | 12.89 mW |

`make tx CORNER=ff TEMP=85 VDD=1.62` with N = 1 and N = 8 (schematic, the search picked code 31 from counts 67 to 76) confirms the crossing: 84.46 mV and 81.31 mV, ratio 2.093 and 2.060, no symbol error, f_c 3.487 GHz at N = 1. It meets 80 mV and was taken off the pending list.

The trim check at 25 C and 1.8 V moves the other way from its limit: f_c at ss, code 0, is 3.880 GHz (3.829 GHz before) and at ff, code 31, 4.052 GHz (4.011 GHz before), tx deck, schematic. The follower loops keep 73.3 and 74.1 degrees at tt, 72.6 and 73.5 at ss and 79.3 and 80.0 at ff (`signoff sim signoff/hutch_pulse.toml loop`, schematic; 80.6 to 87.2 before).

## Attempts

Each row is the crossing at ff, 85 C, 1.62 V. Lobes are pulse_burst (schematic, D = 110 ps taps), amplitudes the tx deck at code 31 (schematic).

| Attempt | Sink lobe | N = 1 | N = 8 | Why not kept alone |
|---|---|---|---|---|
| before | 2.30 mA | 69.2 mV | 62.6 mV | |
| switch and driver doubled, replica stack of 2 um devices | 2.60 mA | | | the lobe at ss, 85 C, 1.62 V fell to 0.67 mA, because the doubled driver loads window_h_b |
| replica of 1.1 um fingers for switch and cascode (both devices in 1.1 um fingers) | 2.65 mA | 77.6 mV | | ss with 85 C and 1.62 V fell from 98.3 to 91.0 mV, because that bin is weaker at ss |
| same, replica current 20 % higher | 2.70 mA | | | the lobe is held by headroom, not by the reference |
| switch copy of 5 um devices, lvt cascode of 1.1 um fingers (kept) | 2.56 mA | 74.5 mV | 67.2 mV | |
| and vb at 0.55 vdd | 2.67 mA | 78.5 mV | 72.0 mV | |
| and the 0.75 kohm vb divider | | 79.5 mV | 78.7 mV | |
| and the 0.25 um followers | | 83.4 mV | 80.0 mV | |
| and vb at 0.57 vdd (kept) | | 84.5 mV | 81.3 mV | |

A 0.25 um follower alone gives 2.6 % more at tt and 4.8 % more at the crossing on output_chain, and lowers f_c by 0.4 % and 1.9 % there. The aim of 90 mV at this crossing is not reached. The N = 8 burst there is held by the core's alternating tap intervals, which the output chain can only tolerate.
