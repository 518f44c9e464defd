# Ten-cycle runs that pass the first-cycle test and walk off

## Seen
In the clean-clone CI run here of commit 254c7b3 (extracted core), every lock run's first counted
cycle lay within 5 ps of the model's equilibrium, so the bench printed its lock figures. Read cycle
by cycle (the bench's log of the feedback against the nearest reference edge), three of the six
runs did not hold:

| Point | Feedback after the reference, cycles 0 to 9 (ps) |
|---|---|
| tt 192 MHz | -34.2 ... -29.0 (the 20 ps step relaxing) |
| tt 200 MHz | -26.8, -39.3, -54.9, -66.8, -74.2, -83.8, -89.3, -95.4, -102.7, -111.5 |
| ss 192 MHz | -56.8 ... -126.5, about 7 ps a cycle away |
| ss 200 MHz | -27.8, 292.9, 909.9, ... the divider slips |
| ff 192 MHz | -35.4 ... -17.8 (relaxing) |
| ff 200 MHz | -8.1 ... +10.1 (relaxing) |

The tank counted 32 cycles in each period at tt 200 MHz, and the pump's charge stayed between
-4.2 and +3.9 fC a cycle, but the feedback walked 85 ps away in ten cycles. dj (9.5 ps), the
counts, the sign and the power printed from that run were therefore not locked figures.

## Cause
The runs start from the model's equilibrium, and at tt 200 MHz that state is no steady state.
The loop bench by hand at tt 200 MHz (extracted core, with the bench of commit 7ad32cc before
its last two prints were added) gave what each run needs. The model's net charge comes from
`bacrys_model equilibrium` run by hand on that run's parameter file, and the settling run's
distance from its printed end (-102.58 ps) less the equilibrium's offset (-11.79 ps); the bench
now prints both.

| Figure | Value |
|---|---|
| sampler's error from the restoring zero (`sampler_err_ps`) | +20.95 ps |
| model's equilibrium: V_Ctrl against the refit's lock point | 0.7507 V against 0.7341 V |
| pump's net charge in the model's equilibrium (`model_eq_net_charge_fc`) | +4.34 fC a cycle |
| lock run's free-running detuning at its first and last cycles' V_Ctrl (`tr_lock_detune_start_mhz`, `tr_lock_detune_end_mhz`) | +12.6 and +13.3 MHz |
| retard a period that holds the last (`tr_lock_needed_rad`) against the curve's retard peak | 0.417 rad against 0.482 rad |
| pulse's distance from the zero at the zero's slope (`tr_lock_zero_shift_ps`) | -31.0 ps |
| settling run's end against the model's equilibrium (`settle_eq_err_ps`) | -90.8 ps |

The trim search and the tracker put the pump's null where the sampler's reading flips, 21 ps from
the restoring zero. To hold the tank's crossing there, the tracking loop detunes the tank until
injection's phase correction matches, which takes 12.6 to 13.3 MHz and, at 13.3 MHz, 0.42 rad a period, close to the
curve's retard peak of 0.48 rad. The model reaches that state only while the logic's tracker keeps
moving the code (the same mechanism as doc/failures/model-locked-drift.md, whose LOCKED drift is
16.3 MHz here), so its pump still delivers 4.3 fC a cycle. The transistor runs hold the code, and
their pump delivered +3 to +10 fC a cycle, which raised V_Ctrl by 1 to 1.7 mV a cycle. The detuning
then passed what the retard peak holds, and the feedback walked 64 ps in ten cycles. The settling
run, which also holds the code, ended 91 ps from the model's equilibrium at zero detuning, where
the transistor pump's null with that code and the phase response meet.

A second, smaller term was in the bench. The whole IP ran 2.11 MHz faster than the oscillator's fit
deck at the same V_Ctrl. The two differ in that the deck drives vctl from a source where the whole
IP drives it from the filter, and loads the I and Q clocks with capacitors where the whole IP has
the gate and the feedback divider; which of these makes the 2.11 MHz was not traced (`top_free_detune_mhz`, its free run read over
12 to 22 ns), so the transistor runs needed 0.07 rad a period more retard than the model gave them.
That alone put the run's need at 0.46 rad, on the flat top of the curve.

The rule that judged the runs looked at the first counted cycle only, which a run started at that
state passes whether or not the loop then holds it.

## At the six points
The loop bench with the fix below, in the clean-clone CI run here of commit cf33222 (extracted
core, the oscillator and dividers of the settling run in the model), printed each term at every
point. "Needed" is the retard (-) or advance (+) a period that holds the lock run's free-running
detuning at its last cycle (`tr_lock_needed_rad`); "peak" is the phase response's peak on that side.

| Point | sampler_err_ps | top_free_detune_mhz | Model's equilibrium (ps) | Lock run, cycle 0 to 9 (ps) | tr_eq_err_ps | Detuning at cycles 0 and 9 (MHz) | Needed at cycle 9 against peak (rad) | Pump at cycle 9 (fC) | model_eq_net_charge_fc | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 192 MHz | +13.91 | +2.03 | -10.91 | -11.91 to +38.77 | +49.69 | -1.87, -1.00 | +0.033 against +0.132 | -8.21 | -0.15 | walks: last four span 15.77 ps |
| tt 200 MHz | +20.95 | +2.11 | -11.79 | -7.39 to -71.32 | -59.53 | +12.62, +13.27 | -0.417 against -0.482 | +1.52 | +4.34 | walks: last four span 28.50 ps |
| ss 192 MHz | +367.98 (two flips) | +1.48 | -116.86 | -116.73 to -139.35 | -22.49 | +15.48, +8.53 | -0.279 against -0.513 | +9.95 | +2.17 | settles, first cycle 22.62 ps from last |
| ss 200 MHz | +372.85 (two flips) | +1.94 | -45.57 | -41.97, then slips | -180.49 | +13.51, +215.6 (slipped) | (slipped) | +347.64 | -0.03 | counts 32 and 14 on cycle 0, 33 on cycles 3, 6 and 8 |
| ff 192 MHz | -2.00 | +2.69 | -15.03 | -15.51 to -8.10 | +6.94 | +4.51, +3.64 | -0.119 against -0.777 | -1.04 | -0.03 | settles, first cycle 7.41 ps from last |
| ff 200 MHz | +0.24 | +1.61 | +12.68 | +11.30 to +19.20 | +6.52 | +1.93, +4.07 | -0.128 against -0.533 | +3.90 | -0.11 | settles, first cycle 7.89 ps from last |

One waveform was read by hand: the tt 200 MHz lock run's data (`top_lock.txt` of that run's loop
folder), with a few lines of NumPy outside the project rather than the measure program. The
feedback's rising crossings at 0.6 V against the nearest reference edge gave -7.39, -7.63, -9.54,
-13.38, -19.51, -29.92, -42.82, -56.46, -65.67 and -71.32 ps, the bench's own figures, and -75.60 ps
on the edge after the last counted cycle. The tank's mean period over the run was 156.036 ps, 0.14 %
short of T_ref/32 (the tank about 8.7 MHz fast while injected), and its peak differential swing
stayed at 0.952 to 0.954 V. Counted between reference edges, cycle 3 gave 33 tank cycles and
cycle 4 gave 17 I-clock edges, because the walk carried a crossing across a reference edge; between the
bench's boundaries, half a tank period from the lock point's crossings, every cycle counts 32 and
16, as printed.

