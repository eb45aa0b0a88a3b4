# Balun: tail and sink headroom at 1.62 V

## What failed

With nfet_01v8 pair devices and vr at 0.6 vdd, the tail node sat at 0.14 V at tt, and the tail gave 2.4 mA of the intended 2.8 mA (scratch AC deck, tt, schematic). With lvt pair and followers and vr at 0.65 vdd, the first cut of the balun still left the tail node at 0.125 V and the follower sinks at 0.217 V at ss with -40 C and 1.62 V (output_chain, ss_cold, schematic), so both mirrors ran near triode.

## Fix

- The pair and the followers are nfet_01v8_lvt, which gains about 80 mV at the tail.
- vr is 0.7 vdd.
- The local bias diode, the tail and the sinks use l = 0.25 at 8 uA/um, so their saturation voltage is lower without more drain capacitance.
- The pMOS mirror in the bias path is twice as wide, so XM1 stays saturated.

The tail node is now 0.194 V and the sinks 0.242 V at ss_cold, and the N = 1 high amplitude there is 41.8 mV (output_chain, ss_cold, schematic). Wider followers (60 um) and l = 0.5 mirrors at 4 uA/um were tried first. They gave the same headroom but cost 8 % of the tt amplitude through the extra drain and gate capacitance, so we went back to 40 um followers.
