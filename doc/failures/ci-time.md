# The whole CI run outgrew CI's limit

## Seen
CI stopped the run of the commit before this note at its limit of 120 minutes, inside `signoff
run`. The same `.ci/run` on a clean clone here took 99 minutes on one commit and over 100 on the
next, with ngspice at 82 to 86 % of a core.

## Cause
The loop bench runs nine times (three corners at 192 and 200 MHz, and the three plain corners
for the model rows), each about 50 minutes: six oscillator fits of 16 ns, a free run of the whole
IP, a settling run of 1 us at 15 ms a step (49288 steps at tt, 200 MHz) and a ten-cycle run of the
whole IP at 100 steps an oscillator cycle (39652 steps at about 40 ms each). With inj (two threads
for about an hour), ten long jobs shared 8 cores in two waves. In each whole-IP step, loading the
transistor models took 72 % of the time and factoring the matrix 16 %.

## Fix
Runs made here on the schematic at tt and 200 MHz, from the fits of the last whole run, with up
to five runs on the 8 cores at a time:
- KLU solves the matrix: a free run of the whole IP took 266 s against 313 s, with the feedback
  phase within 0.1 ps.
- The oscillator fits run 12 ns and read the frequency from 6 ns: 0.24 MHz from the 16 ns fit.
- The settling run is two runs. The first (0.3 us) starts with the model's feedback 20 ps
  after the reference's source edge; the second (0.4 us) starts at the phase where the first ended with C1
  and V_Ctrl back at the model's lock point, so most of the tail that the first leaves in C1 is gone.
  14682 and 19463 steps against 49288 for the 1 us run, and a spread of 0.11 ps against
  1.04 ps; a second run of 0.3 us left 1.6 ps.
- The ten-cycle run takes 50 steps an oscillator cycle, as the fits do: 20438 steps against
  39652. trap's warping is then the same in the fit and on the transistors; steps that shrink
  at edges can move one oscillator cycle by at most about 0.2 ps a reference cycle.
- The inj bench runs its first three detunings (0 and +-5 MHz) at once, where it ran two and
  then one, so it needs four rounds of runs at the slow corner instead of five.
A settling run at reltol 1e-3 was tried and dropped: the reference's crossings at the PFD moved
by up to 5 ps from step to step, and the spread read 5.45 ps.

The whole `.ci/run` on a clean clone of commit bc59779 then took 69 minutes here (exit 0,
SIGNOFF OPEN), with a loop run by hand on the machine beside it for its first 37 minutes, and on
commit c1d71aa 67 minutes, with one beside it for its first 37. The
specification's aim of 30 minutes is still not met; it stands as an open item (ci-time).

## Seen again, with the blocks bench
A clean-clone `make test` here on commit 9ef58b0 took 112 minutes (435 minutes of CPU) without
the blocks bench, and failed: the loop run at ss and 192 MHz stopped at its 110-minute limit
inside its free run (doc/failures/loop-free-run-op.md). Each loop point ran its ngspice runs one
at a time, so the last points ran on a few cores while the rest of the machine idled. The inj
bench took 74 minutes of CPU, and one blocks point (tt, 192 MHz, the loop bench's block runs
alone) 30 minutes of CPU over 24 runs.

## Fix
A loop or blocks point now runs up to three ngspice processes side by side (the oscillator fits
with the filter and edge runs, the phase response with the pump and the free run, and the
settling run with the transistor runs), and logs the CPU time of every run and its total. The
free run's initial point converges at every point. The blocks bench is back in the CI run,
listed after the loop and inj benches. The frequency-step transistor run stays out.

The clean-clone `.ci/run` of commit 4e91cdc then took 79 minutes here (608 minutes of CPU) and
ended SIGNOFF OPEN. The aims of 30 and 75 minutes are not met. The benches' ngspice CPU time, as
each logged it in that run:

| Bench | Points | CPU a point (min) |
|---|---|---|
| loop | tt, ss, ff at 192 and 200 MHz | 49.4 to 55.8 |
| blocks | the same | 26.2 to 29.3 |
| inj | ss, qw = 12 | 74.5 |
| vco | tt, ss, ff | 9.4 to 9.5 |
| pump | tt, ss, ff | 4.6 to 6.4 |
| logic | one | under 1 |

The last points to start were blocks runs, which signoff queued behind the loop runs, so the
last ten minutes or so ran on a few cores.

## With the frequency-step run
Each loop point now also runs the frequency-step transistor run beside the ten-cycle run. The
clean-clone `.ci/run` of commit 41b00ea took 72 minutes here (555 minutes of CPU) and ended
SIGNOFF OPEN with both planted faults caught. The benches' ngspice CPU time, as each logged it:

| Bench | Points | CPU a point (min) |
|---|---|---|
| loop | tt, ss, ff at 192 and 200 MHz | 46.4 to 57.4 |
| blocks | the same | 22.2 to 27.1 |
| inj | ss, qw = 12 | 56.8 |
| vco | tt, ss, ff | 6.9 to 7.1 |
| pump | tt, ss, ff | 4.3 to 5.9 |
| logic | one | under 1 |

The inj bench took 57 minutes of CPU against 75 in the run of 4e91cdc, with the same cells; the
cause of that difference was not looked into. The 75 minutes planned for this stage are met in
this run, and the specification's aim of 30 minutes is not (ci-time).

The next clean-clone run, of commit 3586a32, made the same ngspice runs (it adds only two model
calls at each blocks point) and took 83 minutes here (641 minutes of CPU), with every run's CPU
time 10 to 20 % above the run of 41b00ea (loop 55.4 to 65.8, blocks 25.7 to 29.2, inj 67.7, vco
7.9 to 8.2, pump 5.5 to 6.5 minutes a point). The cause of the spread between the two runs was
not looked into; the 75 minutes planned for this stage are not met in the second run.

