# Loop model

`bacrys_model` simulates the whole loop event by event around the Verilated `bacrys_ctrl`. The
oscillator, filter, pump, PFD, dividers, pulse generator and sampler are written as their
equations, and every stretch between two events is solved in closed form, so the model has no
time step. A lock from reset takes about 13 000 events and 12 ms of CPU.

You build it with `make -C model` (or `make model` from the top). The logic is verilated from
`rtl/` at build time into `build/model/verilated`, so Verilator must be installed. Nothing
generated is kept in the repository.

## Commands

Every command reads one parameter file and prints `name = number` lines. A missing file, a
missing key or a value that is not a number stops the command with exit code 2.

| Command | Prints |
|---|---|
| `loopgain PARAMS` | `ftl_bw_mhz`, `ftl_pm_deg` of the linear tracking loop with injection off, at the lock point of the band that holds 32 f_ref nearest mid-rail (`band`, `vctl_lock`, `kvco_mhz_per_v`) |
| `band PARAMS` | from reset to the enabling of injection, `band_counted`, the band that the count took, and `band`, the band in which injection was enabled |
| `count FITS` | from reset through the band count, `band_counted`; FITS needs only `fref`, both bands' fits, `vmin` and `vmax`, because the pump and injection are off until the count ends |
| `lock PARAMS` | reset release to gate open, once as the parameters stand (`lock_right_us`, with the band that the count took first and the band it ended in) and once with the first band wrong (`lock_wrong_us`), and `lock_us`, the slower |
| `locked PARAMS` | a lock from reset as in `lock` (`lock_us`, `band`), then 50 us with the logic free: `locked_offset_mhz`, the free-running offset from 32 f_ref of the largest magnitude, and `locked_held`, 1 where LOCKED and the open gate held throughout, else 0 (see below) |
| `relock PARAMS` | reference stopped for 1 us in LOCKED and returned at eight phases over a reference period, then a second dropout of 0.5 us starting 0.3 us after the first return; `relock_us` is the slowest, from the reference's return to gate open |
| `equilibrium PARAMS` | the injection-on state about 40 us after LOCKED, just after a skipped pulse (see below) |
| `step PARAMS --phase S [--skip K] [--out FILE]` | from the equilibrium, the reference S seconds late, ten cycles as a step series, to FILE or to standard output; with `--skip`, cycle K (0 to 9) fires no pulse |
| `step PARAMS --freq HZ [--skip K] [--out FILE]` | from the equilibrium, the reference HZ higher, ten cycles as a step series |
| `compare PARAMS MODEL TRANSISTORS` | `model_phase_err_pct` or `model_freq_err_pct` (after the step kind in the files), and `model_phase_charge_err_pct` or `model_freq_charge_err_pct` |
| `benchmark PARAMS` | one lock from reset with its `events` and `cpu_ms` |
| `logic PARAMS MISSES` | the logic bench (below), `failures`, `known_misses` and `cal_fail_flagged` |
| `trace PARAMS --out FILE` | a lock from reset sampled every 10 ns until 2 us after the gate opens, to FILE (below), and `lock_us` |
| `tank FIT` | the transformer tank's fit to the oscillator bench (below) |

A figure that could not be made prints as `nan`, and the command then exits with 1.

For the wrong first band, band 0 is replaced by a flat curve that counts 45 MHz below the target
at mid-rail and tops out 20 MHz below it, so the band count takes band 0 and TRIM must time out
and switch. Band 1 stays as fitted where it reaches the target with 30 MHz to spare, else it is
shifted until it does, which the command writes to standard error.

`locked` reads the free-running frequency, the band fit at V_Ctrl, at each reference source
edge, where the PFD is idle. It also prints `code_start` and `code_end`, the mean codes over the
first and last microsecond, and `m_start_ps`, m from the first of them. Where the logic left
LOCKED it prints `left_locked_us`, counted from the start of the 50 us, and
`offset_before_leaving_mhz`, the largest offset up to then. It exits with 0 whenever the lock
from reset succeeded, also with `locked_held = 0`. The run is bounded by 200 events a reference
cycle.

## Parameter file

Plain lines `name = value` in SI units, `#` starts a comment. Every key below must be present
exactly once. Keys the model does not know are ignored, so the benches can add their own.

