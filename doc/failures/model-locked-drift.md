# Loop model: the locked loop walks to the hold range's edge at 200 MHz

## Seen
In the clean-clone CI run of commit 2390845 the loop bench at ff and 200 MHz printed no
model_phase_err_pct or model_freq_err_pct: `bacrys_model equilibrium` stopped with "the loop did
not reach LOCKED from reset", although the blocks bench's `lock` on the same parameters read
7.48 us. That message covered every step of the equilibrium's search; the model now names the step
that fails, and at this point it is "the loop left LOCKED in the 8000 cycles after it".

The model was run here, outside the benches, on the parameter files that the CI run's loop bench
wrote (fitted to the extracted core at each point), with a trace of the tank every reference cycle
after lock. Figures below are from the model.
- ff, 200 MHz: locked at 6.11 us with the trim code at 2 to 3 and the free-running frequency
  3.2 MHz below 32 f_ref. While LOCKED, V_Ctrl fell from 0.867 to 0.840 V and the free-running
  offset grew to -24.8 MHz over 9 us, with the feedback 17 to 35 ps after the reference at the
  PFD and the trim code still at 2 to 3. At 15.15 us the tank slipped one cycle (feedback at
  181 ps, outside the 110 ps lock window), and after 16 logic clocks the logic left LOCKED for
  BAND. With the pump's offset charge set to 0 in the file the same walk came (to -20 MHz by
  11 us) and the loop left LOCKED at 16.6 us.
- tt, 200 MHz: the same walk, to -24.5 MHz by 11 us, then a slip; the lock window held across it,
  and the free-running offset swung between -25 and +40 MHz for the rest of the 8000 cycles. The
  equilibrium that the loop bench took there is a point on that cycle (net charge -6.0 fC a
  cycle, against under 1 fC at the other points).
- ff 192 MHz and ss 200 MHz: the offset settled at -12.4 and -7.0 MHz with the feedback 68 and
  37 ps before the reference.

## Cause
Not found. The walk is slow (V_Ctrl moves about 7 mV a microsecond at first) and the trim code
does not move with it, so the sampler, which sets the trim in LOCKED, reads the tank as on its
null while the tracking loop drives it off. The sampler's error from the phase response's zero at
these points (3.7 and 6.1 ps in the blocks bench), as a phase times the curve's slope once a
reference cycle, accounts for 4 to 5 MHz of offset, not 25.
The transistor settling run lasts 0.8 us, too short to show a walk of this rate, so the lock rows
do not see it.

## Fix
None yet; the open item loop-locked-drift in signoff/pending holds it. No bound changed.
