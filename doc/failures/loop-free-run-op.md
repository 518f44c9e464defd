# Loop bench: the free run at ss and 192 MHz outran its time limit

## Seen
In a clean-clone CI run of commit 9ef58b0 the loop bench's run at ss and 192 MHz never finished:
its free run of the whole IP (`top_free`, 22 ns) had used 41 minutes of CPU when signoff stopped
the bench at its 110-minute limit, where the same run takes about 6 minutes at every other point.
The log showed the initial transient point failing: direct Newton, then gmin stepping and source
stepping failed (singular matrix at an internal node of a varactor device in `vco_core`), and
ngspice fell back to its pseudo-transient operating point, which crawled.

## Cause
With the tank kick, V_Ctrl and the filter held by `.ic` at this point's lock voltage (0.493 V,
band 0), Newton's method needs more than ngspice's default 100 iterations for the initial point.
An `op` of the same circuit without the `.ic` lines converged in 11 s.

## Fix
`loop_top.sp` allows 1000 iterations for the initial point (`itl1=1000`). The initial point of
the failing run then converged by Newton's method alone in 38 s, and the runs at the other five
points, which converged within 100 iterations, follow exactly the same path as before, so their
figures do not change. `gmin=1e-11` also converged, but it would have moved every run.

## Seen again
With the same fix, the ten-cycle and early runs at ss and 192 MHz (the model's equilibrium,
0.478 V, code 2, Q retiming) still fell back to the pseudo-transient point, after direct Newton,
gmin stepping and source stepping had failed (singular matrices inside a varactor device and a
PFD device). With ten times the default gmin (`gmin=1e-11`) both initial points converged in
7 to 8 s.

## Second fix
`spicerun.run` can take fallback lines. The loop bench's whole-IP runs pass `.options
gmin=1e-11`: a run whose log reports the pseudo-transient point is stopped at that line and run
again with the option added, and its first log is kept beside the second. Runs that converge
stay as they were. A stand-alone run of the early run's deck took 56 s of CPU this way, against
more than 11 minutes before it was stopped.
