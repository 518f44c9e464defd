# Control logic

The control logic is synthesisable SystemVerilog in `rtl/`, with `bacrys_ctrl` as its top. It
runs on `clk`, the oscillator divided by 64 (96 to 100 MHz), which keeps running when the
reference stops. It brings the IP from reset to an open gate, calibrates the band and the pump
trim, tracks slow drift of the trim while locked, and relocks from the held band and code when
the reference is lost and comes back. Every output is a flop or a single gate on flops, so no
output carries a decoding glitch.

| Module | Contents |
|---|---|
| `bacrys_ctrl` | top, synchronisers, pulse gating, code selection |
| `bacrys_seq` | state machine, band count, windows and time-outs |
| `bacrys_search` | trim search and half-period measurement |
| `bacrys_track` | trim tracking in LOCKED |
| `bacrys_sigma_delta` | first-order modulator from the code to `trim[3:0]` |
| `bacrys_ref_domain` | reference prescaler, pulse skipping, read requests |
| `bacrys_ref_monitor` | stopped-reference detector and return count |
| `bacrys_regs` | APB-style registers |
| `bacrys_sync`, `bacrys_reset_sync` | two-flop synchroniser, reset synchroniser |

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` | in | logic clock, f_vco/64 |
| `rst_n` | in | asynchronous reset, released on the second `clk` edge |
| `ref_clk` | in | reference after the receiver |
| `lock`, `miss`, `late` | in | PFD lock flag, missing-edge latch, sampler decision, each through two flops |
| `psel`, `penable`, `pwrite`, `paddr[5:0]`, `pwdata[15:0]` | in | register port |
| `prdata[15:0]`, `pready` | out | register port, `pready` tied high |
| `band`, `pol` | out | oscillator band, pump polarity (`pol` is the inverse of `band`) |
| `trim[3:0]`, `qsel` | out | pump offset trim, retiming of the feedback on Q |
| `cp_en`, `park`, `rearm`, `fb_hold` | out | pump enable, V_Ctrl to mid-rail, missing-edge latch re-arm, feedback divider hold |
| `inj_en`, `smp_en`, `gate_en` | out | injection, sampler and output gate enables |
| `locked`, `lor`, `cal_fail`, `calibrated` | out | status |

## Start-up

After reset the outputs hold their reset values: the pump off and parked, the divider held,
injection, sampler and gate off. The states then follow in order.

| State | Outputs | Exit | Window |
|---|---|---|---|
| BIAS | reset values | 20 cycles, to BAND if the reference runs, else to LOSS | 20 cycles |
| BAND | band 0, pump off, `park`, `fb_hold` | band count done | count saturates at 255 cycles |
| TRIM | pump on, divider released, `smp_en` high, injection off | search done | 120 cycles for phase lock in each band, up to 16 more while `lock` is high |
| ACQ | pump on with the final code, divider released | `lock` for 40 cycles in a row | 200 cycles |
| INJ | `inj_en` | 16 cycles | |
| GATE | `gate_en` | 10 cycles | |
| LOCKED | tracking on | loss of reference, loss of phase lock, disable | |
| LOSS | injection and pump off, `fb_hold` | 16 reference cycles back | none, `lor` is set |
| FAIL | `cal_fail`, injection off, gate shut, parked | disable | |

The divider hold is released by a `clk` flop, and the divider itself restarts on the next
reference edge, so that the PFD starts near balance. ACQ ends 40 cycles (0.4 us) after `lock`
rose, provided that it stayed high for all of them, which includes 32 cycles of steady lock.
The loop stays closed from TRIM into ACQ, so a `lock` that rose during the search counts as
well, and ACQ after TRIM usually ends on its first cycle. The last trials have already held the
loop at the final code for longer than the wait. A time-out in ACQ ends in FAIL on the first
calibration and restarts at BAND on a relock.
Clearing the enable bit sends the logic to BIAS from any state and clears the status flags,
which is also how you retry after `cal_fail`.

### Band count

In BAND the oscillator runs in band 0 with V_Ctrl parked, and the logic counts `clk` cycles over
16 periods of the prescaler's top bit (128 reference cycles). At 32 f_ref the count is 64, and
one count is f_ref/2 (about 100 MHz) of oscillator frequency.

| Count | Decision |
|---|---|
| below 60 or above 67 | the reference lies outside both bands, FAIL |
| 60 to 62 | band 1 |
| 63 to 67 | band 0 |

The count is coarse, so TRIM verifies the band by phase lock. If `lock` does not stay high for
16 cycles within 120 cycles of the divider's release, the logic parks V_Ctrl for 16 cycles,
switches to the other band and waits again. A second miss, or a miss in a band forced by the
register, ends in FAIL.

A window that ends while `lock` is high stays open until `lock` has held for 16 cycles or
falls, so it lasts 16 cycles longer at most. The slowest phase lock in the right band needs
this. At 192 MHz on the model's nominal set, with the pump offset moving the null by -48 ps,
band 0 starts 90 MHz fast at mid-rail, and `lock` rises 1.1 us after the release, too late to
hold for 16 cycles within the 1.25 us of the window. In a wrong band V_Ctrl sits at its rail and
the edges slip, so `lock` is low when the window ends and the switch comes as early as before.

### Trim search

The search runs with injection off and the sampler enabled on every pulse. Codes are held in
eighths of a trim step, from 0 to 15 steps (0 to 120). A `late` reading of 1 asks for a higher
code, and the search takes 8 or more late readings out of 16 as late.

A higher code and the Q retiming both move the loop's null earlier, so the two halves join into
one line of positions. Position p (in eighths) is the I code p up to code 15 and above that the
Q code p - H, where H is the half-period in the HALF register (13.25 steps at reset). The line
runs from 0 to 15 + H steps, a little more than one oscillator period, so it holds the restoring
zero once or twice. The overlap of the halves covers codes H to 15 of the I half, where the Q
half reaches the same null with codes 0 to 15 - H.

The first trial sits in the middle of that overlap, (15 + H)/2 on the line. It is put in place
as the Q code (15 - H)/2 (0.875 at reset) while TRIM waits for phase lock, because the I code of
the same null would offset the PFD by some 90 ps of trim current and slow the lock. Each trial
then moves the position up on a late reading and down otherwise. The first step is H/2, which
reaches the middle of either half, and the later steps shrink more slowly than by half, so that
a decision taken while the loop still rings is undone by the trials after it. A last early
reading rounds the position down by one LSB (0.25 step).

| Trial | Step into the trial (eighths) | Settle (cycles) | Samples (cycles) | Wrong reading undone up to |
|---|---|---|---|---|
| 0 | none | 90 | 16 | 1.4 steps on the near side, 0.875 steps at the far flip |
| 1 | H/2 (53) | 12 | 16 | 2 steps |
| 2 | 24 | 32 | 16 | 1 step |
| 3 | 16 | 32 | 16 | 0.5 step |
| 4 | 10 | 24 | 16 | 0.25 step |
| 5 | 6 | 20 | 16 | none |
| 6 | 4 | 18 | 16 | none |
| 7 | 2 | 14 | 16 | none |

The loop's response to a step undershoots and then recovers with the slow mode of the filter's
zero (R C1 = 420 ns), so the tail of each step still moves the tank during the next two or three
trials. The redundancy covers that tail in trials 1 to 4. Trial 0 must
wait for the tail of the acquisition itself, because its far flip lies half a period away where
the line has only 0.875 steps to spare at either end, and no later trial can move the position
by a whole period. The eight trials take 378 cycles (3.8 to 3.9 us). A search that ends at
either end of the line found no lock point, and the logic goes to FAIL.

When the result is an I code of 13.625 or more, the bottom of the Q half reaches the same null
with almost no move of the loop. If the first band locked, the search then finds the null in the
Q half with three more trials (steps 0.5, 0.25 and 0.125, 87 cycles) in a window of 12.75 to
13.625 steps below the result, stores the distance as the half-period in the HALF register, and
goes back to the I code. Otherwise, or after a band switch, which leaves no time for it within
the lock budget, HALF keeps its reset value or the value that you wrote.

### Code modulator

The pump takes a 4-bit code, so `trim[3:0]` carries the whole part of the code and a first-order
sigma-delta on the three fractional bits adds one step on that share of `clk` cycles. The code
never exceeds 15.0, so the output cannot wrap.

## Tracking in LOCKED

In LOCKED the reference domain lowers `inj_en` and raises `smp_en` for one reference cycle in 64,
so that the sampler reads the tank on a pulse that the switch skips. Three reference cycles
later it toggles a read request, which crosses into `clk`. The logic then adds +1 or -1 for the
synchronised `late` to a tally. Every 2048 cycles (20.5 to 21.3 us) it moves the code by one
eighth when the tally has reached +16 or -16, and clears the tally. The code therefore moves at
most once every 20 us.

In the first window after LOCKED is entered, and in each window after a step, the tally takes
only the readings of the second half. With injection just on, or after the code has moved, the
tank takes some 10 us to settle on the new null, and the readings taken before then stepped the
code past the sampler's instant. At the nominal parameter set, whole windows gave a largest
free-running offset of 1.97 MHz over 50 us of LOCKED, and the half windows give 1.36 MHz.

The tracker holds the loop's null on the sampler's instant, since the sampler is all that it
sees. An instant off the PRC zero therefore leaves the null off the zero, and injection then
holds the tank there with the free-running frequency off 32 f_ref, by 0.9 to 1.3 MHz for each
picosecond in the model's runs on the nominal set and on the core's fits at tt and ff. The 3 MHz
that the plan allows in LOCKED thus rests on the sampler's own budget of 1.5 ps, as the
failure note on the locked loop's walk in the model describes.

At either end of the range the step flips `qsel` and moves the code by the half-period in the
HALF register, so the null stays where it was. A step up from 15.0 gives 15.125 less the
half-period, and a step down from 0 gives the half-period less 0.125.

## Reference loss and relock

The reference monitor watches the prescaler's top bit in `clk`. It toggles every 4 reference
cycles, and 8 cycles without a toggle (16 reference cycles) count as a stopped reference. The
monitor runs in every state after BIAS. Before LOCKED the missing-edge latch is re-armed (`rearm`)
whenever it is set while the prescaler still counts, so a cycle slip is never a loss. In LOCKED a
set `miss` is a loss as well.

A loss moves the logic to LOSS, sets `lor` and turns injection and the pump off with the divider
held. The gate closes unless the control register's keep-gate bit is set. A loss in LOCKED also
sets `calibrated`. Once the monitor has seen 16 reference cycles again, LOSS goes to ACQ with the
held band and code when `calibrated` is set, and to BAND otherwise. A loss in ACQ, INJ or GATE
while `calibrated` is set therefore returns to the same relock. `lor` clears when LOCKED is
reached again.

Loss of phase lock in LOCKED (`lock` low for 16 cycles in a row) restarts at BAND and clears
`calibrated`, because the held band may no longer reach the target.

## Clock domains

The prescaler, the skip counter and the pulse gating run on `ref_clk`, with their own reset
synchroniser. `inj_en` is the AND of a `clk` flop (the state) and a `ref_clk` flop (the skip),
so injection starts on a reference edge and stops at once on a `clk` edge. `smp_en` in LOCKED is
likewise the skip flop gated by the state. Every other output changes on `clk`. Every path
between the two domains passes a two-flop synchroniser or ends at one of these two gates, so you
can treat `clk` and `ref_clk` as asynchronous in timing.

The logic relies on the analog blocks for the following:

- `late` holds its reading until the next pulse with `smp_en` high, because in LOCKED it is read
  three reference cycles after the skipped pulse.
- the pulse generator retimes `inj_en` and `smp_en` on the reference.
- the retiming block switches `qsel` without dropping or adding a feedback edge, because LOCKED
  flips it with injection on.

## Registers and verification

The register map is in the README's Registers section. Each check below runs from `rtl/` with
one make target and reports its progress as it runs.

| Target | Check |
|---|---|
| `make lint` | Verilator `--lint-only -Wall` and Icarus `-Wall`, no warning |
| `make reset_unknowns` | Icarus reset test (`tests/cases/logic/reset_unknowns_tb.sv`) |
| `make synth` | yosys `synth` with no latch and nothing left but gates and flops |
| `make check` | self-checking testbench against a behavioural loop (`tests/cases/logic/ctrl_check_tb.sv`) |
| `make check_verilator` | the same testbench built by Verilator with `--timing` |

The reset test resets the logic with `clk` and `ref_clk` running and `lock`, `miss` and `late`
unknown, low, high and toggling. It checks every output bit in reset, through BIAS and, with known
inputs, for 3 us beyond it and over a read of every register. It prints `reset_unknowns = N` and
exits non-zero if Icarus is missing, the run does not finish or N is not 0.

The self-checking testbench stands in a behavioural oscillator, PFD and sampler for the analog
blocks. Its oscillator follows the band and the pump with fixed time constants, and its sampler
reads a square wave of the null with one restoring zero a period. It is not the C++ model, so
its times show the logic's own sequence only. The `logic` bench, which closes the loops around
the model, gives the figures that count.

| Figure | Value | Run |
|---|---|---|
| outputs unknown after reset | 0 | `make reset_unknowns` (Icarus) |
| cells after generic synthesis | 1791 | `make synth` (yosys) |
| failed checks, 23 cases | 0 | `make check` and `make check_verilator` (behavioural stand-in) |
| reset to gate open, 200 MHz and 192 MHz | 5.30 and 6.38 us | the same run |
| reset to gate open, wrong band first | 6.86 us | the same run |
| reset to gate open, half-period measured | 6.16 us | the same run |
| reference back to gate open, single and double dropout | 0.99 and 1.00 us | the same run |
| null at gate open, zero at seven places over a period | within 0.302 codes (1.8 ps) | the same run |
| half-period measured, 13.3 in the stand-in | 13.25 codes | the same run |

The cases cover both reference ends, the zero across a whole period, the wrong band first, a
reference outside both bands, no band that locks and a retry by the enable bit, a sampler that
finds no lock point, reference gaps of 30 ns, 150 ns and 10 us, a second dropout during relock,
loss of phase lock in LOCKED, the keep-gate bit, forced band and code, a written half-period, an
8 ps drift over 250 us and a drift past the range end.

### Figures on the loop model

The figures below come from the model (`make -C model logic`, `bacrys_model lock` and
`bacrys_model relock` at the nominal parameter set `tests/cases/model/nominal.params`), with the
model and the logic of this note.

| Figure | Value | Run |
|---|---|---|
| `failures`, 64 cases | 0, and one listed miss | logic bench |
| `cal_fail_flagged` | 1 | logic bench |
| reset to gate open, slowest case | 7.76 us (192 MHz, band 0 40 MHz short) | logic bench |
| m after gate open, every lock case | -1.43 to +1.12 ps | logic bench |
| m 600 us after an 8 ps drift, both range ends included | within 1.38 ps | logic bench |
| largest free-running offset over 50 us of LOCKED | +0.89 MHz at 192 MHz, +1.36 MHz at 200 MHz | logic bench |
| the same with the sampler 1.5 ps before and after the tank's crossing on the PRC zero | +2.30 MHz, and -3.20 MHz against 3 MHz (listed miss) | logic bench |
| reference back to gate open | 0.835 to 0.907 us, 1.357 us with a second dropout | logic bench |
| `lock_us` (first band right and wrong, 200 MHz) | 7.15 us | `lock` |
| `relock_us` | 1.36 us | `relock` |

