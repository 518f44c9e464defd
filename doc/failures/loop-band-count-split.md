# Loop bench: no band served both the runs and the logic at 196 MHz

## Seen
A run of the loop bench at tt with the reference at 196 MHz stopped with "no band serves both".
Made in band 1, its runs led the model's logic to band 0. Made again in band 0, they led it to
band 1, and the point gave no figure.

## Cause
The logic counts the oscillator in band 0 with V_Ctrl parked at mid-rail, and band 0 reads
6.169 GHz there at tt, which counts 62.9 against the split at 63 with a 196 MHz reference. The
bench wrote the band of its runs as a parabola refitted about the lock point and the other band
as the free-running parabola, so the two parameter files gave band 0 two mid-rail frequencies a
few MHz apart, on either side of the split. Each band's runs then moved the count to the other
band.

## Fix
The bench decides the band once from both bands' free-running fits, before any phase response
or sampler run, with `bacrys_model count` (the logic from reset through its band count on the
fits alone) and the rule that TRIM takes the other band when the counted one does not reach
32 f_ref. The refit about the lock point keeps the mid-rail point, so the model's count reads
the same mid-rail frequency from it. `make loop-sweep` records the run at 196 MHz
(doc/loop_sweep.md).
