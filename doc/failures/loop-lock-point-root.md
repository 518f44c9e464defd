# The model's lock point was not its own

## Seen
In the whole run on commit bc59779, the second settling run at ff and 192 MHz read a spread of
0.83 ps and a drift of 0.93 ps over ten cycles, against 0.06 to 0.48 ps and at most 0.81 ps in
the other five runs. Its V_Ctrl settled 1.3 mV from the lock point that the run was preset to.

## Cause
The bench took the lock point from a linear interpolation between the two fitted points that
bracket 32 f_ref, and fitted the parabola of the phase model about that point. On a curved
tuning law the parabola does not give 32 f_ref there: at ff and 192 MHz it gave 0.7 MHz off
(1.3 mV at 553 MHz/V). The second settling run resets C1 and V_Ctrl to the lock point, so each
reset put C1 1.3 mV from where the loop settles, and the loop took that up through the filter's
slow zero.

## Fix
The lock point moves onto the parabola's root of 32 f_ref (Newton's method, four steps), and the
model's gain is taken there. The shift is +1.52 mV at ff and 192 MHz and under 0.6 mV in the other
five runs (whole run on commit c1d71aa, schematic). In that run the spread at ff and 192 MHz was
0.012 ps and the drift 0.007 ps.
