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

## Fix
The delay stage's NMOS went from 5 um to 4 um, so the pulse is 92 to 120 ps wide and reaches
1.19 V at ss. The track gate got its own reference buffer. The switch side stays on the replica,
whose beta-multiplier current holds its gm, and so the switch's R_on, over corners once the gate
reaches the rail. The `nb` node keeps its 54 fF, and the coupling into it is part of the delay.
