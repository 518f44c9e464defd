# Trim trials decided while the loop still rings

## Seen
The retiming trial was first moved to the Q code 0.875, the same null as I code 14.125, so that
the first code trial moved the loop by at most 43 ps instead of 121 ps, and ACQ was let count
`lock` from TRIM. In the logic bench on the model (nominal parameter set, 200 MHz) zero_13_of_16
then passed, but zero_03_of_16 and zero_11_of_16 still ended in `cal_fail`, and zero_06_of_16
now opened the gate with m = 4.6 ps. With the retiming trial's settle raised from 44 to 84
cycles, zero_03_of_16 and zero_11_of_16 locked with m = -2.2 ps, and zero_06_of_16 kept its
4.6 ps.

## Cause
The loop's response to a trial's step undershoots and then decays with the slow mode of the
filter's zero (R C1 = 420 ns). At zero_06_of_16 the first code trial read the tank about 5 ps
past its null and went the wrong way, and a binary search cannot undo a wrong decision. The
retiming trial still read the tail of the acquisition, about 12 ps after 44 cycles and 3 ps
after 84 cycles at 200 MHz.

## Fix
The retiming bit and the code bits became one search on a line of positions that spans both
halves. Its steps shrink more slowly than by half, so the later trials can undo a wrong reading
in trials 0 to 4 of up to 1.4 (near side), 2, 1, 0.5 and 0.25 steps. Only the first trial's far
flip has no such margin, so that trial settles 90 cycles. Every case of the logic bench now
passes.
