# beta from the held runs nearest zero wrapped

## Seen
A version of the inj bench that dropped the run at zero detuning took beta from the held runs
nearest zero on either side, -2.5 and +5 MHz at ss with qw = 12 (run made here, schematic). It
stopped with "locked phase moves the wrong way with detuning (-63.22 ps)".

## Cause
The locked phase is far from linear in the detuning across zero: 55.5 ps at -2.5 MHz, 141.6 ps
at 0 and 155.6 ps at +5 MHz (the pulses' fixed retard puts the lock range off centre). A change
of 100 ps is more than half the 163 ps period, so the fold to the nearest period turned it into
-63 ps.

## Fix
The bench keeps the run at zero detuning and takes beta from it and a held run at +-5 MHz, as
before, and runs the three first detunings at once instead of dropping one, for the same saving
of one round of runs.