| Key | Meaning |
|---|---|
| `fref` | reference frequency (Hz) |
| `f0_b v0_b k1_b k2_b` | band b (0 or 1) fit f = f0 + k1 (v - v0) + k2 (v - v0)^2 (Hz, V, Hz/V, Hz/V^2) |
| `vmin vmax` | V_Ctrl range of the fits and the pump's compliance window (V); mid-rail is their mean |
| `icp` | pump current (A) |
| `qoff` | pump net charge a cycle with coincident edges at code 0 (C, + raises V_Ctrl, for either `pol`) |
| `trim_lsb` | trim current a code (A, + raises V_Ctrl at `pol` 0 and lowers it at `pol` 1) |
| `r c1 c2` | loop filter (Ohm, F, F), R in series with C1, shunted by C2 |
| `t_fb` | tank rising crossing that ends the count to the feedback edge at the PFD, I retiming (s) |
| `t_ref` | reference source edge to the PFD's reference input and to `ref_clk` (s) |
| `t_pulse` | reference source edge to the pulse start (s) |
| `t_smp` | sampler instant after the pulse start, where its reading flips, not its clock edge (s) |
| `pfd_reset` | PFD reset pulse (s) |
| `lock_window` | PFD lock window (s) |
| `prc_period` | the tank's period where the PRC was taken (s), within 5 % of 1/(32 fref); the table is scaled from it onto 1/(32 fref) |
| `prc_n` | number of PRC points |
| `prc_t_k prc_dphi_k` | pulse start after the tank's rising crossing (s, increasing from 0), tank phase change (rad, + advances the tank), each inside `prc_period` |

The file `tests/cases/model/nominal.params` is a complete example.

## What the model assumes

- The oscillator's phase is the integral of the band fit over V_Ctrl, cycles counted from a
  rising crossing. V_Ctrl is held at `vmin` or `vmax` while the pump pushes past it, and C1
  then charges through R toward it.
- The pump delivers `icp` while UP or DN is on and the trim current all the time, both turned
  by `pol`, and `qoff` as a current over the reset pulse, where UP and DN overlap. It is
  off while `cp_en` is low, `miss` is set or `park` is high. `park` holds V_Ctrl and C1 at
  mid-rail at once.
- The feedback divider's hold is sampled at each reference edge after the receiver. On release
  it counts from the next rising crossing, and its first feedback edge comes 31 crossings later
  plus `t_fb`, within one oscillator period of balance. The PFD is held in reset with the
  divider and ignores the release edge. `qsel` takes the falling crossing, half a period later.
- The PFD's lock flag is set at each reset when the two edges lie within `lock_window`, and is
  cleared by a second edge of one kind, by `miss` or by the hold. A feedback edge that finds
  DN still set from the last one sets `miss`, which only `rearm` clears.
- `inj_en` and `smp_en` are read at the pulse start, after the logic has taken the same
  reference edge, since the pulse comes `t_pulse - t_ref` after `ref_clk`.
- At each pulse start with `inj_en` high and `miss` clear, the tank's phase steps by the PRC,
  read by linear interpolation at the pulse's place after the last rising crossing, scaled to the
  PRC's own period. Between two points more than pi apart the phase has wrapped through pi, so
  the interpolation takes the shorter way round, and such a pair holds no zero.
- With `smp_en` high, `late` becomes 1 at `t_smp` after the pulse start when the tank's voltage
  there is negative, that is, when its rising crossing is still to come. If the switch fires on
  the same pulse, the sampler reads the crossing phase d through the short-pulse map
  atan((1 - beta) tan d), with beta the PRC's slope at its restoring zero.
- `late` = 1 thus asks for a higher code, which moves the null so that the feedback edge comes
  earlier. m is the distance from the loop's null with injection off to the PRC's restoring
  zero. The null follows from the mean code over a run:
  dt = -(s qoff + code trim_lsb / fref) / icp with s = -1 at `pol` 1.

No noise, no change of the pulse with the tank's amplitude, and no sampler offset are modelled.

## Equilibrium and step series

`equilibrium` prints the state for the ten-cycle transistor run:

