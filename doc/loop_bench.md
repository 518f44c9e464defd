# Loop bench

The `loop` bench closes the whole loop in two runs, as the specification allows where one
transistor run would take longer than 30 minutes a corner. The settling run keeps the PFD, the
pump, the filter, the bias, the reference receiver and the pulse generator as transistors and
replaces the oscillator and the dividers by a phase-domain model fitted at the corner. The
ten-cycle run is the whole IP on transistors (`benches/assembly/bacrys_top.spice`), started at
the state that the settling run reached. The bench is `benches/loop.py`. signoff runs it at every
corner and reference frequency, and `make run` runs it at tt.

## Fits at the corner

Every fit comes from the bench's own short transistor runs, since benches share no results.

| Fit | Run | Deck |
|---|---|---|
| Band, V_Ctrl at 32 f_ref, K_vco and its curvature | oscillator with its tank loads (divider with converters, output buffer into the PHY load, pulse generator), both bands at the ends of the 0.15 V to VDD - 0.15 V window, then two interpolation steps toward the target | `loop_osc.sp` |
| Divider phase and feedback edges | the whole IP at the lock point with the reference held low | `loop_top.sp` |

The band is the one that puts the lock point nearest mid-rail. `pol` is 1 where K_vco is
negative (band 0), so that UP raises the frequency in both bands.

## Settling run

The model's excess phase (node `xph`, in oscillator cycles) integrates the fitted frequency
less 32 f_ref, and a feedback edge comes where the phase, less the fitted divider phase, reaches
a multiple of 32. The model also holds an injection term, a sinusoidal pull toward the tank's
zero crossing while the switch gate (`xinj.g`) is on, but its rate is zero in this bench. Each
pulse of the first-cut pulse generator retards the tank by a near-fixed phase as well, which the
model does not hold yet, so the settling run is the tracking loop alone with injection off (the
ACQ state) at trim code 8.

The run starts at the lock point with the model's feedback 20 ps after the reference source's
first edge, which comes a quarter period after the start, so that neither clock sits on an edge
at the operating point. The bench reads the model's phase and V_Ctrl back from the initial
transient solution in the log and stops when they differ from the presets. The pump is enabled
and the missing-edge latch re-armed 20 ns after the start. The run lasts 1 us (192 or 200
reference cycles) and prints `lock_err_ps` (the spread of the reference-to-feedback phase over
the last ten cycles) and `settle_drift_ps` (the change of its mean from the ten cycles before).

The phase at the PFD starts 200 to 300 ps from where the loop settles: the reference reaches the
PFD through the receiver, and the pump's own imbalance sets the settled offset (see
`signoff/pending`, pump-offset). The filter's zero at about 380 kHz leaves a slow tail after the
first overshoot, so the spread over ten cycles is mostly the tail's drift. In settling runs made
here from the last whole run's fits (schematic, tt and ss at 200 MHz), the spread was 3.1 and
4.2 ps after 0.5 us and 1.0 and 1.5 ps after 1 us.

## Ten-cycle run

The oscillator starts from a kick, with V_Ctrl and the filter at the settled state, and the
reference starts so that its third edge comes 20 ps later than the settled phase asks. The pump
is enabled after the second edge, when the PFD has left the state of the free run, and injection
acts from the third edge on. The run prints:

| Figure | Meaning |
|---|---|
| `tr_count` | oscillator cycles in a reference cycle, the one furthest from 32 over ten cycles |
| `tr_sign` | 1 where the pump's charge in the first cycle, less the mean of the last six, slows the oscillator |
| `dj_ps` | time-interval error of the tank's rising crossings folded over a reference period, from the fourth counted cycle on |
| `power_mw` | supply power of the whole IP over the ten cycles |
| `tr_net_charge_fc` | the pump's mean net charge a cycle over the last six |

Each whole-IP run stops when V_Ctrl in its initial transient solution differs from the preset
by more than 1 mV. The ten-cycle run uses 100 time steps an oscillator cycle, and the fits 50.
Every run logs its time steps and CPU time.