## Over the limit again with the drawn core
The clean-clone CI run of commit 936afa1 (extracted core, settling run of 0.8 us) took 83 minutes
by the record of that run, against the 75 minutes planned for this stage; the loop bench took 61
to 65 and the blocks bench 25 to 30 minutes of CPU a point in the run before it. The blocks
bench repeated at each point every block run that the loop bench makes there.

## Fix
The two benches share their block runs at each point (doc/loop_bench.md): the first to start makes
them and records their figures under `build/shared/`, and the other waits on the record's lock and
reads it. `signoff sim` of the loop and blocks benches side by side at tt and at ff, 200 MHz, read
the record once each (the loop bench had made 22.7 and 21.0 minutes of CPU of block runs there),
and the blocks bench then made no ngspice run of its own.

## After the fix
The clean-clone `.ci/run` of commit 2390845 took 66 minutes here (490 minutes of CPU) and ended
SIGNOFF OPEN for the IP and SIGNOFF PASS for the core, with every planted fault caught. The
benches' ngspice CPU time, as each logged it:

| Bench | Points | CPU a point (min) |
|---|---|---|
| loop | tt, ss, ff at 192 and 200 MHz | 56.4 to 62.1, of which the block runs 24.3 to 29.8 |
| blocks | the same | none: each read the loop bench's record at its point |
| inj | ss, qw = 12 | 69.4 |
| vco | tt, ss, ff | 7.5 to 7.7 |
| core (the core's configuration) | tt, ss, ff | 6.1 to 6.2 |
| pump | tt, ss, ff | 5.3 to 5.4 |
| logic | one | under 1 |

The 75 minutes planned for this stage are met; the specification's aim of 30 minutes is not
(ci-time).

## Each bench makes its own block runs
The shared record was a cache between benches, which the specification's check rules out, so the
loop and blocks benches each make their own block runs again, and the record, its folder and its
lock are gone. The clean-clone `.ci/run` of commit d1ab006, alone on the machine, took 47 minutes
(SIGNOFF OPEN for the IP, every failing row in pending; SIGNOFF PASS for the core). The sampler's
sweep then moved to the reference's own rate (doc/failures/inj-sampler-rate.md), which added
about 4.5 minutes of CPU at each loop and blocks point, and the clean-clone run of commit 0fd8e4d
took 84 minutes (439 minutes of CPU) with `make loop-sweep` on the same 8 cores throughout. The
benches' ngspice CPU time, as each logged it:

| Bench | Points | d1ab006 (min a point) | 0fd8e4d (min a point) |
|---|---|---|---|
| loop | tt, ss, ff at 192 and 200 MHz | 30.2 to 34.7 | 37.6 to 42.7 |
| blocks | the same | 13.7 to 15.7 | 19.0 to 21.6 |
| inj | ss, qw = 12 | 35.7 | 39.0 |
| vco | tt, ss, ff | 4.2 to 4.3 | 4.5 to 4.6 |
| core (the core's configuration) | tt, ss, ff | 3.4 | 3.7 to 3.8 |
| pump | tt, ss, ff | 2.5 to 3.0 | 2.6 to 3.0 |
| logic | one | under 1 | under 1 |

The second run's figures for the benches whose decks did not change (inj at ss runs no sampler
sweep, since its phase response has no restoring zero; vco, core, pump) are 3 to 12 % above the
first's, which is what sharing the cores cost them. The first run's total CPU time was not
recorded. Both runs are within the 100 minutes set for this stage; the specification's aim of
30 minutes is not met (ci-time).

## Past the limit with the ten-cycle runs started in lock
CI stopped the run of commit c0fd1fb at its limit of 120 minutes, inside `make signoff`, which
runs both configurations side by side. The same `.ci/run` on a clean clone here took 137
minutes (839 minutes of ngspice CPU for the IP's configuration, 16 for the core's; whether other
work shared the machine in that run was not recorded). The benches' ngspice CPU in that run, as
`doc/ci_time.py` reads it from the run folders:

| Bench | Points | ngspice runs a point | CPU a point (min) | CPU in all (min) | point's span (min) |
|---|---|---|---|---|---|
| loop | 6 | 30 to 31 | 52.6 to 66.6 | 348.0 | 49.1 to 63.2 |
| blocks | 6 | 26 to 27 | 28.1 to 36.1 | 189.3 | 30.5 to 41.6 |
| divider | 3 | 36 | 28.6 to 32.7 | 91.6 | 30.8 to 35.9 |
| inj | 1 | 27 | 67.9 | 67.9 | 43.2 |
| gate | 10 | 4 | 4.1 to 4.8 | 45.1 | 4.2 to 5.4 |
| gate under the planted clock-gate fault | 10 | 4 | 3.6 to 4.9 | 42.9 | 3.6 to 4.9 |
| vco | 3 | 18 | 7.7 to 8.0 | 23.6 | 14.7 to 15.3 |
| noise | 1 | 26 | 18.7 | 18.7 | 17.1 |
| pump | 3 | 11 | 3.9 to 4.4 | 12.3 | 5.4 to 7.6 |

## Cause
Every pulse position of the phase response and of the divider bench had a run of its own, each
with 7 ns of start-up before a pulse that is read within 5 ns, and each band's curve three runs,
each with 6 ns of start-up. The loop bench also made the run of one pulse at the restoring zero,
whose figures the blocks bench prints as well. The planted clock-gate fault's ten samples ran two
at a time, since signoff gives each of the three faults a third of the cores, and each sample's
tuning ran its three runs one after the other. The flow, last in signoff's queue, ran alone on
two threads for its last 11 minutes.

## Fix
See doc/ci_time.md for the cuts and the figures before and after them.
