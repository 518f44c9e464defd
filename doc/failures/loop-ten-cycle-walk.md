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
| lock run's free-running detuning at its V_Ctrl (`tr_lock_detune_start_mhz`) | +12.6 MHz |
| retard that holds it (`tr_lock_needed_rad`) against the curve's retard peak | 0.417 rad against 0.482 rad |
| pulse's distance from the zero at the zero's slope (`tr_lock_zero_shift_ps`) | -31.0 ps |
| settling run's end against the model's equilibrium (`settle_eq_err_ps`) | -90.8 ps |

The trim search and the tracker put the pump's null where the sampler's reading flips, 21 ps from
the restoring zero. To hold the tank's crossing there, the tracking loop detunes the tank until
injection's phase correction matches, which takes 12.6 MHz and 0.42 rad a period, close to the
curve's retard peak of 0.48 rad. The model reaches that state only while the logic's tracker keeps
moving the code (the same mechanism as doc/failures/model-locked-drift.md, whose LOCKED drift is
16.3 MHz here), so its pump still delivers 4.3 fC a cycle. The transistor runs hold the code, and
their pump delivered +3 to +10 fC a cycle, which raised V_Ctrl by 1 to 1.7 mV a cycle. The detuning
then passed what the retard peak holds, and the feedback walked 64 ps in ten cycles. The settling
run, which also holds the code, ended 91 ps from the model's equilibrium at zero detuning, where
the transistor pump's null with that code and the phase response meet.

A second, smaller term was in the bench. The oscillator's fit deck drives vctl from a source, and
the whole IP ran 2.11 MHz faster at the same V_Ctrl (`top_free_detune_mhz`, its free run read over
12 to 22 ns), so the transistor runs needed 0.07 rad a period more retard than the model gave them.
That alone put the run's need at 0.46 rad, on the flat top of the curve.

The rule that judged the runs looked at the first counted cycle only, which a run started at that
state passes whether or not the loop then holds it.

## Fix
- The loop bench judges each ten-cycle run over every counted cycle (doc/loop_bench.md, "In lock"),
  and a run not in lock prints none of its count, sign, dj, power or model figures. Those rows then
  fail at the point and stand in `signoff/pending` with the walk's figures.
- The model and the settling run take the band's refit moved to the whole IP's free-running
  frequency at the lock point. By hand at tt 200 MHz this brought the model's equilibrium V_Ctrl
  from 0.7536 to 0.7507 V, and the lock run's detuning from the model's 12.6 MHz plus the deck's
  2.1 MHz to 12.6 MHz. The lock run still walked (-7.4 to -71.3 ps), since the sampler's error
  remains.
- Not fixed here: the sampler must follow the restoring zero (open item inj-sampler), so that the
  pump's null lies where injection holds the tank without detuning it. Until then the model's
  equilibrium carries the sampler's offset, and the runs that start from it walk where that offset
  needs more than the curve's peak.