| Name | Meaning |
|---|---|
| `band`, `qsel`, `code` | logic outputs; the sigma-delta dithers the trim, so `code_mean` is its mean over the last 8 to 136 cycles and `code` the nearest whole code |
| `vctl`, `vc1` | V_Ctrl and C1 at a reference source edge, where the PFD is idle (V) |
| `tank_phase_rad` | tank phase at that edge, 0 at a rising crossing |
| `crossing_ps` | the tank's crossing in that cycle, measured as in a step series |
| `net_charge_fc` | mean pump net charge a cycle over the seven cycles since the skipped pulse |

A step series is a text file. Lines after `#` are comments. Three header lines give
`step = phase SECONDS` or `step = freq HZ`, `fref = HZ` and `base = SECONDS`, the crossing before
the step. Then come ten lines `k crossing charge`, k from 0 in order. The crossing is the
tank's first rising zero crossing after the pulse start plus `t_smp` plus half an oscillator
period, 1/(64 fref), measured from the reference source edge of cycle k (s). That crossing comes
after the pulse has ended, and at lock it sits in the middle of its window. The charge is the
pump's net charge from that edge to the next (C, + raises V_Ctrl). Cycle 0 is the first
cycle that has the step. The model applies the step eight cycles after a skipped pulse and
holds the logic's outputs from then on, with the trim at `code` and a pulse on every cycle, as
the transistor run has them.

`compare` takes the response of each series as its crossing less its own `base`. The figure is
the largest difference of the two responses over the ten cycles, in percent of the step's time:
the step itself for a phase step, and the reference's slip a cycle, HZ / fref^2, for a
frequency step (25 ps for 1 MHz at 200 MHz). The charge figure is the largest difference of the
charges in percent of `icp` times that time. The two files must hold the same step and the same
`fref`.

## Trace

`trace` writes one line a sample from reset release on: time (us), V_Ctrl (V), the free-running
offset from 32 f_ref (MHz), and the logic's `band`, `trim`, `cp_en`, `park`, `inj_en` and
`gate_en`. It runs at most 2000 samples of 5000 events each and exits with 1 when the gate does
not open. `doc/plots/lock.py` plots it.

## Transformer tank

`tank` takes a file of `name = value` lines and fits equations (1) to (4) of "A -195 dBc/Hz FoM_T
20.8-to-28-GHz LC VCO with Transformer-Enhanced 30% Tuning Range in 65-nm CMOS" (section II.B)
to the oscillator bench. Equation (2) is used with the inner radicand (1 - xi)^2 + 4 xi k^2,
since the form printed there is negative near xi = 1.

| Key | Meaning |
|---|---|
| `k`, `lp`, `ls` | coupling and differential winding inductances (H) |
| `cs_fixed_0`, `cs_fixed_1` | differential secondary capacitance in each band that vctl does not see (F) |
| `anchors`, `anchor_band_j`, `anchor_f0_j`, `anchor_cvctl_j` | bench points where vctl's capacitance was measured: band, frequency (Hz), capacitance (F) |
| `points_b`, `v_b_j`, `f0_b_j` | each band's tuning curve: V_Ctrl (V) and frequency (Hz) |

An anchor's secondary capacitance is `cs_fixed` plus a quarter of vctl's, since the varactors of
both sides hang on vctl in parallel and sit in series across the secondary. The primary
capacitance C_p is the one that puts equation (1) nearest every anchor's frequency (least
squares, a golden-section search over 1 fF to 10 pF). The command prints it with f_p, each
anchor's C_s, f_s, xi, Omega, fitted frequency and error, the C_p that the anchor alone would
give (`anchor_j_cp_alone_ff`), and the RMS and worst error. For each band it then finds the
secondary resonance of the curve's lowest and highest points through the fitted primary and
prints xi and Omega there, the secondary's tuning range and equation (4)'s range of the lower
mode beside the bench's.

## Logic bench

`make -C model logic` runs the Verilated logic with the model at `tests/cases/model/nominal.params`,
typed from the first loop at tt. It prints one line a case as it runs, then `failures = N`,
`known_misses = N` and `cal_fail_flagged = 0|1`. Every run is bounded by a count of events or
reference cycles.
`make logic-bench`, which signoff runs, first replaces the set's R, C1 and C2 by the `lpf` cell's
own values at tt (`benches/logic_params.py`, an AC run of the cell, with 0.5 pF of varactors added
to C2) and passes that file as `PARAMS`, so that a slip in the filter's cell reaches the bench.
On copies of the project here, `make logic-bench` gave 0 failures for the clean design, 56 with
the planted fault `tests/faults/lpf_resistor_length.patch` (the zero resistor drawn ten times
too long) and 12 with `tests/faults/logic_first_settle.patch` (the first trial's settle typed as
9 cycles). With the search's end trial and wider steps, `make -C model logic` on the nominal set
reported 9 failures with that fault.

