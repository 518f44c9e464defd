# inj_pulse: no restoring zero at ss with the first resistive branch

## Seen
With 4.5 pF couplers, the 20 um switch and its side biased from a replica at 0.34 to 0.43 V,
the PRC had a restoring zero with slope 1.06 at tt and 1.40 at ff, but none at ss. There every
position retarded the tank, from -0.09 to -0.85 rad (`benches/prc.py`, schematic,
build/work/inj-prc/tt1, ss2 and ff2). The gate pulse reached only 0.93 to 1.00 V of the 1.14 V
supply at ss and was 84 ps wide, against 1.24 to 1.26 V at tt and 1.32 V at ff.

## Cause
The pulse was marginal at ss. Two inverters and a three-stage driver follow the NAND3, and at
ss they could not bring an 84 ps pulse to the rail, so the switch lost about 0.2 V of its 0.4 V
overdrive there, on top of the lower mobility at 105 C. Adding the track NAND to the pulse's
reference buffer later narrowed the pulse by a few picoseconds and swallowed it entirely at ss
(gate peak 0.34 V).

Two bias changes were tried on the way. A diode-connected copy of the switch from ground
(4 to 40 um, fed from the bias core) gave vb within 0.03 V of the same value at all three
corners, because the beta-multiplier current rises at 105 C as fast as the threshold falls, so
it held nothing. A stiffer bias node (600 fF on `nb`) removed the pulse at every corner,
because most of the delay stage's 90 ps comes from the dip that the stage's own edge couples
into `nb`. A truly starved stage (0.6 um) gave 167 to 291 ps from ff to ss.

## Fix tried
The delay stage's NMOS went from 5 um to 4 um, so the pulse is 92 to 120 ps wide and reaches
1.19 V at ss. The track gate got its own reference buffer. The switch side stays on the replica,
whose beta-multiplier current holds its gm, and so the switch's R_on, over corners once the gate
reaches the rail. The `nb` node keeps its 54 fF, and the coupling into it is part of the delay.

It was not enough. The `inj` bench at ss with qw = 12 (build/work/inj-ss1) still found no zero.
The curve now ran from -0.16 to -2.08 rad, a phase-dependent swing of about 1.9 rad, but on a
static retard of about 1.1 rad. Its falling side has a slope of about 0.37 in the short-pulse
map's sense, against 1.06 and 1.40 at tt and ff.

## Cause of what is left
The retard grows with the pulse's strength as fast as the correction does. A pulse of 0.74 of
an oscillator period takes energy from the tank wherever it sits, and the class-C core runs slow
while its amplitude recovers, which shows up 4 to 5 ns later as a fixed retard. At ss the
correction's slope is also about a third of that at tt, so the correction never exceeds the
retard.

## Next step
A pulse of 0.2 to 0.3 of a period, as the plan asks, with a wider switch driven to the rail.
Aligned on the crossing it removes little energy, so the retard falls, while the correction
for a misaligned crossing stays. At ss this needs a faster driver, because the present one
swallows pulses shorter than about 80 ps there.
