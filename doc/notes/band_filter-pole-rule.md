# Band filter: passive pole rule against amplitude

## What failed

With every passive pole at 20 GHz or more at the high res and cap corner, the N = 1 high pulse at the loads is 9.9 mV differential peak-to-peak (output_chain, tt, schematic). The balun input on bin is about 27 fF (pair gates and Miller capacitance), so a differentiator pole at 20 GHz leaves R_f C_d near 1.8 ps. The pg node cannot take a larger C_d either, because R_pg and the 40 fF of cascode drains already put its pole at 19 GHz before C_d is added.

## Trade

We swept R_pg, C_d and R_f in the output_chain and output_ac benches with the current balun (schematic, lobe 2.3 mA, D = 110 ps). The f_c shift is between tt_rc_high and tt_rc_low, both tt process at 1.8 V and 27 C.

| Point | R_pg, C_d, R_f | tau0 | pg pole, tt / rc high | diff pole, tt / rc high | N = 1 high | N = 8 high | f_c, N = 1 | f_c shift |
|---|---|---|---|---|---|---|---|---|
| pole rule | 107 ohm, 14 fF, 127 ohm | 1.8 ps | 25.9 / 22.1 GHz | 31.3 / 25.2 GHz | 9.9 mV | 19.8 mV | 4.06 GHz | 3.4 % |
| small | 130 ohm, 20 fF, 250 ohm | 4.8 ps | 20.1 / 17.1 GHz | 12.9 / 10.5 GHz | 28.6 mV | 56.8 mV | 3.88 GHz | 5.5 % |
| chosen | 130 ohm, 27 fF, 300 ohm | 7.7 ps | 18.8 / 15.9 GHz | 9.6 / 7.9 GHz | 41.6 mV | 81.4 mV | 3.77 GHz | 8.1 % |
| large | 130 ohm, 34 fF, 360 ohm | 11.9 ps | 17.9 / 15.3 GHz | 7.2 / 5.9 GHz | 57.2 mV | 109.4 mV | 3.57 GHz | 10.7 % |

Even the pole-rule point moves f_c by 3.4 %, because the balun loads (res_generic_po) and the 100 ohm output resistors move with the res corner too.

## Decision

The cell holds the chosen point. It misses the 20 GHz rule and the 2 % f_c rule, and it still misses the amplitude target by about 3 times at N = 1. Amplitude scales with R_pg R_f C_d R_L, so the passive corners also move it by 2 times (56.4 mV at tt_rc_high, 28.3 mV at tt_rc_low). Closing both needs a change of plan: a larger pg swing, more gain after bin, or the ring stage that carries the filter's own res_high_po and MIM so that the trim follows the passive corners.
