# Bacrys datasheet

Bacrys is an injection-locked x32 clock multiplier for the write-clock and strobe timing of a
DRAM interface PHY, on IHP SG13G2 1.2 V CMOS. It takes a 192 to 200 MHz CMOS reference and
gives the PHY a 6.144 to 6.400 GHz CML clock and gated 3.072 to 3.200 GHz CMOS clocks in
quadrature.

The oscillator is a class-C LC VCO whose varactors sit on the secondary of a transformer with
k = 0.76 (doc/design_note.md). Each reference edge fires a short pulse that shorts the tank, so
the oscillator's phase follows the reference. A frequency-tracking loop of about 2.5 MHz (PFD,
charge pump with a 4-bit offset trim, passive filter) keeps the free-running frequency on 32
times the reference, so that injection corrects phase only. Control logic clocked by the
oscillator divided by 64 brings the IP from reset to an open output gate, picks the band,
trims the pump, and relocks from the held band and code when the reference is lost and comes
back.

## Operation

After `rst_n` is released with the enable bit set (its reset value), the logic runs through
its start-up states and opens the gate. You wait for `locked`, or poll STATUS, before you use
`gki` and `gkq`. The CML clock `ck6g4p`, `ck6g4n` runs from power-up, but its phase follows the
reference only once injection is on (state INJ).

![Lock from reset in the loop model](lock_transient.png)

The plot shows a lock from reset in the loop model with its nominal parameter set
(`tests/cases/model/nominal.params`, typed from the first loop at tt), made by `make lock-plot`.
The band count takes band 0 first, TRIM finds no phase lock there and switches to band 1, and
the gate opens 7.16 us after reset release. The lock time limit is 8 us.

When the reference stops, the PFD's missing-edge latch tristates the pump at once and blocks
injection, so V_Ctrl moves by one reference period's charge at most. The logic sets `lor`,
closes the gate glitch-free (unless `keep_gate` is set) and, once 16 reference cycles have
returned, relocks from the held band and code. Relock took 0.950 to 1.492 us from the reference's
return to gate open in the loop model (`loop` bench in the clean-clone CI run of commit
cf33222, relock_us at the six points), against a limit of 2 us.

## Ports

| Port | Direction | Function |
|---|---|---|
| `refin` | in | reference, CMOS, 192 to 200 MHz |
| `ck6g4p`, `ck6g4n` | out | CML clock, 6.144 to 6.400 GHz, for a PHY load of 100 fF a side |
| `gki`, `gkq` | out | gated CMOS clocks I and Q, 3.072 to 3.200 GHz |
| `rst_n` | in | asynchronous reset of the logic, active low |
| `psel`, `penable`, `pwrite`, `paddr[5:0]`, `pwdata[15:0]` | in | register port, APB-style, in the logic clock's domain |
| `prdata[15:0]`, `pready` | out | register port, `pready` tied high |
| `locked`, `lor`, `cal_fail`, `calibrated` | out | status, as in STATUS |
| `vdd`, `vss` | supply | 1.2 V and ground |

Between the analog top level (`benches/assembly/bacrys_top.spice`) and the logic
(`rtl/bacrys_ctrl.sv`) run these nets:

| Net | From | To | Function |
|---|---|---|---|
| `lclk` | divider chain | logic `clk` | oscillator divided by 64, 96 to 100 MHz |
| `lock`, `miss` | PFD | logic | phase-window lock flag, missing-edge latch |
| `late` | timing sampler | logic | early or late reading of the tank at the phase response's zero |
| `band`, `pol` | logic | core, pump | V_C band, pump polarity (the inverse of `band`) |
| `trim0` to `trim3`, `qsel` | logic | pump, divider | pump offset trim, feedback retimed by I or Q |
| `cp_en`, `park`, `rearm` | logic | pump, PFD | pump enable, V_Ctrl to mid-rail, re-arm of the missing-edge latch |
| `fb_hold` | logic | divider chain | holds the feedback divider, released on a reference edge |
| `inj_en`, `smp_en`, `gate_en` | logic | pulse generator, clock gate | injection, sampler and output gate enables |
| `fb`, `vctl` | loop | | feedback edge and V_Ctrl, for observation in the testbenches |

The logic's `ref_clk` takes the reference after the receiver.

## Supply and conditions

