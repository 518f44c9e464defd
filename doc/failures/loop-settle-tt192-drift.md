# Loop: the settling run drifts at tt, 192 MHz, with the split-driver pulse

## Seen
In the clean-clone CI run here of commit 2c69e4b (extracted core, split-driver pulse, tail
reference), the loop bench at tt and 192 MHz read lock_err_ps 10.854 against 5 ps (row lock_tt).
Its settling run ended with the feedback 23.17 ps after the reference and 2294 ps away from the
ten cycles before (settle_drift_ps), with V_Ctrl at 0.6317 V against the model's 0.6378 V. The
ten-cycle run of the same point counted 32 and 16 with dj 2.42 ps. The run of commit 0fd8e4d,
with the earlier pulse and core, read 0.99 ps there.

## Cause
Not found. The phase response at this point is weak (slope 0.10 to 0.13, +0.08 rad of advance
against 0.60 rad of retard in the loop bench's own PRC), so the injection holds the tank only
over about 1 MHz of detuning, and the settling run's V_Ctrl ended 6 mV from the model's lock
point, which at 572 MHz/V is about 3.5 MHz. The settling run was not traced further.

## Fix
None yet. The row stands in signoff/pending with this figure. Bringing the core's
amplitude-to-frequency conversion to its budget (core-ampm) and sizing the pulse again for a
slope near 1 comes first.
