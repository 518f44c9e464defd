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
- **after**: commit 254c7b3, alone on the machine: 100 minutes from the start of `.ci/run` to its end (exit 2).

## Where the time goes

`doc/ci_time.py` reads each point's logged ngspice CPU and its span, from its first deck written
to its last log written, out of the run folders that signoff leaves. A point's span is the longest
chain of runs that it waited for on the shared machine; no point can end sooner than its own chain.

Before (commit c0fd1fb):

| Bench | Points | ngspice runs a point | ngspice CPU a point (min) | CPU in all (min) | point's span (min) |
|---|---|---|---|---|---|
| blocks | 6 | 26 to 27 | 28.1 to 36.1 | 189.3 | 30.5 to 41.6 |
| divider | 3 | 36 | 28.6 to 32.7 | 91.6 | 30.8 to 35.9 |
| gate | 10 | 4 | 4.1 to 4.8 | 45.1 | 4.2 to 5.4 |
| inj | 1 | 27 | 67.9 | 67.9 | 43.2 |
| loop | 6 | 30 to 31 | 52.6 to 66.6 | 348.0 | 49.1 to 63.2 |
| noise | 1 | 26 | 18.7 | 18.7 | 17.1 |
| pump | 3 | 11 | 3.9 to 4.4 | 12.3 | 5.4 to 7.6 |
| vco | 3 | 18 | 7.7 to 8.0 | 23.6 | 14.7 to 15.3 |
| clk_gate_latch_phase: gate | 10 | 4 | 3.6 to 4.9 | 42.9 | 3.6 to 4.9 |
| core (the core's configuration) | 3 | 12 | 5.1 to 5.4 | 15.9 | 10.3 to 11.1 |

ngspice CPU in all (this configuration): 839 minutes; first deck to last log: 137 minutes; the core's configuration added 16 minutes of CPU

After (commit 254c7b3, alone on the machine, `.ci/run` exit 2, 100 minutes from start to end):

| Bench | Points | ngspice runs a point | ngspice CPU a point (min) | CPU in all (min) | point's span (min) |
|---|---|---|---|---|---|
| blocks | 6 | 18 to 19 | 17.5 to 24.0 | 121.4 | 29.3 to 42.1 |
| divider | 3 | 20 | 21.2 to 23.3 | 66.8 | 33.3 to 36.6 |
| gate | 10 | 4 | 4.0 to 4.4 | 41.7 | 5.9 to 8.4 |
| inj | 1 | 19 | 59.8 | 59.8 | 56.9 |
| loop | 6 | 25 to 26 | 46.2 to 54.7 | 301.1 | 63.2 to 74.6 |
| noise | 1 | 22 | 15.6 | 15.6 | 19.7 |
| pump | 3 | 11 | 3.5 to 3.6 | 10.6 | 7.9 to 8.3 |
| vco | 3 | 18 | 7.3 to 7.6 | 22.3 | 21.4 to 21.9 |
| clk_gate_latch_phase: gate | 10 | 4 | 3.2 to 3.8 | 34.5 | 2.9 to 3.3 |
| core (the core's configuration) | 3 | 12 | 4.8 to 5.1 | 14.8 | 13.2 to 14.5 |

ngspice CPU in all (this configuration): 674 minutes; first deck to last log: 99 minutes; the core's configuration added 15 minutes of CPU

The chain of a loop point is the longest: two oscillator runs (one a band, side by side), up to
three refit runs one after the other, the phase response's free run, its runs of two pulses, the
sampler's one or two sweeps of a reference period a read, the free run of the whole IP with Q
retiming where the equilibrium takes it, then the settling run beside the three ten-cycle runs.
The whole run cannot end before signoff's last queued bench, the flow, has had its own 11 minutes,
and the faults' copies run after the rows: the clock-gate fault's ten gate samples ran two at a
time on 8 job slots, four at a time on twelve.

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
| signoff on twelve job slots (`make signoff`), where it took one a core: it counts each point as one core, so the loop points waited 13 to 21 minutes behind the first benches, and it gives each of the three planted faults a third of its slots, so the clock-gate fault's ten gate samples ran two at a time on an otherwise idle machine | all | none (wall time only; every bench's runs are the same) | none |

## Not met

The run of commit 254c7b3 is neither within 50 minutes nor within 400 minutes of ngspice CPU (the
table above: 100 minutes, 689 minutes of CPU). The cut took the blocks bench from 28.1 to 36.1
minutes of CPU a point to 17.5 to 24.0, the divider bench from 28.6 to 32.7 a corner to 21.2 to
23.3, the inj bench from 67.9 to 59.8, the noise bench from 18.7 to 15.6 and the loop bench, back
to sixteen positions, from 52.6 to 66.6 to 46.2 to 54.7. That run ended SIGNOFF FAIL: at tt and
200 MHz the early run started 5.01 ps from the model's equilibrium against the bench's 5 ps, so
correction_sign got no figure there, and signoff refused pending rows under the stretch rows' keys
and under half_rate_count, now met at every point; the pending list was mended after it.

The ten-cycle runs, the settling run, the mismatch samples, the corners, the reference ends and the
planted faults are not cut, and no run takes a coarser step. At the costs above the loop bench's
ten-cycle and settling runs alone take about 27 to 30 minutes of CPU a point (160 to 180 in all),
and the gate bench's twenty samples (ten of them under the planted fault) about 80, so 400
minutes leave about 150 for every block run of the loop and blocks benches at twelve points and
for the inj, divider, noise, vco, pump and core benches, which took about 400 after the cut. The
next cuts would be block runs that both the loop and the blocks bench make at the same point, which
the rule that benches share no results keeps, and the inj bench's hold runs (eight runs of 20
reference periods, 41 minutes of CPU at ss), each of which must pull in from a free-running tank.

## Every figure before and after

doc/ci_figures.md (written by `doc/ci_compare.py` from the two runs' folders) holds every figure
that a bench printed at every CI point in both runs, side by side. The figures that moved, and
why:

- **Phase response** (loop, blocks, inj, noise): the second pulse of each run lands where the
  first moved the tank, so the curve is sampled at other positions. The zeros, their slopes
  (`prc_beta`, a line through the four points about the zero), the peaks and the conduction's
  range are read from other points, and the sampler's sweep is placed about the zero so found.
  The first pulses read what the one-pulse runs read (to 0.001 rad at tt, 200 MHz, by hand).
- **The model and the transistor runs** (loop, blocks): the model's parameters take the new curve,
  the stepped fits (within 0.2 MHz) and, in the blocks bench, the divider's phase over three edges;
  its equilibrium, lock and relock times and the ten-cycle runs started from that equilibrium
  move with them: dj, lock_err, the counts at ss, the pump's net charge, power and the model's
  agreement. The loop bench's sixteen positions change its curve more than the blocks bench's
  eight.
- **Divider** (divider): the positions land within about 1 ps of the one-pulse runs' at tt, but the
  coarse curve that finds the zero is sampled at other points, so at ss and ff the positions about
  the zero and the edges lost there move.
- **Noise** (noise): the slope at the restoring zero moves with the curve's points (0.088 to 0.062
  by hand at ss), and the corner of the locked spectrum, the locked phase noise and rj with it.
- **Unchanged by design**: the vco, pump, gate, logic and flow benches make the same runs; their
  figures should be the same, and doc/ci_figures.md shows whether they are.