A second waveform was read by hand from the final clean-clone CI run (commit b2591cb): the
ff 192 MHz lock run, with all three of its traces. Read at VDD/2 (0.63 V at ff), the feedback came
-15.51, -13.06, -11.41, -10.31, -9.58, -10.75, -9.56, -8.83, -8.37 and -8.10 ps after the reference
(then -7.85 ps on the next edge), the bench's own figures. Every period held 32 tank cycles, counted
both between the reference edges and between boundaries half a tank period before them, and 16
I-clock edges between boundaries one tank period before them, and the tank's peak differential swing stayed at 1.076 to 1.078 V. The pump's charge a
period, read from the log's filter voltages with the bench's filter at ff (C1 54.06 pF, C2 with the
varactors 2.93 pF), was +0.11, -0.04, -0.33, -0.49, -1.18, -0.26, -0.63, -0.79, -0.93 and -1.04 fC,
the bench's own figures. The run settles, but its first cycle lies 7.41 ps from its last, so it is
not in lock by the rule and gives no figure.

What each term did:

- **ff.** The 35 to 36 ps between the model's equilibrium and the transistors' lock point in the
  run of commit c3561b3 fell to 6.5 and 6.9 ps once the model took the whole IP's free-running
  frequency (2.69 and 1.61 MHz above the fit deck's at the same V_Ctrl). The sampler errs by only
  -2.00 and +0.24 ps there. The rest was not traced to a term: the runs end with the transistor
  pump still delivering -1.0 and +3.9 fC a cycle (the model's equilibrium: -0.03 and -0.11 fC),
  so after ten cycles they have not reached the tracking loop's own steady state, and their first
  cycle lies 7.4 and 7.9 ps from their last against the rule's 5 ps.
- **tt 200 MHz.** As traced above: the sampler's +20.95 ps puts the pump's null where holding the
  tank needs 0.417 rad of retard against a 0.482 rad peak, and the walk runs on from there.
- **tt 192 MHz.** The tank needs only 0.033 rad of advance against a 0.132 rad peak, yet the
  feedback moves 2 to 9 ps a cycle later from the first cycle on, and the pump follows with -8 fC
  a cycle. The sampler errs by +13.91 ps. Why the advance side does not hold this run was not
  traced; the phase response's advance side is the weak one at every point (inj-beta-energy,
  inj-prc-ss), which the core's conversion and the branch must mend.
- **ss.** The sampler's sweep reads two flips, so its error (368 and 373 ps) is no measurement
  (inj-sampler), and the model's equilibrium carries it: at 192 MHz the run starts 15.5 MHz from
  32 f_ref and settles 22.5 ps away with the pump still delivering +10 fC a cycle. At 200 MHz the
  divider slips after the pulses (divider_through_pulse 6 at ss), the feedback moves by whole
  I-clock periods and the pump runs away; tr_eq_err_ps there measures the slip, not an equilibrium.
- **The fit deck's read window** (0.87 MHz low at ss, doc/failures/vco-unsettled-reads.md) no
  longer enters: the model's frequency at the lock point is the whole IP's own free run.
- **correction_sign's start.** The 4.9 ps by which the early run's first cycle missed the model's
  equilibrium appeared when the phase response went to sixteen positions and the sampler took its
  fine sweep; which of the two moved it was not traced. The early run is now judged against the
  lock run's lock point, not against the model's equilibrium, so that offset no longer decides its
  verdict.

## Fix
- The loop bench judges each ten-cycle run over every counted cycle (doc/loop_bench.md, "In lock"),
  and a run not in lock prints none of its count, sign, dj, power or model figures. Those rows then
  fail at the point and stand in `signoff/pending` with the walk's figures.
- The model and the settling run take the band's refit moved to the whole IP's free-running
  frequency at the lock point. By hand at tt 200 MHz this brought the model's equilibrium V_Ctrl
  from 0.7536 to 0.7507 V, and the lock run's free-running detuning at its first cycle from 14.7 MHz
  (the model's 12.6 MHz and the deck's 2.1 MHz) to 12.6 MHz. The lock run still walked (-7.4 to -71.3 ps), since the sampler's error
  remains.
- Not fixed here: the sampler must follow the restoring zero (open item inj-sampler), so that the
  pump's null lies where injection holds the tank without detuning it. Until then the model's
  equilibrium carries the sampler's offset, and the runs that start from it walk where that offset
  needs more than the curve's peak.