| Cases | Pass when |
|---|---|
| lock at 192, 196 and 200 MHz | gate open within 8 us in the band that holds the target, m within 2 ps |
| first band wrong, band 0's edge 10, 20 and 40 MHz below the target, at 192 and 200 MHz | the same, in band 1 |
| reference at 180, 187.5, 206.25 and 220 MHz, outside both bands | `cal_fail` set with `inj_en` and `gate_en` low |
| PRC zero at 16 places over an oscillator period (moved with `t_pulse`) | as lock |
| PRC zero on the null of codes 0.25 and 14.75, each `qsel` | as lock |
| pump offset moving the null by -48, -10, +10 and +48 ps, and by -48 and +48 ps at 192 MHz | as lock |
| PRC scaled to a slope of 0.7 and 1.3 at its zero, with an 8 ps drift each | as lock, and as the drift |
| reference gaps of 30 ns, 150 ns and 10 us in LOCKED | gate open within 2 us of the return, m within 2 ps |
| a 150 ns gap in TRIM | gate open within 8 us of the return, m within 2 ps |
| return phase at eight places over a reference period, and a second dropout during relock | as the gaps |
| feedback path 8 ps slower or faster in LOCKED, also where the code must cross 15 or 0 | m back within 2 ps after 600 us |
| 50 us of LOCKED at 192 and 200 MHz, and at 200 MHz with the sampler's instant 1.5 ps before and after the tank's crossing on the PRC zero | the free-running offset within 3 MHz either way at every reference edge, LOCKED and the gate held throughout |
| lock on the blocks bench's ss, 200 MHz set (`tests/cases/model/ss200_sampler_flip.params`) with the sampler's instant where its reading flips, with the first band wrong, and with the instant at 135 ps | gate open within 8 us in band 1, the null within 2 ps of the sampler's instant |

`cal_fail_flagged` is 1 when all four cases outside the bands pass. The file
`tests/cases/model/logic_known_misses.txt` lists each failing case with its reason, as
`case | reason`. A listed case still runs and prints as a known miss with its reason, and it
counts in `known_misses`, not in `failures`. A listed case that passes, and a listed case that
the bench does not hold, count in `failures` until they are taken off the list.

## Tests

`make -C model test` runs the known-answer tests: the crossover of
20 uA, 7 kOhm, 60 pF, 3 pF and 450 MHz/V (0.41 MHz), the short-pulse map's largest correction
at beta 0.7 (0.57 rad), the filter's step response and the phase integral against closed forms,
the parameter file with each key dropped in turn and with garbled lines, the tracking loop's
null in both bands, both halves and two codes, a 10 ps phase step with injection off against
the averaged linear loop (within 10 % of the step over 400 cycles), the sampler's polarity, injection holding a
detuned tank, the missing-edge latch, `park`, a PRC that wraps through pi, the step series and
`compare`, and the command's exit codes. The transformer tank's tests take Omega(1, 0.76) =
0.754, Omega at xi = 0.5 and 2 (0.6102 and 0.8630, so a swapped pair shows) and with no coupling
(0.7071); a swapped root gives 2.041 and a lost factor of 2 gives 1.066. They also check the
lower mode of equal 8 GHz tanks (6.030 GHz), the inverse, equation (4) against two lower modes,
inputs outside the equations, the fit on `tests/cases/model/tank_known.fit` (made with C_p =
80 fF), garbled fit files, and the `tank` and `trace` commands. A small controller with fixed outputs stands in for the
logic there. The command tests run `bacrys_model` itself, with the logic. `band` on the nominal
set must give `band_counted = 0` and `band = 1`, `locked` must hold within 3 MHz there and exit
with 1 on bands that cannot reach the target, and `step --phase 20e-12 --skip 4` must match the
run without `--skip` in cycles 0 to 3 and differ in cycle 4, while `--skip 12` and `--skip x`
exit with 2.
