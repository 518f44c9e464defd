# Lock window of 300 ps after the flag moved to the inputs

## What was seen
Once the lock flag sampled the inputs, each through two inverters of 0.5 um length, the
`pump` bench at tt stopped with "lock stays high up to 280 ps". A wider sweep put the window
at 300 ps on each side, against about 150 ps before.

## Cause
The delay inverters were made long to address the earlier note that they were called
long-channel at minimum length. At 0.5 um each inverter takes about 60 ps into the next one's
gate and the sampling flip-flop's clock.

## Fix
The inverters are 0.25 um long. The window is now 170 ps on each side at tt, which leaves room
for the trim's largest offset of about 90 ps. Scratch sweeps at 0.33 um gave 210 ps.

## Run
The `pump` bench at tt, then scratch walks of the feedback in 20 ps and 40 ps steps at tt
with 0.5, 0.33 and 0.25 um.
