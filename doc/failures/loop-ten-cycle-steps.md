# Loop bench: the ten-cycle run depends on its time step

## Seen
`make loop-fine` on commit 9ef58b0 (tt, 200 MHz, schematic) repeated the ten-cycle run at 200
steps an oscillator cycle. It printed dj 176.1 ps, a count of 28 and a correction sign of 1,
where the same run at 50 steps a cycle in a clean-clone `make test` of that commit printed
14.6 ps, 33 and 0. The pump's net charge a cycle from the fourth cycle on was +219 fC against
+223 fC, and the model's phase-step error 732 % against 658 %. The frequency-step comparison
(made only here) read 2119 %.

## Cause
Neither run is in lock. Both start at the model's equilibrium, and from there the pump moves
150 to 400 fC a cycle and the tank's crossing wanders by 50 to 150 ps from one reference cycle
to the next, so the injection does not hold the tank's phase on transistors at this point. An
unlocked oscillator's crossings depend on small differences in the integration, so the figures
of a run that is not in lock are not comparable between step sizes. The 0.2 ps a cycle that trap's
warping was expected to move is a bound for a locked run only.

## Fix
None yet. The ten-cycle figures stand as measured at 50 steps a cycle in the CI run and are
listed as unmet. The step must be confirmed again once the loop locks on transistors.
