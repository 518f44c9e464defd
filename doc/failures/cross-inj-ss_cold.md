# inj_pulse: the pulse is swallowed at ss and -40 C

## Seen
At the ss_cold crossing (ss transistors, wcs passives, 1.14 V, -40 C, qw 10) the switch's gate
pulse was 38 to 41 ps wide at half swing and peaked at only 0.67 to 0.70 V. The phase response
stayed within -0.031 and +0.011 rad over all sixteen positions, so its restoring zero has a
slope of 0.019 against 0.7 to 1.3, and injection has no effect on the tank. The sampler read
`late` at every offset of its sweep. The oscillator ran at 6.106 GHz with only 0.50 V
differential peak (band 0, V_Ctrl 0.57 V). The run folder is build/work/cross-ss_cold-prc
(`prc.measure` through `benches/crossings.py`, schematic, cells of commit 9ef58b0).

## Cause
With the switch side at 0.32 V the gate reaches about 0.35 V of drive, below the switch's
threshold on slow transistors at -40 C, so the switch never turns on. The pulse is narrowed in
the NAND and driver chain, which at ss already swallows pulses shorter than about 80 ps
(doc/failures/inj-ss-no-zero.md). Why the cold makes it narrower was not traced.

## Fix needed
A driver that brings a pulse of the intended width to the rail at ss and -40 C, with its delay
stage checked at both ends of the temperature range, and a switch-side bias that leaves the
switch enough drive there. The low tank amplitude at this crossing is a separate miss
(doc/failures/cross-vco-ss_cold.md).
