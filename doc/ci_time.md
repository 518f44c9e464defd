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
  figures should be the same, and doc/ci_figures.md shows whether they are. (The vco bench was
  changed after that run; see below.)

## Where the CPU goes, by kind of run

`doc/ci_time.py --kinds` adds up the CPU that each bench logged for each of its runs, by kind of
run (a run's name without the numbers that tell runs of one kind apart). From the run of commit
254c7b3 (the loop and blocks benches are one script, `benches/loop.py`; `prc` is a run of two
phase-response positions, `osc_b` a refit of the oscillator about its lock point, `top_*` a run of
the whole IP on transistors, `settle` the settling run):

| Bench | Kind of run | Runs | ngspice CPU (min) | Share |
|---|---|---|---|---|
| loop | prc | 48 | 54.3 | 8.1 % |
| inj | inj | 8 | 44.9 | 6.7 % |
| loop | top_step | 6 | 43.8 | 6.5 % |
| loop | top_lock | 6 | 43.7 | 6.5 % |
| divider | div | 36 | 42.9 | 6.4 % |
| loop | settle | 6 | 33.6 | 5.0 % |
| gate | gate | 10 | 27.8 | 4.1 % |
| blocks | prc | 24 | 25.4 | 3.8 % |
| clk_gate_latch_phase: gate | gate | 10 | 22.4 | 3.3 % |
| loop | osc_b_curve | 12 | 21.9 | 3.3 % |
| loop | prc_sampler | 6 | 21.7 | 3.2 % |
| blocks | prc_sampler | 6 | 21.4 | 3.2 % |
| blocks | osc_b_curve | 12 | 18.7 | 2.8 % |
| divider | div_coarse | 12 | 15.8 | 2.3 % |
| loop | top_free_b | 6 | 15.4 | 2.3 % |
| loop | osc_b | 16 | 15.4 | 2.3 % |
| vco | vco_b | 36 | 15.1 | 2.2 % |
| loop | prc_sampler_fine | 4 | 15.0 | 2.2 % |
| loop | top_early | 6 | 14.4 | 2.1 % |
| gate | div_tune | 30 | 14.0 | 2.1 % |
| blocks | osc_b | 16 | 14.0 | 2.1 % |
| clk_gate_latch_phase: gate | div_tune | 30 | 12.2 | 1.8 % |
| blocks | top_free_b | 6 | 10.9 | 1.6 % |
| blocks | prc_sampler_fine | 3 | 10.2 | 1.5 % |
| inj | prc | 8 | 9.9 | 1.5 % |
| loop | top_free_q | 2 | 5.2 | 0.8 % |
| divider | div_tune | 9 | 5.1 | 0.8 % |
| loop | pump_walk_late_pol | 6 | 4.6 | 0.7 % |
| blocks | pump_walk_late_pol | 6 | 4.6 | 0.7 % |
| noise | noise_prc | 4 | 4.6 | 0.7 % |
| blocks | prc_zero | 6 | 4.5 | 0.7 % |
| blocks | prc_free | 6 | 4.5 | 0.7 % |
| loop | pump_walk_early_pol | 6 | 4.5 | 0.7 % |
| loop | prc_free | 6 | 4.5 | 0.7 % |
| vco | vco_ampm | 12 | 4.4 | 0.7 % |
| blocks | pump_walk_early_pol | 6 | 4.4 | 0.7 % |
| pump | pump_walk_late_pol | 12 | 4.2 | 0.6 % |
| noise | noise_base | 1 | 3.6 | 0.5 % |
| noise | noise_kicks | 1 | 3.4 | 0.5 % |
| inj | prc_sampler | 1 | 3.4 | 0.5 % |
| divider | div_free | 3 | 2.9 | 0.4 % |
| vco | vco_lock | 6 | 2.8 | 0.4 % |
| pump | pump_walk_early_pol | 3 | 2.3 | 0.3 % |
| pump | pump_stop | 12 | 2.2 | 0.3 % |
| loop | edges | 6 | 2.0 | 0.3 % |
| noise | noise_point | 12 | 2.0 | 0.3 % |
| blocks | edges | 6 | 1.7 | 0.3 % |
| pump | pump_spur | 3 | 1.4 | 0.2 % |
| noise | noise_tune | 3 | 1.3 | 0.2 % |
| blocks | pump_dc | 6 | 1.1 | 0.2 % |
| loop | pump_dc | 6 | 1.0 | 0.2 % |
| inj | prc_free | 1 | 0.9 | 0.1 % |
| noise | prc_free | 1 | 0.8 | 0.1 % |
| inj | prc_zero | 1 | 0.7 | 0.1 % |
| pump | pump_dc | 3 | 0.5 | 0.1 % |
| loop | filter | 6 | 0.0 | 0.0 % |
| blocks | filter | 6 | 0.0 | 0.0 % |

ngspice CPU in all: 674 minutes

`doc/ci_time.py --busy 5` gives the ngspice runs live every five minutes of the same run, each from
its deck written to its log written:

| Minute | ngspice runs live | by bench |
|---|---|---|
| 0 | 1 | vco 1 |
| 5 | 20 | divider 3, inj 4, loop 10, vco 3 |
| 10 | 15 | divider 6, inj 1, loop 5, vco 3 |
| 15 | 28 | divider 6, inj 1, loop 18, vco 3 |
| 20 | 22 | divider 6, inj 1, loop 12, vco 3 |
| 25 | 25 | blocks 2, divider 6, inj 4, loop 12, noise 1 |
| 30 | 21 | blocks 1, divider 6, inj 4, loop 7, noise 3 |
| 35 | 24 | blocks 6, divider 3, inj 4, loop 8, noise 3 |
| 40 | 23 | blocks 5, inj 4, loop 11, noise 3 |
| 45 | 20 | blocks 6, inj 4, loop 10 |
| 50 | 32 | blocks 13, inj 4, loop 15 |
| 55 | 33 | blocks 13, inj 4, loop 16 |
| 60 | 24 | blocks 8, loop 16 |
| 65 | 19 | blocks 5, loop 12, pump 2 |
| 70 | 19 | blocks 4, gate 4, loop 8, pump 3 |
| 75 | 17 | blocks 3, gate 9, loop 4, pump 1 |
| 80 | 8 | blocks 2, gate 3, loop 3 |
| 85 | 2 | blocks 1, loop 1 |
| 90 | 8 | faults 8 |
| 95 | 4 | faults 4 |

From minute 5 to minute 78 the 8 cores had 15 to 33 ngspice runs to share, so they were full; the
run's 100 minutes are its 689 minutes of ngspice CPU over 8 cores (86 minutes) plus the tails.
After minute 78 the last blocks and loop points ran on a few cores beside the flow, which signoff
queues last and which took 13 minutes on four threads (minute 77 to 90), and the planted faults'
copies ran after the rows (minute 90 to 99).

## Why 50 minutes is out of reach under the project's rules

400 minutes of ngspice CPU is 50 minutes of 8 cores that are busy from the first minute to the
last, before the build, the unit tests, the flow and the faults' copies. The kinds of run above,
grouped by what they are for (minutes of ngspice CPU in the run of 254c7b3):

| Group | Kinds | CPU (min) | What fixes it |
|---|---|---|---|
| Ten-cycle and settling runs | top_lock, top_step, top_early, settle | 135.5 | Rows lock, cycle_count, half_rate_count, correction_sign, dj, power and the model rows at six points; 50 steps an oscillator cycle, ten cycles |
| Gate samples | gate, div_tune (rows and the planted fault's copy) | 76.4 | The specification's ten mismatch samples at ss, and the planted fault clk_gate_latch_phase, which signoff runs on ten more |
| Phase-response positions | prc (loop, blocks, inj), noise_prc | 94.2 | Sixteen positions where the loop's lock_err reads them (eight read 11.9 ps against 2.9 at ss 200 MHz), eight for the blocks bench's model, sixteen for inj |
| Sampler sweeps | prc_sampler, prc_sampler_fine | 71.7 | The sampler's error from the zero, which the model's sampler instant takes at every point |
| Oscillator fits | osc_b_curve, osc_b (loop, blocks) | 70.0 | Both bands' curves for the band the logic takes, and the lock point within 5 mV |
| Divider positions | div, div_coarse, div_tune, div_free | 66.7 | Row divider_through_pulse: sixteen positions within a quarter period of the zero, at three corners |
| Hold runs | inj | 44.9 | Row inj_hold: eight runs of twenty reference periods |
| Free runs of the whole IP | top_free_b, top_free_q | 31.5 | The feedback edges that place the ten-cycle runs' reference, and the divider's phase in the model |
| Pump | pump_* (loop, blocks, pump) | 30.8 | The pump's gain and offsets in the model; row spur |
| Oscillator bench | vco_* | 22.3 | Rows range_low, range_high, band_overlap, vco_stress |
| Noise bench, other runs | noise_base, noise_kicks, noise_point, noise_tune, prc_free | 11.1 | Rows rj and rj_stretch |
| Phase response's free and zero runs, edges | prc_free, prc_zero, edges | 18.8 | The positions' placement, the printed pulse figures, the receiver's and pulse generator's delays |

The first four groups take 378 minutes, and with the oscillator's fits 448, before the divider,
inj, pump, vco and noise benches' own runs. Each run there serves a row or a figure that the model
takes at its point, so what is left to cut is a change of method that moves judged figures:

- the blocks bench's 121 minutes, which repeat the loop bench's block runs at each point: the
  two benches shared them once (commit 2390845, 66 minutes), and the rule that benches share no
  results took that back; without them the run would still need about 550 minutes;
- the sampler's sweeps from a run of the pulse generator's sampler alone, fed from a source in
  place of the tank, which would read its error without the tank's own waveform, load and
  kickback; not tried;
- fewer phase-response positions in the loop bench, which moved lock_err at ss 200 MHz from 2.9
  to 11.9 ps.

Two cheaper ways to run the same runs were tried by hand and dropped:

- **Saving only the vectors that a run reads** (prc_00 of the loop bench at tt, 200 MHz, from the
  run of 254c7b3): 68.9 s of CPU with every vector saved, 74.5 s with the six that it reads, and
  the same measures to every printed digit; its memory fell from 281 to 48 MB. In a whole-IP run
  (top_lock at tt, 200 MHz) loading the transistor models took 984 of 1197 s (82 %), at 3.3 Newton
  iterations a step, so the time goes into the models and not into the output.
- **Starting every point at once** gains at most the tails above: the run is bound by its CPU.

The attempts on record, each a clean-clone `.ci/run` here (doc/failures/ci-time.md has the
causes and the fixes):

| Commit | What it changed | Minutes | ngspice CPU (min) |
|---|---|---|---|
| bc59779 | KLU; fits of 12 ns; the settling run in two; ten-cycle runs at 50 steps a cycle; inj's first three detunings at once | 69 | not logged |
| 4e91cdc | The blocks bench back in CI; three ngspice runs at once at a point | 79 | 608 |
| 41b00ea | The frequency-step run added | 72 | 555 |
| 3586a32 | The same runs as 41b00ea | 83 | 641 |
| 2390845 | The loop and blocks benches shared their block runs | 66 | 490 |
| c0fd1fb | No shared runs; the extracted core, the gate's mismatch samples, the divider and noise benches | 137 | 855 |
| 254c7b3 | The cut above | 100 | 689 |

None met 50 minutes. The specification's aim of 30 minutes and the plan's 50 minutes and 400
minutes of ngspice CPU stand as the open item ci-time, with the figures of the last run.

## The oscillator bench's sweeps in one run

After the run of 254c7b3 the vco bench makes each band's sweep of six values in one run, V_Ctrl
stepped, and reads every run from 11.5 ns after its kick: the one-value runs, read from 5.5 ns,
were 3.3 MHz from the settled frequency at ss (doc/failures/vco-unsettled-reads.md, which gives
every figure that moved). The clean-clone CI run here of commit 7f294db, alone on the machine,
then took 98 minutes (exit 0; SIGNOFF OPEN for the IP, SIGNOFF PASS for the core), with 671
minutes of ngspice CPU for the IP's configuration and 9 for the core's, against 674 and 15 in the
run of 254c7b3. `doc/ci_compare.py` over the two runs' folders finds 607 figures, of which the
only ones that differ are the vco bench's, each equal to the run by hand given in that note, and
the gate and noise benches' own CPU prints; every other figure is the same to the printed digit.

A run's CPU time rises with the load on the machine: the vco bench took 5.4 to 5.8 minutes a corner
by hand alone and 7.0 to 7.6 in the CI run of 7f294db (7.3 to 7.6 for the old bench in the run of
254c7b3, and 4.4 minutes at tt for the old bench by hand alone, doc/design_note.md). Its lock
and conversion runs now run 6 ns longer, so the bench costs about the same as before, and the
core's configuration, which takes only the sweeps, fell from 4.8 to 5.1 to 3.0 to 3.1 minutes a
corner in CI. CPU figures compare only between runs made under the same load.

## One loop bench

The blocks bench made the same block runs as the loop bench at the same six points (the
oscillator's curves and refits, the phase response, the sampler's sweeps, the pump, the whole
IP's free run) and printed the tracking loop's rows from them with eight phase-response
positions. It is gone: the loop bench prints ftl_bw, ftl_pm, lock_time and relock_time from its
own runs, with sixteen positions, and the locked limits read those rows from it. Two clean-clone
runs of `.ci/run` here, each alone on the 8 cores, compare: commit c3561b3, the last with the
blocks bench (82 minutes; exit 2, because its copy of the locked limits no longer equals the lock,
with every bench run), and commit cf33222 (72 minutes; exit 0, SIGNOFF OPEN for the IP and
SIGNOFF PASS for the core). `doc/ci_time.py` over each run's folders:

Before (commit c3561b3):

| Bench | Points | ngspice runs a point | ngspice CPU a point (min) | CPU in all (min) | point's span (min) |
|---|---|---|---|---|---|
| blocks | 6 | 18 to 19 | 15.5 to 20.7 | 106.3 | 26.2 to 35.2 |
| divider | 3 | 20 | 16.1 to 17.8 | 50.5 | 25.0 to 27.3 |
| gate | 10 | 4 | 3.2 to 3.6 | 33.9 | 4.7 to 7.3 |
| inj | 1 | 19 | 45.7 | 45.7 | 44.7 |
| loop | 6 | 25 to 26 | 38.6 to 45.0 | 254.7 | 50.3 to 60.8 |
| noise | 1 | 22 | 11.3 | 11.3 | 14.2 |
| pump | 3 | 11 | 3.0 to 3.4 | 9.5 | 6.9 to 7.8 |
| vco | 3 | 8 | 5.9 to 6.2 | 18.2 | 16.8 to 18.1 |
| clk_gate_latch_phase: gate | 10 | 4 | 2.6 to 2.8 | 26.7 | 2.3 to 2.5 |
| core (the core's configuration) | 3 | 2 | 2.5 | 7.5 | 6.7 to 6.9 |

ngspice CPU in all (the IP's configuration): 557 minutes; first deck to last log: 81 minutes

After (commit cf33222):

| Bench | Points | ngspice runs a point | ngspice CPU a point (min) | CPU in all (min) | point's span (min) |
|---|---|---|---|---|---|
| divider | 3 | 20 | 16.2 to 18.2 | 51.2 | 25.2 to 27.7 |
| gate | 10 | 4 | 3.3 to 3.5 | 33.9 | 7.6 to 10.0 |
| inj | 1 | 19 | 48 | 48.0 | 42.4 |
| loop | 6 | 25 to 26 | 42.6 to 48.3 | 277.3 | 44.6 to 57.0 |
| noise | 1 | 22 | 12.1 | 12.1 | 13.6 |
| pump | 3 | 11 | 2.7 to 3.0 | 8.7 | 7.3 to 7.6 |
| vco | 3 | 8 | 6.3 to 6.6 | 19.3 | 18.3 to 19.2 |
| clk_gate_latch_phase: gate | 10 | 4 | 2.7 to 3.0 | 29.1 | 2.5 to 2.7 |
| core (the core's configuration) | 3 | 2 | 2.8 to 3.0 | 8.8 | 7.9 to 8.0 |

ngspice CPU in all (the IP's configuration): 480 minutes; first deck to last log: 71 minutes

The IP's CPU fell by 77 minutes (13.8 %). The loop bench's ten-cycle runs, summed over the six
points from each run's own CPU print:

| Run | c3561b3 (min) | cf33222 (min) |
|---|---|---|
| top_lock | 40.0 | 38.0 |
| top_step | 40.0 | 38.1 |
| top_early | 12.5 | 37.5 |
| settle | 30.4 | 29.4 |

The early run (the reference 20 ps early) counted one cycle, for the sign alone; it now counts
ten, so that it is judged in lock cycle by cycle and gives the phase step that the model is
compared with, and it took 25.0 minutes more. The other runs of the two benches moved by a few
per cent either way, as runs do with the machine's load (the oscillator curves 7.2 and 7.3 minutes
before, 8.0 and 8.1 after; the phase response's positions a few per cent lower). Without the
longer early run the IP's CPU would be 455 minutes, 18.3 % below.

Work still made twice inside the loop bench: the lock run and the frequency-step run start from the
same state and are the same run until the step, half a reference period before the first counted
cycle, about 14 of their 60 to 67 ns. By that share of simulated time (an estimate; the start-up
may cost more or less a nanosecond than the rest) it is about 8 of the step runs' 38.1 minutes over
the six points. ngspice starts each run from its own initial conditions, so sharing that start would
need a saved operating state carried into the second run; it was not tried.

The reference run of c3561b3 at the review, on 8 cores of another machine, took 73 minutes and 495
minutes of ngspice CPU for the IP, 91 of them the blocks bench's. Here the same commit took 557
and 106.3, so a CPU minute here is about 12 % longer; by that ratio the run of cf33222 would take
about 427 minutes there, 13.8 % below 495 (an estimate, not a run on that machine).

The clean-clone run here of commit b2591cb (documents, two scripts in doc/ that CI does not run and the pending
list's texts changed; alone on the 8 cores, 67 minutes, exit 0) printed the same 600 figures as the run of cf33222; only the
CPU prints differ. Its IP took 451 minutes of ngspice CPU against 480, so the same runs vary by
about 6 % between two runs alone, and the cut against c3561b3 lies between 13.8 and 19.0 %.

The tracking loop's rows moved with the bench (doc/loop_rows_compare.md, written by
`doc/ci_compare.py` from both runs' folders). The loop bench by hand at tt 200 MHz separated the
two terms, with its logs not kept: with sixteen positions and the fit deck's frequency, ftl_bw read
2.5865 MHz (as with eight), lock_us 7.2082 us and relock_us 1.3688 us; with the whole IP's
frequency taken into the model as well (doc/failures/loop-ten-cycle-walk.md), 2.5885 MHz,
7.2082 us and 1.3587 us, the figures of the CI run.

| Row | Move, c3561b3 to cf33222 | Cause |
|---|---|---|
| ftl_bw | -0.0304 to +0.0027 MHz; 3.1338 to 3.1365 MHz at ss 200 MHz, still over 3 | at tt 200 MHz by hand only the whole IP's frequency moved it (the lock point's V_Ctrl, where K_vco is read); the two terms were not separated at the other points |
| ftl_pm | -0.014 to +0.135 deg | as ftl_bw |
| lock_time | 8.1581 to 7.2082 us at tt 200 MHz, now met; 6.9077 to 6.8875 us at ss 200 MHz; the same to the printed digit at the other four | at tt 200 MHz by hand the sixteen positions alone moved it; at ss 200 MHz the two terms were not separated |
| relock_time | -0.1125 to +0.1447 us | at tt 200 MHz by hand +0.155 us with the sixteen positions and -0.010 us with the whole IP's frequency; not separated at the other points |
| locked_offset_mhz (no row; open item loop-locked-drift) | -2.94 to 18.68 MHz at tt 192 MHz, 6.09 to 16.27 MHz at tt 200 MHz, up to 1.04 MHz elsewhere | the same two terms, not separated; the model holds LOCKED where the sampler's reading flips (doc/failures/model-locked-drift.md) |

## The hold runs' end state

The inj bench's hold runs now print the phase and the amplitudes before and after every pulse,
start at the lock point that the phase response predicts, and run 12 reference periods where
they ran 20; a run whose walk is slowing is run again for 36 periods, and one that has not
stopped is never called held. In the clean-clone run here of commit d3b98d3 (alone on the
8 cores, 62 minutes, exit 0, SIGNOFF OPEN for the IP and SIGNOFF PASS for the core) no hold run
was run again, and the bench took 31.6 minutes of ngspice CPU against 48.0 in the run of cf33222
and 37.6 by hand at ss on the same core before the change (30.1 after it). The IP took 416
minutes against 480 and the core's configuration 7.2 against 8.8. `doc/ci_time.py` over the run's
folders:

| Bench | Points | ngspice runs a point | ngspice CPU a point (min) | CPU in all (min) | point's span (min) |
|---|---|---|---|---|---|
| divider | 3 | 20 | 14.3 to 16.1 | 45.4 | 21.8 to 24.2 |
| gate | 10 | 4 | 2.9 to 3.2 | 30.0 | 6.5 to 8.5 |
| inj | 1 | 19 | 31.6 | 31.6 | 29.7 |
| loop | 6 | 25 to 26 | 37.9 to 43.2 | 247.3 | 39.5 to 49.4 |
| noise | 1 | 22 | 10.8 | 10.8 | 12.8 |
| pump | 3 | 11 | 2.5 to 2.6 | 7.7 | 6.3 to 6.6 |
| vco | 3 | 8 | 5.2 to 5.6 | 16.2 | 14.9 to 16.4 |
| clk_gate_latch_phase: gate | 10 | 4 | 2.5 to 2.8 | 26.7 | 2.3 to 2.5 |
| core (the core's configuration) | 3 | 2 | 2.4 | 7.2 | 6.6 to 6.8 |

Every bench but inj makes the same runs as in the run of cf33222 and printed the same figures
(doc/hold_rows_compare.md), apart from the vco bench's conversion at 6.400 GHz at ff, now printed
with its sign (-0.025 MHz per %), and the inj bench's new envelope_tau_ns (0.650 ns). Their CPU
fell by 8 to 16 % with the same runs, so that part of the fall is the machine's variation between
runs. The phase response's time constant is computed from the amplitudes that the run at the zero
already read, so it costs no run. The vco bench's pulse, tried and taken out again, was to be paid
for by reading its conversion runs over 1.5 ns; neither change is in this run.

## The count bench and the divide-by-2's sizing

The count bench (doc/divider_count_bench.md) adds two runs of the whole IP at ff and 105 C. The
tune of the divider and gate benches now ends its free runs at 5.5 ns rather than 7 ns, which
took one tune run at tt from 12.6 to 10.3 s of ngspice CPU by hand (18 % less) and applies to its
69 runs in CI. Where the loop bench's fine sampler sweep reads one value throughout, one more
sampler run is made (doc/failures/loop-sampler-fine-miss.md), at tt 192 MHz in the runs below.
Two clean-clone runs of `.ci/run` here, each alone on the 8 cores:

- commit 6ba7ce6: 49.8 minutes (exit 2, SIGNOFF FAIL for the IP on lock_time at tt 192 MHz and on
  the pending row of lock, which nothing failed any longer), 338 minutes of ngspice CPU for the IP
  and 6 for the core;
- commit 3e72d1f, which adds the sampler's stepped sweep: 65.0 minutes (exit 0, SIGNOFF OPEN for
  the IP and SIGNOFF PASS for the core), 432 minutes of ngspice CPU for the IP and 8 for the core.

The two commits make the same runs but for the one stepped sampler run (2.3 minutes), so the other
92 minutes between them are the machine's variation between runs, as are most of the differences
from the run of d3b98d3 (62 minutes, 416 and 7). `doc/ci_time.py` over the run of 3e72d1f:

| Bench | Points | ngspice runs a point | ngspice CPU a point (min) | CPU in all (min) | point's span (min) |
|---|---|---|---|---|---|
| count | 1 | 2 | 8.6 | 8.6 | 11.9 |
| divider | 3 | 20 | 15.6 to 17.4 | 49.0 | 23.9 to 26.0 |
| gate | 10 | 4 | 2.3 to 2.7 | 24.7 | 5.3 to 7.3 |
| inj | 1 | 19 | 32.7 | 32.7 | 31.3 |
| loop | 6 | 25 to 26 | 36.5 to 45.8 | 253.3 | 39.7 to 51.9 |
| noise | 1 | 22 | 10.5 | 10.5 | 12.2 |
| pump | 3 | 11 | 2.2 to 2.4 | 6.9 | 5.1 to 6.2 |
| vco | 3 | 8 | 6.0 to 6.4 | 18.5 | 17.2 to 18.4 |
| clk_gate_latch_phase: gate | 10 | 4 | 2.4 to 3.5 | 27.9 | 2.1 to 3.1 |
| core (the core's configuration) | 3 | 2 | 2 | 6.0 | 5.4 to 5.6 |

Counted by work rather than by these totals, the change adds about 6.7 minutes of ngspice CPU:
the count bench's 8.6 minutes and the stepped sampler run's 2.3, less about 4.2 minutes that the
shorter tune runs save (their 69 runs took 19.0 minutes in the run of 3e72d1f, and would have
taken about 23.2 at 7 ns). The tune pays for about half of the count bench, and the rest is not
paid for inside any bench.

Every figure that the IP's benches printed in the runs of d3b98d3 and 3e72d1f stands side by side
in doc/divider_rows_compare.md. The divide-by-2's sizing moved the tank's load a little: the
bands rose by 4 to 6 MHz (6.098 GHz at ss against 6.092 at the bottom), the tank's lowest
amplitude by 1.8 to 2.8 %, and the stress margin at ff fell from 0.033 to 0.018 V. The divider row fell from 6
to 2 lost edges at ss. The lock row is now met at every point (4985 ps at ff 200 MHz before), and
the lock run at tt 200 MHz was in lock, which gives cycle_count, half_rate_count, dj and power
there. The gate bench's samples at ss moved either way, its shortest high or low time to 1.05 to
23.2 % from 10.0 to 26.8 %.

## The same runs on another day

The clean-clone runs of `.ci/run` here of commits 958fb77 and 485331e, each alone on the 8 cores,
made as many ngspice runs at each point as the run of 3e72d1f, on the same cells; the commits
between them rename a printed figure, share code between the benches and the studies, and change
documents. They took 94 and 98 minutes (exit 0, SIGNOFF OPEN for the IP and SIGNOFF PASS for the
core), with 618 and 662 minutes of ngspice CPU for the IP and 12 and 11 for the core. Every
figure that the IP's benches printed was the same in the three runs but the CPU times
(`doc/ci_compare.py` over the run folders, run by hand, its tables not committed). `doc/ci_time.py`
over the run of 958fb77 and, after the slash, of 485331e:

| Bench | Points | ngspice runs a point | ngspice CPU a point (min) | CPU in all (min) | point's span (min) |
|---|---|---|---|---|---|
| count | 1 | 2 | 12.4 / 14.1 | 12.4 / 14.1 | 16.6 / 19.5 |
| divider | 3 | 20 | 21.4 to 24.3 / 22.1 to 25.4 | 67.8 / 71.2 | 32.8 to 36.2 / 33.6 to 37.8 |
| gate | 10 | 4 | 3.8 to 4.2 / 4.5 to 5.1 | 40.5 / 48.1 | 8.9 to 11.3 / 10.0 to 13.5 |
| inj | 1 | 19 | 46.5 / 52.1 | 46.5 / 52.1 | 43.3 / 47.7 |
| loop | 6 | 25 to 26 | 54.0 to 64.2 / 61.8 to 67.4 | 358.9 / 388.3 | 58.1 to 74.3 / 64.8 to 81.4 |
| noise | 1 | 22 | 15.6 / 18.9 | 15.6 / 18.9 | 18.0 / 21.3 |
| pump | 3 | 11 | 3.3 to 3.6 / 4.1 to 4.5 | 10.5 / 12.9 | 8.2 to 9.4 / 9.9 to 11.4 |
| vco | 3 | 8 | 7.9 to 8.4 / 7.9 to 8.5 | 24.5 / 24.4 | 23.0 to 24.5 / 22.5 to 24.7 |
| clk_gate_latch_phase: gate | 10 | 4 | 3.8 to 4.6 / 3.0 to 3.5 | 41.7 / 31.9 | 3.5 to 4.2 / 2.8 to 3.2 |
| core (the core's configuration) | 3 | 2 | 3.8 to 4.0 / 3.7 to 3.9 | 11.6 / 11.4 | 10.3 to 11.2 / 10.1 to 10.6 |

Against the run of 3e72d1f the benches took 32 to 93 % more CPU (43 and 53 % for the IP in all)
for the same decks, job slots and figures. The likely cause is the host's speed on those days;
it was not measured. The slower run stayed 22 minutes inside the 120-minute limit of a CI run, a
margin that a machine with fewer cores would not keep; the plan's 50 minutes and 400 minutes of
ngspice CPU stay out of reach (open item ci-time).
