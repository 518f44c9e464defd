# No operating point for the pump path

## Seen
The settling deck (bias, receiver, pulse generator, PFD, pump and filter) stopped at its
operating point at tt with "timestep too small", first at node `park`, then at `cp_en`, then at
`xbias.nb` as the logic presets were changed from kit resistors to plain resistors and to ideal
sources.

## Cause
The bias start-up, the pump's cascode bias and the PFD's latches give the DC solver several
solutions, and gmin and source stepping did not find one. The cause inside the cells was not
traced further.

## Fix
Every loop deck ramps the supply from zero in 0.5 ns and starts the transient with `uic`, so the
circuit powers up as the chip does. The divider gets a small initial imbalance, since it is
symmetric.
