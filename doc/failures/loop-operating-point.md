# No operating point for the loop decks

## Seen
The settling deck (bias, receiver, pulse generator, PFD, pump and filter) stopped at its
operating point at tt with "timestep too small", first at node `park`, then at `cp_en`, then at
`xbias.nb`. Starting instead from zero with a supply ramp and `uic` gave a run, but the power-up
moved V_Ctrl by about 0.1 V before the pump was enabled, so the settling run began some 60 MHz
off the lock point and had not re-acquired after 0.5 us. The whole-IP deck failed its operating
point at `refin`.

## Cause
The first-cut PFD and pump (168 and 128 transistors, with latches and a rail-to-rail follower)
gave the DC solver several solutions. The whole-IP deck also has high-impedance nodes in the
divider and receiver.

## Fix
With the smaller PFD and pump the settling deck finds its operating point. The whole-IP deck and
the oscillator deck add `rshunt=1e10` (10 GOhm from every node to ground), which lets the solver
converge and draws well under a nanoampere. Every loop deck starts from its operating point with
V_Ctrl and the filter held by `.ic`, and the pump is enabled at a set time after the start.
