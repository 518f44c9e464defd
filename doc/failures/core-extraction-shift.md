# Oscillator core: the bands fell 12 % on the first extraction

## Seen
The first drawing of `vco_core` (the first cut's banks: 12 PMOS and 10 NMOS tuning units and 6
offset units a side, the 5.33 um fixed capacitor, the gate buses 0.3 um apart) passed DRC and LVS.
The `core` bench on Magic's netlist, run here by hand at tt (`signoff sim signoff/vco_core.toml
core --corner tt`), put band 0 at V_Ctrl = 0.15 V at 5.542 GHz, where the schematic gave
6.318 GHz (`vco` bench in the clean-clone CI run of 41b00ea). An AC run of the core alone at
6.3 GHz (here, by hand, both netlists side by side) read 278 fF across the secondary in band 0
at V_Ctrl = 0.6 V on the extraction against 204 fF on the schematic.

## Cause
Three things, each checked in the same AC run by changing one:
- Wiring. The sp and sn gate buses ran side by side the whole width of each row; Magic gave
  55 fF between sp and sn, and 30 to 33 fF from each to vss and 23 to 24 fF to vdd.
- The kit's post-layout device terms. Magic writes `pre_layout=0` on every device, which drops
  the model's own estimate of the gate's fringe and overlap capacitance (the extraction is to
  supply it). On the schematic's varactors alone that lowered the secondary's capacitance from
  172 to 97 fF (band 0, 0.15 V) and cut its swing over the tuning range by about a third.
- Fingers. Magic writes every gate finger as its own device; the kit's model has terms that
  depend on the finger count `ng`, and single-finger instances gave about 46 fF more than the
  same fingers joined into the drawn units (see core-merged-instances.md).

## Fix
- The buses of a row are 0.8 um apart, sp's bus runs next to the units in one row and sn's in the
  other, and the outer buses of two banks that meet are of one net (36 fF from sp to sn with
  twice the units, and equal loads on sp and sn to within 1 fF).
- The tuning banks are 1.33 (PMOS, 16 units of 4 um a side) and 1.4 (NMOS, 16 units of 3.5 um a
  side) times the first cut's, and the offset bank 1.33 times (8 units a side), all on one grid
  of eight columns, so that each band again tunes about 270 to 330 MHz.
- The fixed capacitor is gone: the buses give the secondary its fixed part.
- The tail is 14 times the mirror diode instead of 16: on the larger tank the phase response at
  ss and 192 MHz had no restoring zero at 0.91 V of amplitude (largest value -0.043 rad, and
  -0.011 rad with four more positions beside its top), and with 14 it has one of slope 0.10
  at 0.78 V (runs here by hand on a scratch driver around benches/prc.py, extracted).
- The windings are 0.89 times the first cut's (4.37 and 1.835 nH), which puts the bands back on
  6.144 to 6.400 GHz.

The figures of the result are in the README, from the CI run.
