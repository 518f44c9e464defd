# Loop bench

The loop bench, `benches/loop.py`, measures every block at the corner, writes the loop model's
parameter file, runs the model for the tracking loop's bandwidth and phase margin, the lock time
and the relock time, and goes on to the closed loop: a settling run with injection on and three
ten-cycle runs of the whole IP on transistors, which it judges in lock cycle by cycle and compares
with the model. signoff runs it at every corner and at both ends of the reference range, and `make
run` runs it at tt. It replaces the earlier pair of a blocks bench and a loop bench, which made the
same block runs twice at every point.

Every run of a point is made in one band, the band that the logic takes there, decided once
from both bands' free-running fits before any phase response or sampler run feeds the model.
`bacrys_model count` runs the logic from reset through its band count on the fits alone, and the
bench takes that band where its fit reaches 32 f_ref inside the pump's window, else the other
band, since TRIM then times out and takes the other band once. Each band's refit about its lock
point keeps the mid-rail point, where the count reads the fit, so the count takes the same band
from the refit as from the free-running fits. `bacrys_model band` then runs the logic from reset
to the enabling of injection on the point's parameters, and the bench stops when it, the model's
lock from reset or its equilibrium ends in another band. Earlier the bench made the runs in a
guessed band and asked the model, and at 196 MHz, where band 0's count lies at the split, each
band's runs led the model to the other one (doc/failures/loop-band-count-split.md).

Inside one run, up to three ngspice processes go side by side (`LOOP_WORKERS`, default 3): the
two oscillator runs of the fits (one a band) with the filter and edge runs, then the phase
response's runs with the pump and the free run of the whole IP, then the settling run with the
transistor runs. Each run writes its own data file, logs its time steps and CPU time, and the
bench logs the total CPU time of its ngspice runs at the end.

## Block runs

| Fit | Run | Deck |
|---|---|---|
| Both bands | oscillator with its tank loads (divider with converters, output buffer into the PHY load, pulse generator), one run a band with V_Ctrl at 0.15 V, then stepped to mid-rail and to VDD - 0.15 V; a parabola through each band's three points | `loop_osc.sp` |
| Lock point | the logic's band (above), refitted about its lock point from up to three more runs there, until the parabola's root is within 5 mV of the last run | `loop_osc.sp` |
| Varactors' load on vctl | a 50 mV step of V_Ctrl after the frequency window of each refit run, its charge read over whole tank cycles | `loop_osc.sp` |
| Filter | the filter's admittance at 1 kHz (C1 + C2) and 100 MHz (R and C2) at the corner | inline AC run |
| Receiver and pulse | reference source edge to the PFD's input, to the switch gate's rise, and the gate pulse width, with the tank nodes at VDD and the receiver loaded by the PFD, the pulse generator and the divider's hold flop | inline transient |
| Phase response | `benches/prc.py` at the lock point at 50 steps a cycle, sixteen pulse positions two to a run (doc/inj_sizing.md), whose curve the settling run, the equilibrium, the lock and the relock read between its points; the run of one pulse at the restoring zero, for the energy, ring and conversion figures, is made by the inj bench at ss and not here | `inj_top.sp` |
| Sampler | `benches/prc.py` at the lock point with the switch off and the reference a clock at f_ref: nine reads 9 ps apart about the restoring zero, then nine 2 ps apart about the flip that the first sweep found, and where those read one value throughout, nine more one window further toward the flip, judged together with them (doc/failures/inj-sampler-rate.md, loop-sampler-fine-miss.md) | `inj_top.sp` |
| Pump | `pump.characterise`: current, net charge with coincident edges, trim step, reset width, lock window | pump decks |
| Divider phase | the whole IP at the lock point with the reference held low: the feedback edge against the tank's rising crossing, over 22 ns (four feedback edges, of which the ten-cycle runs are placed by those after 11 ns) | `loop_top.sp` |
| Whole IP's frequency | the same free run's tank over 12 to 22 ns; the model and the settling run take the band's refit moved to it at the lock point, since the two ran 2.11 MHz apart at tt 200 MHz at the same V_Ctrl (the fit deck drives vctl from a source and loads the I and Q clocks with capacitors; which difference makes the offset was not traced, doc/failures/loop-ten-cycle-walk.md); printed as `top_free_detune_mhz` | `loop_top.sp` |

