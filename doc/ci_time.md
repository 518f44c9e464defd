# CI time

The specification aims the CI run at 30 minutes (its Check section); the plan allows at most 50
minutes on a clean clone alone on 8 cores and at most 400 minutes of ngspice CPU in all ("Benches
and rows"), and past 120 minutes a run does not land. This note gives where a run's time goes, what
was cut, and every figure before and after the cut.

Two clean-clone runs of `.ci/run` here are compared:

- **before**: commit c0fd1fb, 137 minutes from the first deck to the last log (839 minutes of
  ngspice CPU for the IP's configuration and 16 for the core's). Whether other work shared the
  machine in that run was not recorded; its CPU a point is 10 to 40 % above the same benches' in
  the run of commit d0e7936 and in runs by hand alone.
- **after**: AFTER_RUN

## Where the time goes

`doc/ci_time.py` reads each point's logged ngspice CPU and its span, from its first deck written
to its last log written, out of the run folders that signoff leaves. A point's span is the longest
chain of runs that it waited for on the shared machine; no point can end sooner than its own chain.

BEFORE_TABLE

AFTER_TABLE

The chain of a loop point is the longest: two oscillator runs (one a band, side by side), up to
three refit runs one after the other, the phase response's free run, its runs of two pulses, the
sampler's one or two sweeps of a reference period a read, the free run of the whole IP with Q
retiming where the equilibrium takes it, then the settling run beside the three ten-cycle runs.
The whole run cannot end before signoff's last queued bench, the flow, has had its own 11 minutes,
and the faults' copies run after the rows, the clock-gate fault's ten gate samples two at a time.

## The cuts

| Cut | Benches | Saved (CPU a point, by hand at the points named) | Figures it moves |
|---|---|---|---|
| The phase response's positions two to a run, each read against a lattice through the run's own crossings before its edge (`measure shift --anchor`), where each position had a run with its own 7 ns start-up | loop, blocks, inj, noise | blocks at tt 200 MHz: 8 runs of 12.9 ns (393 s) to 4 of 19.4 ns; inj at ss: 16 runs to 8 | the second pulse of each run lands where the first moved the tank, up to 12 ps from its aim, so the curve is sampled at other points: the zeros, slopes and peaks read between them move (below) |
| The loop bench back to sixteen positions, two to a run, where it took eight one-pulse runs | loop | costs 8 runs of 19.4 ns against 8 of 12.9 ns | with eight positions two to a run lock_err at ss 200 MHz read 11.9 ps against 2.9 ps; sixteen closes the open item loop-prc-positions |
| The run of one pulse at the restoring zero made by the blocks bench alone, which prints its figures; the loop bench printed the same | loop | one run of 12.9 ns | pulse_energy_pct, envelope_ring_pct and prc_ampm_rad are no longer printed by the loop bench |
| Each band's curve in one run, V_Ctrl stepped, where each value had a run of 12 ns | loop, blocks | 72 ns of oscillator runs to 58 ns | the curve's points move by up to 0.2 MHz (tt, 200 MHz) |
| The blocks bench's free run of the whole IP 14.6 ns, where it ran 22 ns; it reads only the divider's phase | blocks | 7128 steps (178 s) to 4751 (112 s) at tt 200 MHz | the divider's phase is the mean over three feedback edges, not four: 18.98 ps against 18.90 ps at tt 200 MHz |
| The divider bench's positions two to a run, the second placed by the coarse curve's shift at the first | divider | 36 runs to 20 at tt; 21.8 minutes of CPU by hand at tt | the positions land within 1.1 ps of the one-pulse runs' at tt; lost_edges unchanged there |
| The gate bench's tuning on two threads, its first two runs side by side | gate | none (wall time only) | none |
| The flow on four threads | flow | none (wall time only) | none: route, antenna, slack and DRC figures identical by hand |

## Not met

CUTS_RESULT

## Every figure before and after

doc/ci_figures.md (written by `doc/ci_compare.py` from the two runs' folders) holds every figure
that a bench printed at every CI point in both runs, side by side. The figures that moved, and
why:

CHANGES
