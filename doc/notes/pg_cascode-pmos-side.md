# Cascode: pMOS side, open

## What fails

The source lobes are slower and less stable than the sink lobes, and we have not fixed it.

- At tt the last source lobe falls in 85 ps (10 to 90 % at pg), and the transitions inside a burst take 44 ps (sink to source) and 56 ps (source to sink), against 40 ps (pulse_burst, tt, schematic, with the route estimates of the top level). The sink lobe of N = 1 takes 33 ps on its leading edge and 48 ps on its trailing edge.
- The source current follows supply and process instead of the replica. The mean source lobe of N = 8 is 17 % below the sink lobe at ss, 15 % above it at ff and 34 % above it at ff with 1.62 V (pulse_burst, schematic). At tt it is within 5 %.
- With pg forced 350 mV above vb, the source current falls by 12 % at tt and 18 % at ff with 1.62 V, where the sink current falls by 7 % and 12 % at 350 mV below vb (pulse_cascode, schematic).

## Cause

A pfet_01v8 carries 2.3 mA in saturation at a 0.25 V drain margin only above about 250 um of width, which would put about 75 fF on pg. The 60 um cascode adds only about 18 fF to pg but needs 1.1 to 1.25 V of gate drive, so it sits at the edge of triode at the top of a source lobe. Its source pgp must also swing about 0.45 V between lobes through about 200 fF (its own gate, eight switch drains and 40 fF of route, estimated), and the cascode has to move that charge itself, at low current, when a lobe ends.

## Tried

- Cascode widths of 40, 60, 80 and 120 um, switch widths of 20 to 60 um, and keep-alive currents of 10 to 300 uA. The transitions stayed between 60 and 80 ps.
- Source switches straight onto pg, without the pMOS cascode: 37 ps for the last source lobe and 48 and 59 ps inside the burst, but the N = 1 sink lobe slowed to 44 and 59 ps, because the switches and the 40 fF of pgp route then load pg (pulse_burst, tt, schematic).

A regulated pMOS cascode, or a lower rest level for pg, would give the pMOS side the headroom it lacks. Both change the plan.
