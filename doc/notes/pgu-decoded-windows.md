# Pulse generator units: decoded windows instead of tap-gated stacks

## What failed

The first plan had the taps drive the stack transistors directly, as in the edge combiner of Moreira et al. (Section 2.2). A device characterisation deck at tt (schematic) gave an on-resistance of about 0.82 kohm um for nfet_01v8 and 3.4 kohm um for pfet_01v8 at 1.8 V gate drive, and about 1.2 fF/um of gate load. Under the 75 fF budget per tap and unit, the ECH pMOS tap devices can be at most about 40 um, so two of them and a select device drop about 0.46 V at 2.3 mA. That leaves the pMOS cascode 0.14 V at tt and nothing at 1.62 V. Tap devices next to pgn or pgp also couple every tap edge into the rails, and at the falling clock edge the node under the top device shares its charge with pgn, which draws a pulse from pg through the cascode.

## Fix

Each unit decodes its window in logic and drives one switch per edge combiner:

- sink: NAND2(ta, en) and an inverter on ta, two inverters on tb, then NAND3(tb, ta, select) and an inverter onto the nMOS switch
- source: an inverter on each tap, then NAND3(tb_b, ta_b, select), an inverter and NAND2(window, en) onto the pMOS switch

The switch gates move only inside the selected window of an enabled unit, so the falling clock edge and a disabled unit leave pgn and pgp alone. The taps now see 6 to 21 fF per unit (pulse_taps, tt, schematic), and the switches can be sized for their drop alone (10 um nMOS, 40 um pMOS for ECH).
