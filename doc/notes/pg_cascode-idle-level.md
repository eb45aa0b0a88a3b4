# Cascode: rail level between lobes

## What failed

In the first burst run (pulse_burst, tt, schematic) nothing held pgn between lobes. It rose to 0.88 V, close to the cascode's cut-off, so each sink lobe first had to pull pgn down by 0.7 V, and after the lobe the cascode recharged pgn from pg in a tail that was still 4 uA 700 ps later.

## Fix

A 10 uA sink from nref holds pgn near 0.5 V, and a matching 10 uA source holds pgp near 1.1 V. The two currents flow through both cascodes and cancel at pg, which moves vb by less than 1 mV. Keep-alive currents of 50 and 100 uA were tried and did not shorten the lobe edges measurably, so the 10 uA stays for the defined idle level only.
