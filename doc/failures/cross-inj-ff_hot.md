# inj_pulse: weak restoring zero at ff, 105 C and 1.14 V

## Seen
At the ff_hot crossing (ff transistors, bcs passives, 1.14 V, 105 C, qw 12) the phase response
ran from -2.06 to +0.39 rad. Its restoring zero has a slope of 0.42 against 0.7 to 1.3, and its
largest advance is 0.39 rad against at least 0.8 rad, which predicts about 12 MHz of hold above
the free-running frequency. A repelling zero with a slope of -2.4 sits 29 ps before it. The
switch conducted 14.7 uA while off, the switch side went down to -0.26 V, and the tank ran at
1.14 V differential peak. The sampler's reading flipped 9.0 ps before the zero against 1.5 ps.
The run folder is build/work/cross-ff_hot-prc (`prc.measure` through `benches/crossings.py`,
schematic, cells of commit 9ef58b0).

## Cause
As far as found, the static retard of each pulse (doc/failures/inj-static-retard.md) grows at
105 C, as at ss, and shifts the whole curve down, so little of it stays positive. The off
current comes from the switch's leakage at 105 C on fast transistors.

## Fix needed
The shorter pulse proposed for ss (doc/failures/inj-ss-no-zero.md), rechecked at this crossing,
since a hot fast corner shows the same retard.
