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
| Band, V_Ctrl at 32 f_ref, K_vco and its curvature | oscillator with its tank loads (divider with converters, output buffer into the PHY load, pulse generator), both bands at the ends of the 0.15 V to VDD - 0.15 V window, then two interpolation steps toward the target; a parabola through the three points nearest, and the lock point moved onto its root of 32 f_ref; each run lasts 12 ns and the frequency is read from 6 ns | `loop_osc.sp` |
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

The settling is two runs of the same deck. The first starts at the lock point with the model's
feedback 20 ps after the reference source's first edge, which comes a quarter period after the
start (the driver passes that time to the deck as `tfirst`), so that neither clock sits on an
edge at the operating point. It lasts 0.3 us. The second starts at the model phase where the
first ended, with C1 and V_Ctrl back at the model's lock point (v0, where it runs at 32 f_ref), and lasts
0.4 us. Both last whole reference periods, so a phase at the end of one is a phase at the start of the next. The bench
reads the model's phase and V_Ctrl back from each run's initial transient solution and stops when
they differ from the presets. The pump is enabled and the missing-edge latch re-armed 20 ns after
each start. The second run prints `lock_err_ps` (the spread of the reference-to-feedback phase
over its last ten cycles) and `settle_drift_ps` (the change of its mean from the ten cycles
before).

Why two runs: the phase at the PFD starts 200 to 300 ps from where the loop settles, since the
reference reaches the PFD through the receiver and the pump's own imbalance sets the settled
offset (see `signoff/pending`, pump-offset). The charge that C1 takes on the way leaves a slow
tail from the filter's zero at about 380 kHz. In a single run of 1 us, as the bench made before
the split (schematic, tt, 200 MHz), the spread over the last ten cycles was 1.04 ps and the phase was still
about 11 ps from where a longer settling put it. The first run of the two ends some tens of ps
from the settled phase (41 ps at tt and 53 ps at ss, 200 MHz); the second, with C1 reset, has
only that much to take up, and read a spread of 0.11 ps after 0.4 us in a run made here from the
same fits (0.3 us left 1.6 ps). The reset must be to the model's own root of 32 f_ref: with the
lock point from a linear interpolation, V_Ctrl at ff and 192 MHz settled 1.3 mV from it and the
spread was 0.83 ps (doc/failures/loop-lock-point-root.md). In the whole run on commit c1d71aa
the spread was 0.01 to 0.15 ps at every corner and both reference frequencies. A run at reltol
1e-3 was tried and dropped: the reference's crossings at the PFD moved by up to 5 ps from step
to step.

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
by more than 1 mV. The fits, the free run and the ten-cycle run take 50 time steps an oscillator
cycle, so trap's frequency warping (about -0.13 %) is the same in the fitted model and on the
transistors. The tool notes advise 200 for jitter: at 50, the steps that shrink at the reference's
and the pulses' edges can move an oscillator cycle by at most about 0.13 % of its 156 ps, 0.2 ps
a reference cycle, which is 5 % of the dj limit. CI's time sets the choice (see
`doc/failures/ci-time.md`); dj is to be confirmed at 200 steps a cycle once it nears its limit.
Every deck solves with KLU. Every run logs its time steps and CPU time.
