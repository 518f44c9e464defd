# The settling run started off its presets

## Seen
In the project's CI run after the free run was made longer, the loop bench at tt and 192 MHz
printed `lock_err_ps = 39.3` and a drift of 96 ps over ten cycles: the loop had not settled.
The run repeated here gave the same figures. Its log showed gmin and source stepping failing at
the operating point and ngspice falling back to its transient operating point, which started the
run with V_Ctrl at 0.649 V instead of the preset 0.655 V and the model's phase 25 cycles off, so
the feedback began about 950 ps from the reference. The loop spent the whole 0.5 us acquiring.

## Cause
The reference's first rising edge came half a period after the start, and the model's feedback
was preset to line up with it, so at the operating point the feedback (a 50 % clock) sat at its
falling edge, near mid-rail, on the PFD's flip-flop and the missing-edge latch. Whether the
solver converged then hung on a fraction of a picosecond of the fitted divider phase: the 16 ns
free run's fit converged and the 22 ns run's did not.

## Fix
The reference's first edge comes a quarter period after the start, so both the reference and the
feedback are low and a quarter period from an edge at the operating point. The settling deck's
operating point converged by gmin stepping at all six corner and frequency pairs with their fits
from the last whole run. The bench now reads back the model's phase and V_Ctrl at time zero in
the settling run, and V_Ctrl in each whole-IP run, and stops with an error when they differ from
the presets, instead of printing figures from a run that started elsewhere.
