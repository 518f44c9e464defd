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
| TRIM | pump on, divider released, `smp_en` high, injection off | search done | 120 cycles for phase lock in each band |
| ACQ | pump on with the final code, divider released | `lock` for 40 cycles in a row | 200 cycles |
| INJ | `inj_en` | 16 cycles | |
| GATE | `gate_en` | 10 cycles | |
| LOCKED | tracking on | loss of reference, loss of phase lock, disable | |
| LOSS | injection and pump off, `fb_hold` | 16 reference cycles back | none, `lor` is set |
| FAIL | `cal_fail`, injection off, gate shut, parked | disable | |

The divider hold is released by a `clk` flop, and the divider itself restarts on the next
reference edge, so that the PFD starts near balance. ACQ ends 40 cycles (0.4 us) after `lock`
rose, provided that it stayed high for all of them, which includes 32 cycles of steady lock. A
time-out in ACQ ends in FAIL on the first calibration and restarts at BAND on a relock.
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

### Trim search

The search runs with injection off and the sampler enabled on every pulse. Codes are held in
eighths of a trim step, from 0 to 15 steps (0 to 120). A `late` reading of 1 asks for a higher
code, and the search takes 8 or more late readings out of 16 as late.

The first trial decides the retiming bit. It places the null at the middle of the overlap of the
two halves, code (15 - H)/2 with `qsel` at 0, where H is the half-period in the HALF register
(code 0.875 at its reset value). A late reading there puts the restoring zero inside the
I half (`qsel` = 0), otherwise it lies inside the Q half. Each half then reaches the zero with at
least 0.875 steps to spare at either end. The code bits follow as a successive approximation from
code 0, each trial adding its step and keeping it when the reading is late.

| Trial | Step (codes) | Settle (cycles) | Samples (cycles) |
|---|---|---|---|
| retiming bit | half a period | 44 | 16 |
| code bit 3 | 8 | 40 | 16 |
| code bit 2 | 4 | 34 | 16 |
| code bit 1 | 2 | 28 | 16 |
| code bit 0 | 1 | 22 | 16 |
| fraction 1/2 | 0.5 | 16 | 16 |
| fraction 1/4 | 0.25 | 10 | 16 |

The seven trials take 313 cycles, 3.1 to 3.3 us. A search that ends at code 0 or at 15 found no
lock point, and the logic goes to FAIL.

When the zero found lies within 1.375 steps of either end of its half, the other half reaches the
same zero as well. The search then flips `qsel`, finds the zero there with three more trials
(steps 0.5, 0.25 and 0.125, 87 cycles), stores the distance between the two codes as the
half-period in the HALF register, and goes back to the first code. Otherwise HALF keeps its reset
value of 13.25 steps, or the value that you wrote.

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
| cells after generic synthesis | 1462 | `make synth` (yosys) |
| failed checks, 24 cases | 0 | `make check` and `make check_verilator` (behavioural stand-in) |
| reset to gate open, 200 MHz and 192 MHz | 5.05 and 5.22 us | the same run |
| reset to gate open, wrong band first | 6.60 us | the same run |
| reset to gate open, half-period measured | 5.92 us | the same run |
| reference back to gate open, single and double dropout | 1.01 us in both | the same run |
| null left by TRIM, zero at seven places over a period | within 0.231 codes (1.4 ps) | the same run |
| half-period measured, 13.3 in the stand-in | 13.375 codes | the same run |

The cases cover both reference ends, the zero across a whole period, the wrong band first, a
reference outside both bands, no band that locks and a retry by the enable bit, a sampler that
finds no lock point, reference gaps of 30 ns, 150 ns and 10 us, a second dropout during relock,
loss of phase lock in LOCKED, the keep-gate bit, forced band and code, a written half-period, an
8 ps drift over 250 us and a drift past the range end.