A band's curve is one run: its first value is read from 6 to 12 ns, and each step of V_Ctrl (over
0.5 ns) is followed by 2 ns unread and a 6 ns read, 29 ns in all against 36 ns for three runs of
12 ns. Each refit run lasts 12 ns before its charge step and its frequency is read from 6 to 12 ns. The model's C2 is the
filter's C2 plus the varactors' load. The model's sampler instant (`t_smp`) is where the
sampler's reading flips, the restoring zero's crossing plus the sampler's measured error, which
lies 22 to 72 ps before its clock edge (doc/failures/inj-sampler-rate.md). Where the phase response has no restoring zero, or the
sampler's first sweep finds no flip, its clock edge is written. The
phase response carries the tank's period where it was taken (`prc_period`).
The parameter file is `model.params` in the run folder, and `model/README.md` defines its keys.

## Model figures

The model (`build/bin/bacrys_model`) prints the tracking loop's crossover and phase margin at the
lock point with injection off (`ftl_bw_mhz`, `ftl_pm_deg`), the time from reset to gate open as
the slower of a start in the right band and a start in the wrong one (`lock_us`), and the time
from the reference's return to gate open as the slowest over the return phase and a second
dropout (`relock_us`). It also holds the logic in LOCKED for 50 us from lock (`bacrys_model
locked`) and prints the free-running offset from 32 f_ref with the largest magnitude over that
span (`locked_offset_mhz`, budget 3 MHz either way) and whether LOCKED held with the gate open
throughout (`locked_held`). No row judges these two.

The model's pump delivers I_cp at every pulse width, but the pump's own walk at the lock point
(the runs that give `qoff` and `lock_window`) delivers more charge over the first 20 ps either
side of coincident edges. The bench prints that gain (`pfd_gain`, the mean of the late
and early first steps over I_cp) and the same linear loop with I_cp scaled by it
(`ftl_bw_pump_gain_mhz`, `ftl_pm_pump_gain_deg`). No row judges these three; they show how far
the model's bandwidth is from the transistors' small-signal gain (open item pump-gain).

## Settling run

