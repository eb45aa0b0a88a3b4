# A ring that never starts gave no figure, so its planted fault went uncaught

## Failure

With the ring gate on the wrong test polarity (tests/faults/ring_gate_polarity.patch), div_out never moves after test rises. The ring bench's measurement then exited non-zero, so signoff saw no value for ring_start rather than a missed row, and the faults check reported that no item of ring_start went from pass to fail (CI on a clean clone, 23 December 2026). Printing an infinite start time did not serve either: signoff takes only a finite real number.

## Cause

The measurement treated two different things alike: a record that cannot be read (a real failure of the bench) and a whole record in which no steady ring starts (a measured result that must fail the row).

## Fix

hutch_pulse/ring_start.py now tells them apart. A whole record with no qualifying start gives the latest start that the record could have shown: the time recorded after test less eight half periods of the slowest accepted ring at its largest departure (198 ns - 77 ns = 121 ns on the ring deck), a lower bound on any start, which misses the 100 ns row. An unusable record still makes the bench exit non-zero. The start is now the first edge from which eight steady edges follow, so a lone edge before a steady ring no longer decides the row either way. On the design, ring_start at tt is unchanged (1.65 and 2.13 ns, signoff sim ring --corner tt); on the patched copy it reads 121.3 ns.
