# Tap windows alternate

A pulse-generator unit conducts between two neighbouring buffered taps, so the windows b(k) - b(k-1) must be equal. The pseudo-nMOS output of every cell rises slowly (the load is a vbp mirror device) and falls quickly, so a tap buffer sees two very different edges.

## Threshold of the first buffer stage

With a first stage of n 0.42 um and p 1.09 um, dl_core_taps at code 10 (tt, schematic) gave windows of 79 ps and 153 ps in turn. The rising taps were detected late on their slow ramp. The window pair swings by about 10 ps for a 10 % change of the first-stage ratio, and it moved the other way with n 0.84 um and p 0.42 um (221 ps and 7 ps). A first stage of n 0.6 um and p 1.09 um gives 111 ps and 110 ps at code 10, 25 C and 1.8 V.

## Dependence on code and corner (open)

The balance holds only near the typical code. From dl_core_sweep (25 C, 1.8 V, schematic):

| Corner | Code at 110 ps | Window 1 (ps) | Window 2 (ps) |
|---|---|---|---|
| tt | 10 | 111 | 110 |
| ss | 23 | 141 | 78 |
| ff | 3 | 97 | 126 |

At tt, window 1 grows from 101 ps at code 0 to 124 ps at code 31 while the mean delay falls from 138 ps to 91 ps. Two effects add up. The buffer latency of a rising tap falls as the ramp gets faster with current, and that of a falling tap grows as the pull-down fights a larger load. The rising-output path of the cell also holds more of the tuning than the falling one.

We tried a tap buffer whose first two stages copy the starved and plain stages of the next cell, with the pMOS starving side narrowed so that it carries the tuning of the falling-output path (development deck, schematic). It brought the windows to within 5 % at tt over codes 6 to 18, 14 % at ss code 20 and 2 % at ff code 2, but the unstarved part grew to about 76 ps, ss no longer reached 110 ps at code 31 (120 ps), the tap edges slowed to 46 ps and the device count rose to 192. The submitted core keeps the plain four-stage buffers.
