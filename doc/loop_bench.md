# Loop bench

The `loop` bench closes the whole loop in two runs, as the specification allows where one
transistor run would take longer than 30 minutes a corner. The settling run keeps the PFD, the
pump, the filter, the reference receiver, the pulse generator and the bias as transistors and
replaces the oscillator and the dividers by a phase-domain model fitted at the corner. The
ten-cycle run is the whole IP on transistors (`benches/assembly/bacrys_top.spice`), started at the
state that the settling run reached. The bench is `benches/loop.py`, run by signoff at every
corner and reference frequency, and by `make run` at tt.

## Fits at the corner

Every fit is made by the bench's own short transistor runs, since benches share no results.

| Fit | Run | Deck |
|---|---|---|
| Band and V_Ctrl at 32 f_ref, K_vco and its curvature | oscillator with its tank loads (divider with converters, output buffer into the PHY load, pulse generator), both bands at the window's ends, then two steps toward the target | `loop_osc.sp` |
| Tank phase held by injection, beta | the same deck with the reference on, six reference cycles | `loop_osc.sp` |
| Divider phase, feedback edges | the whole IP with the reference held low | `loop_top.sp` |
| Injection rate and neutral phase of the model | the settling deck with the pump off and the model's tank probed | `loop_settle.sp` |

The model's excess phase (node `xph`, in oscillator cycles) integrates the fitted frequency less
32 f_ref. While the pulse generator's switch gate (`xinj.g`) is above 0.7 V the phase is pulled
toward the tank's nearest zero crossing with a sinusoidal law, whose rate and offset are set so
that the model reproduces the transistors' locked phase and beta. The feedback edge comes where
the phase, less the fitted divider phase, reaches a multiple of 32.

## Runs

The trim code is chosen so that the phase that injection holds and the pump's nominal balance
point (code times 6 ps, feedback earlier) agree. The settling run then starts at the lock point
with a phase error of 0.1 oscillator cycles, injection on, and runs 80 reference cycles. It
prints `lock_err_ps`, the spread of the reference-to-feedback phase over the last ten cycles, and
`settle_drift_ps`, the change of its mean from the ten cycles before.

The ten-cycle run starts the oscillator from a kick, with V_Ctrl and the filter at the settled
state, and starts the reference so that its third edge comes 20 ps later than the settled phase
asks. The pump is enabled after the second edge, when the PFD has left the state of the free
run, and injection from the third edge on. The run prints the oscillator cycles in each of the
ten reference cycles (`tr_count`, the worst), `tr_sign` (1 where the pump's charge in the first
cycle, less the mean of the last six, slows the oscillator), `dj_ps` (time-interval error of the
tank's rising crossings folded over a reference period, from the fourth counted cycle on),
`power_mw` (supply power of the whole IP over the ten cycles) and `tr_net_charge_fc` (the mean
net pump charge a cycle over the last six). Every run logs its time steps and CPU time.

The ten-cycle run uses 100 time steps an oscillator cycle, and the fits 50.
