# inj_pulse: no restoring zero at ss with low-resistance passives

## Seen
At the ss_bcs crossing (ss transistors, bcs passives, 1.14 V, 105 C, qw 10) every pulse position
retarded the tank, from -0.06 to -1.61 rad, so the phase response has no restoring zero and
injection cannot hold a positive detuning. The gate pulse was 114 to 116 ps wide and reached
1.15 to 1.19 V, and the switch side went down to -0.32 V. The run folder is
build/work/cross-ss_bcs-prc (`prc.measure` through `benches/crossings.py`, schematic, cells of
commit 9ef58b0).

## Cause
This is the failure seen at the ss corner (doc/failures/inj-ss-no-zero.md): the pulse takes
energy from the tank wherever it sits, and the static retard exceeds the phase-dependent
correction. The low-resistance passives do not change it.

## Fix needed
The same as at ss: a pulse of 0.2 to 0.3 of an oscillator period with a faster driver.