| Item | Value |
|---|---|
| Supply | 1.2 V, 1.14 to 1.26 V |
| Temperature | -40 to 105 C |
| Windings | pi models outside the drawn core, Q of 10 to 12 |
| Power | 12.39 and 12.60 mW at tt, 192 and 200 MHz (`loop` bench's ten-cycle runs in the clean-clone CI run of commit dbf2f90, extracted core), limit 20 mW |

The signoff corners are tt (1.2 V, 27 C, winding Q 11), ss (1.14 V, 105 C, high-resistance
passives, Q 10) and ff (1.26 V, -40 C, low-resistance passives, Q 12).

## Modes

The logic's state is STATUS bits 3:0.

| Code | State | What the IP does | Leaves when |
|---|---|---|---|
| 0 | BIAS | outputs at their reset values, pump off and parked, divider held | 20 logic cycles, to LOSS if the reference is not running |
| 1 | BAND | band 0, pump off, V_Ctrl parked, counts the oscillator over 128 reference cycles | the count picks a band, or FAIL when the reference lies outside both |
| 2 | TRIM | loop closed, injection off; checks the band by phase lock (the other band once), then searches the retiming bit and the trim code with the sampler | the code is set |
| 3 | ACQ | loop closed with the final code | `lock` has held for 40 cycles, or after 200 cycles to FAIL (BAND on a relock) |
| 4 | INJ | injection on | 16 cycles |
| 5 | GATE | gate opens glitch-free | 10 cycles |
| 6 | LOCKED | watches the reference and `lock`, tracks the trim from the sampler on skipped pulses | loss of reference, loss of phase lock (to BAND), disable |
| 7 | LOSS | injection and pump off, feedback held, `lor` set | 16 reference cycles back, then ACQ from the held band and code when `calibrated` is set, else BAND |
| 8 | FAIL | `cal_fail`, injection off, gate shut, V_Ctrl parked | the enable bit cleared |

Clearing the enable bit returns the logic to BIAS from any state and clears the status flags,
which is how you retry after `cal_fail`. doc/logic.md gives the windows and the trim search in
full.

## Registers

The registers sit on the APB-style port in the logic clock's domain. A transfer takes a setup
cycle and an access cycle with no wait states. `paddr` is a byte address whose two low bits are
ignored. Writes to read-only registers are ignored, and unused addresses read 0.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | CTRL | read, write | 0x0001 | control fields below |
| 0x04 | STATUS | read | 0x0000 | state and flags below |
| 0x08 | CODE | read | 0x0000 | trim code in eighths of a step (6:0), `qsel` (7), `trim` output (11:8) |
| 0x0C | HALF | read, write | 0x006A | half an oscillator period in eighths of a step (7:0), measured by TRIM when it can |
| 0x10 | COUNT | read | 0x0000 | last band count (7:0), 64 at 32 f_ref |

| CTRL bits | Field | Function |
|---|---|---|
| 0 | enable | 1 runs the sequence, 0 holds BIAS and clears the status flags |
| 1 | keep_gate | keeps `gate_en` high through a loss of reference and the relock |
| 2 | force_band_en | skips the band count and uses force_band (the other band is not tried) |
| 3 | force_band | band to use |
| 4 | force_code_en | skips the trim search and LOCKED tracking and uses force_qsel and force_code |
| 5 | force_qsel | retiming bit to use |
| 12:6 | force_code | code in eighths of a step, at most 120 |

| STATUS bits | Field |
|---|---|
| 3:0 | state, as in Modes |
| 4 | `locked` |
| 5 | `lor` |
| 6 | `cal_fail` |
| 7 | `calibrated` |
| 8 | `band` |
| 9 | `qsel` |

## Performance

doc/datasheet_rows.md lists every row of the specification with its limit, its figure, the run
that made the figure and its source (model, schematic or extracted core). It is generated by
`doc/datasheet_rows.py`. After a whole signoff run you regenerate it with

    /usr/bin/python3 doc/datasheet_rows.py --run "the clean-clone CI run of commit <hash>"

which reads `build/signoff/bacrys/` and `build/signoff/vco_core/` (`report.json` and
`spec/values.csv`). The table now holds the clean-clone CI run of commit d0e7936, in which every ten-cycle run of
the loop bench started in lock and dj was read against the reference. That run ended SIGNOFF OPEN
with every failing item in `signoff/pending`. Its divider bench gave no figure, because
`make loop-sweep` shared the machine with it and the bench's tt point ran past its time limit.
`doc/datasheet_interim.csv` holds
the figures typed before the first CI run of the table (`--interim doc/datasheet_interim.csv`).

Several rows are not met yet, among them the hold range at ss, the divider through a pulse at ss,
the ten-cycle transistor runs' count, correction sign and jitter at the five points whose lock
run was not in lock (tt 200 MHz gave 32, 16 and 0.996 ps), the gated clock's duty and runts at
ss, and the model's agreement with the transistors. `signoff/pending` gives each with its reason and its best figure.

The divide-by-2's CML outputs hold 2 tank cycles in every period from power-up through both bands
at the three corners and five crossings, without mismatch and with three mismatch seeds (the count
bench's full sweep on commit 0f50302, extracted core, doc/divider_count.md). After them the
converter and the gate still lose edges at ss under mismatch, and the converter gives almost no
clock at ss and -40 C (open item count-sweep-cmos).

The oscillator's two bands at tt are shown below, from the `vco` bench run by hand on the cells of
commit c728478 (extracted core); the crosses mark the lock points at 6.144 and 6.400 GHz.
doc/design_note.md fits them to the transformer-tank equations.

![Tuning curves at tt](vco_tuning.png)

Random jitter is an estimate from the impulse sensitivity function and `.noise` at the cycle's bias
points, with injection's suppression taken from the phase response that the same bench measures
(doc/noise_bench.md). It is 0.194 ps from 10 kHz to 100 MHz at ss against 1.5 ps in the clean-clone
CI run of commit dbf2f90, and 0.222 ps with a locking corner of 2.51 MHz before the converter's
input pair (`signoff sim signoff/bacrys.toml noise --corner ss` on commit c9d0901, extracted core).
The estimate does not count the tail's and the bias's noise that the core's amplitude-to-frequency
conversion turns into phase noise. The plot below comes from the latter run's table.

![Phase noise by source at ss, an estimate](phase_noise.png)

The logic's layout flow (doc/flow.md) routes `bacrys_ctrl` with no violation and no negative
slack at the slow and fast corners with a 5 % derate.

![Oscillator core layout](vco_core_layout.png)

`make plots` makes the four plots in doc/: the oscillator core's layout, the tuning curves, the
lock transient above and the phase noise by source.