The settling run keeps the PFD, the pump, the filter, the bias, the reference receiver and the
pulse generator as transistors, and replaces the oscillator and the dividers by a phase-domain
model fitted at the corner (`loop_settle.sp`). Its excess phase (node `xph`, in oscillator cycles)
integrates the fitted frequency less 32 f_ref. While the switch gate is on, injection adds the
measured phase response, divided over the gate pulse and read at the pulse's start position:
node `xhold` follows `xph` with a 0.25 ns lag while the gate is off and holds while it is on,
and the pulse starts a fixed time (the edge run's reference-to-pulse delay) after each reference
edge, which falls on a whole number of nominal cycles. An earlier form read the table at the
moving phase over the pulse, which averaged it over 0.6 of a cycle and cut its peaks
(doc/failures/loop-settle-prc-smear.md). A kit capacitor of the measured size stands in for the
varactors' load on vctl.

The run starts at the model's injection-on equilibrium (`bacrys_model equilibrium`): its trim
code, retiming bit, V_Ctrl and C1, with the feedback 20 ps later than the equilibrium's offset
at the PFD. Injection is on before the first reference edge, since the equilibrium holds the
tank with it, and the pump is enabled 20 ns in; the run
lasts 0.8 us (0.4 us left the extracted core at tt and 200 MHz unsettled;
doc/failures/loop-settle-length.md). It prints `lock_err_ps` (the spread of the reference-to-feedback phase over its last
ten cycles) and `settle_drift_ps` (the change of its mean from the ten cycles before).

## Transistor runs

Each run is the whole IP (`benches/assembly/bacrys_top.spice`), started with the oscillator from
a kick and V_Ctrl, C1, the code and the retiming bit at the model's equilibrium. The feedback
stages start in one fixed state in every run of the deck (`.ic` on their floating nodes), so the
free run and the ten-cycle runs divide from the same tank cycle
(doc/failures/loop-divider-start-state.md). The reference is placed from the feedback edges of
the free run, moved by the fitted frequency's difference between the free run's V_Ctrl and the
equilibrium's, so that its third edge meets the feedback at the equilibrium's offset less the
run's phase step, and the pump and injection start before that edge.

| Run | Reference | Figures |
|---|---|---|
| `top_lock` | at the equilibrium, ten cycles counted, injection off for the fifth cycle as LOCKED's skipped pulse | `tr_count` (the tank's cycles in the counted cycle furthest from 32), `tr_half_count` (the CMOS I clock's rising edges in the counted cycle furthest from 16), `tr_fb_cycles` (the tank's cycles in the feedback period furthest from 32), `dj_ps` (time-interval error of the tank's rising crossings against a grid of T_ref/32 tied to each reference edge, each period's mean removed, folded over the periods from the fourth cycle on, so the skipped cycle and the one after it are in and a tank off frequency reads its ramp), `power_mw`, `tr_net_charge_fc` (the pump's mean net charge a cycle from the fourth cycle on) |
| `top_early` | 20 ps early, ten cycles counted | `tr_sign` (1 where the first cycle's charge, lock run less phase-step run, slows the oscillator), and the phase step compared cycle by cycle with the model's `step --phase` |
| `top_step` | 0.2 MHz faster from the first counted edge, ten cycles counted | the frequency step, compared cycle by cycle with the model's `step --freq` |

### In lock

Each run logs every counted cycle's feedback edge against the nearest reference edge at the PFD,
its tank cycles and I-clock edges, the pump's charge and V_Ctrl. The cycles are counted between
boundaries placed half a tank period before the lock point's tank crossings, and one tank period
before its I-clock edges, both taken from the lock run's last cycle (`measure count --shift
--each`). Boundaries at the reference edges would count 31 or 33 in a correct stepped run whose
crossing lies within the step of an edge.

A run is judged in lock by these rules, and its verdict is printed with the reason
(`tr_lock_in_lock`, `tr_phase_step_in_lock`, `tr_freq_step_in_lock`):

| Run | In lock when |
|---|---|
| lock run | every cycle counts 32 tank cycles and 16 I-clock edges, its last four cycles lie within 3 ps of each other, and its first cycle lies within 5 ps of its last |
| phase-step and frequency-step runs | every cycle counts 32 and 16, and the distance from the lock point grows by at most 2 ps from one cycle to the next and ends below its start; a run that starts within 5 ps of the lock point may instead stay within 5 ps of it throughout, since a run that starts on the lock point cannot end below its start |

The lock run's last cycle is the transistors' lock point. Its distance from the model's
equilibrium is printed as `tr_eq_err_ps`, and its first cycle's as `tr_start_err_ps`. A stepped
run is judged only against a lock run in lock. The lock run gives its counts, dj, power and net
charge only when it is in lock, the sign needs the phase-step run in lock too, and each model
comparison needs its step run in lock. Power is a figure of the lock run alone, so a point whose
lock run is not in lock has no power figure. These rules say that a run is in lock, not that
injection holds it against a detuning, which inj_hold judges.

For each run the bench also prints why it may walk: the tank's free-running frequency at the
run's first and last V_Ctrl from the band's own refit, less 32 f_ref (`tr_RUN_detune_start_mhz`,
`tr_RUN_detune_end_mhz`), the phase a period that injection must supply to hold that detuning
(`tr_RUN_needed_rad`, positive for an advance), the phase response's peak on that side
(`tr_RUN_peak_rad`), and how far from the restoring zero the pulse must sit to give it at the
zero's slope, as a move of the feedback against the reference (`tr_RUN_zero_shift_ps`). A run
whose needed phase exceeds the peak cannot be held by injection and walks at the rate of the
difference.

The I clock may gain or lose an edge in a period where the tank gains or loses a cycle. Where its
count lies outside what the tank's count allows, the log calls it a divider fault, not jitter.

The model runs the same phase and frequency steps from its equilibrium with the logic's outputs
held at the whole code and the same pulse skipped in the phase step (`bacrys_model step`), and `bacrys_model compare` prints
`model_phase_err_pct` and `model_freq_err_pct`, the largest difference of the tank's crossing a
cycle as a share of the step. The transistor runs take 50 steps an oscillator cycle, as the fits
do, so that trap's frequency warping is the same in the fit and on the transistors.
`make loop-fine` repeats `top_lock` at 200 steps a cycle at tt. On commit
9ef58b0 at tt and 200 MHz it gave dj 176.1 ps, a count of 28 and a correction sign of 1, against
14.6 ps, 33 and 0 at 50 steps a cycle in the CI-equivalent run, and a frequency-step error of
2119 % (schematic). Neither run is in lock, so the figures differ with the step
(doc/failures/loop-ten-cycle-steps.md). Every deck solves with KLU, and every run logs its time steps and CPU time.
