# Loop bench: the settling run ended before the loop had settled

## Seen
In the clean-clone CI run of commit 38efa09, the first with the drawn core's extraction, the loop
bench's settling run read `lock_err_ps` 5.037 at tt and 200 MHz against at most 5 ps (rows lock_tt
and lock); `settle_drift_ps` was 4.635, so the mean phase of the last ten cycles was still 4.6 ps
from that of the ten before. The other five points read 0.088 to 2.442 ps.

## Cause
The run lasted 0.4 us and the loop had not settled by then. The same deck, run here by hand with
its stop time at 1.2 us, read the feedback at -200 ps from the reference at 0.4 us and at -59 ps
from 0.5 us on, with 5.04, 4.92, 0.25, 0.29, 0.34, 0.35 and 0.97 ps of spread over the ten cycles
ending at 0.4, 0.5, 0.6, 0.7, 0.8, 1.0 and 1.2 us (extracted core, transistor pump path,
phase-domain oscillator). The run starts at the model's equilibrium (-91 ps) and the transistors
first pull the phase away from it. What makes this approach slower than on the schematic was not
separated; the extracted core loads vctl with 0.595 pF at this point (the loop bench of that run),
where the schematic's `vco` bench gave 0.406 pF at 6.4 GHz and tt (CI run of 41b00ea).

## Fix
The settling run lasts 0.8 us, which the specification's "runs until that has settled" asks of
it; `settle_drift_ps` is still printed beside `lock_err_ps`. No bound changed.

## Later
The figures above came from a deck that averaged the phase response over the gate pulse and
started injection ten cycles late; both were mended after the next CI run failed at tt and
192 MHz (doc/failures/loop-settle-prc-smear.md). The run still lasts 0.8 us.
