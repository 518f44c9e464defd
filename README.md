# Bacrys

Bacrys is an injection-locked x32 clock multiplier for the write-clock and strobe timing of a
DRAM interface PHY, on IHP SG13G2 1.2 V CMOS. It takes a 192 to 200 MHz CMOS reference and gives
the PHY a 6.144 to 6.400 GHz CML clock and gated 3.072 to 3.200 GHz CMOS clocks in quadrature.
The oscillator is a class-C LC VCO whose varactors sit on the secondary of a transformer
(k = 0.76). The secondary's centre tap V_C selects one of two bands and V_Ctrl tunes inside it.
Each reference edge fires a short pulse that shorts the tank, so the oscillator's phase follows
the reference. A frequency-tracking loop of about 2.5 MHz (PFD, charge pump, passive filter) keeps
the free-running frequency on 32 times the reference, so that injection corrects phase only.

```
 refin -> ref_rx --+--> inj_pulse (NMOS through 4.5 pF couplers across pp/pn, timing sampler) --+
                   |                                                                             v
                   +--> pfd --> cp --> lpf --> vctl --> vco_core <--> windings (k = 0.76)
                   |     ^                             |  primary pp/pn, secondary sp/sn, V_C
                   |     |                             +--> cml_buf ------------> ck6g4 (CML)
                   |     |                             +--> div2_cml (I, Q at 3.2 GHz)
                   |     |                                   |--> cml2cmos -> clk_gate -> gki, gkq
                   |     +-- fb (retimed by I or Q) <-- tspc_div x4, held and released on ref
                   +--> bacrys_ctrl (clk = f_vco/64 on its own branch): band, trim, qsel, enables
 bias (constant-gm) --> tails, pump, divider and buffer currents, mid-rail
```

## Results

The oscillator core is drawn (`layout/vco_core.py`, doc/vco_core_layout.md), and every bench that
holds it simulates its extracted netlist: Magic's extraction through signoff, with the gate
fingers joined into the schematic's units and every wiring capacitance and resistor kept
(`make extracted`). The other blocks are schematics. Each figure names the run that made it and
its source: extracted (the drawn core with the other blocks' schematics), schematic (no core in
the bench) or model. A bench can be run by hand at one corner
(`RUN=<folder> CORNER=<corner> /usr/bin/python3 benches/<bench>.py`, results in
`build/work/<folder>`), and `signoff run signoff/bacrys.toml` runs every bench at every corner,
with its table in `build/signoff/bacrys/`. The loop bench's own figures at every corner come
from the CI run and are read from that table.

The table below comes from the CI run of commit 0fd8e4d, before the split-driver pulse, the
tail reference with the 0.6 pF tail capacitor, and the divider bench. Those changes move every
row that holds the oscillator or the pulse, and their own figures from runs by hand are in
doc/inj_sizing.md, doc/vco_sizing.md and `signoff/pending`; the `divider` bench by hand at tt
(commit 20e42df with the new pulse, extracted) lost no I clock edge at the 16 positions within a
quarter period of the phase response's zero, and 6 over the 8 positions beyond.

| Row | Limit | Figure (tt, ss, ff; 192 and 200 MHz where both) | Run, source |
|---|---|---|---|
| range_low, range_high | at most 6.144 GHz, at least 6.400 GHz | 6.052 to 6.494, 6.079 to 6.505, 6.017 to 6.474 GHz | `vco` bench in the CI run, extracted |
| band_overlap, core_overlap | at least 60 MHz | 161, 159, 165 MHz | the same runs; `core` bench of the core's own configuration in the CI run (core with its windings, divider, output buffer and pulse generator as loads), extracted |
| K_vco at the lock points | 300 to 600 MHz/V (plan) | 676 and 750, 530 and 723, 755 and 725 MHz/V, not met at five points | `loop` bench in the CI run, extracted |
| vco_stress | at least 0 V | 0.17, 0.23, -0.07 V, not met at ff | `vco` bench in the CI run, extracted |
| inj_hold | at least 20 MHz at ss, qw = 12 | 0 MHz: the phase response at this point has no restoring zero, not met | `inj` bench in the CI run, extracted |
| lock_tt, lock | at most 5 ps | 0.99 and 0.71, 0.16 and 0.34, 0.17 and 0.35 ps | `loop` bench's settling run in the CI run (transistor PFD, pump, filter, bias, receiver and pulse generator; phase-domain oscillator whose phase response and gain are read from runs of the extracted core) |
| cycle_count, correction_sign, dj | 32, 1, at most 4 ps | 29 and 27, 33 and 33, 27 and 33; 1 and 0, 1 and 1, 1 and 1; 117.8 and 179.3, 3.30 and 3.63, 149.6 and 12.2 ps, not met | `loop` bench's ten-cycle runs of the whole IP in the CI run, extracted |
| half_rate_count | 16 | 8 and 7, 4 and 7, 8 and 9, not met; tank cycles a feedback period (tr_fb_cycles, no row) 58 and 53, 71 and 92, 53 and 55 against 32 | the same runs (the CMOS I clock's rising edges in the reference cycle furthest from 16) |
| power | at most 20 mW at tt | 9.86 and 10.11 mW | the same runs |
| model_phase_step, model_freq_step | at most 20 % | 539 and 540, 474 and 539, 671 and 400 %; 1335 and 1738, 2351 and 2762, 1831 and 1367 %, not met (the whole IP does not lock, so the transistor runs drift from the model's equilibrium) | the same runs against `bacrys_model step` |
| sampler error at the lock points | within 1.5 ps (plan) | -4.75 and +5.49, -22.99 and -18.85, -3.34 and +13.21 ps, not met; polarity check 1 at every point | `loop` bench's sampler sweeps in the CI run (reference a clock at f_ref), extracted |
| ftl_bw, ftl_pm | 1 to 3 MHz, at least 55 deg | 2.43 and 2.67, 2.27 and 2.98, 2.39 and 2.30 MHz; 63.3 and 62.8, 62.1 and 59.0, 64.4 and 64.9 deg | `blocks` bench in the CI run (model, fitted to the blocks bench's own runs of the extracted core at the point) |
| the same with the pump's small-signal gain (no row) | | gain 1.21 and 1.30, 1.16 and 1.28, 1.24 and 1.29; 2.88 and 3.34, 2.58 and 3.64, 2.89 and 2.91 MHz, above 3 MHz at two points (open item pump-gain) | the same runs (model, I_cp scaled by the pump's gain at the lock point) |
| lock_time, relock_time | at most 8 us, at most 2 us | 7.76 and 7.84, 7.80 and 6.98, 7.61 and 7.48 us; 1.32 and 1.26, 1.12 and 1.20, 1.57 and 1.54 us | the same runs (model) |
| locked_offset_mhz, locked_held (no row) | within 3 MHz (plan), 1 | +3.72 and -3.71, +7.22 and +6.20, +3.41 and -10.97 MHz, not met; 1 at every point | the same runs (model, 50 us in LOCKED from lock; open item loop-locked-drift) |
| logic_failures, logic_cal_fail, logic_reset_x | 0, 1, 0 | 0 of 67 cases, with 1 listed miss (locked_50us_sampler_+1.5ps); 1; 0 | `logic` bench in the CI run (model with the nominal parameter set and the filter from its cell; Icarus) |
| I_cp (plan) | 125 uA within 15 % | 113, 123, 109 uA | `pump` bench in the CI run, schematic |
| coincident charge (plan) | within 2 fC | 0.30, 0.66, -0.87 fC (pol 0) | the same runs |
| spur (stretch row) | at most -45 dBc | -54.2, -51.0, -54.7 dBc | the same runs |
| core's DRC, LVS, extraction | none, match | no violation; 96 devices and 11 ports match; 390 fF and 3 resistors of wiring; 10580 um2 | the core's configuration in the CI run, drawn core |

The CI run is a clean-clone `.ci/run` here of commit 0fd8e4d: 84 minutes, 439 minutes of CPU,
beside `make loop-sweep` on the same 8 cores throughout (the run of commit d1ab006, alone on the
machine, took 47 minutes), SIGNOFF OPEN for the IP (every failing row in `signoff/pending`, both
planted logic faults caught) and SIGNOFF PASS for the core (its planted layout fault, a V_C
switch's drain left open, caught by LVS). The rows noise, gate and flow have no bench yet. The
loop bench over the reference at tt is in doc/loop_sweep.md (`make loop-sweep` on commit
0fd8e4d). The crossings of the corners in doc/crossings.md were run on the schematic core, with
the pump mirror of eight fingers. Magic's own netlist, one device a gate finger, is not
simulated; its bands lie lower than the joined netlist's (doc/failures/core-merged-instances.md).

Each bench makes its own ngspice runs and logs their CPU time; in the CI run above, a point took:

| Bench | Points | ngspice CPU a point (min) |
|---|---|---|
| loop | tt, ss, ff at 192 and 200 MHz | 37.6 to 42.7 |
| blocks | the same | 19.0 to 21.6 |
| inj | ss, qw = 12 | 39.0 |
| divider | tt, ss, ff | 19.2 at tt (by hand, commit 20e42df) |
| vco | tt, ss, ff | 4.5 to 4.6 |
| core (the core's configuration) | tt, ss, ff | 3.7 to 3.8 |
| pump | tt, ss, ff | 2.6 to 3.0 |
| logic | one | under 1 (2.2 s of the model) |

`signoff/pending` lists every row and part that is not met or not built, with its reason, and
`doc/loop_bench.md` says how the loop and blocks benches close the loop.

The oscillator's two bands tune with opposite signs (band 0, V_C = 0, tunes down; band 1 tunes
up), because with the kit's MOS devices the varactors work in inversion only. The pump's `pol`
input is driven with the inverse of `band`, so that UP always raises the frequency.

## Commands

| Command | What it does |
|---|---|
| `make run` | The locked loop at tt (`signoff sim signoff/bacrys.toml loop --corner tt`), printing its figures |
| `make test` | The known-answer tests of the measurement program and the loop model, the logic's lint, synthesis check and own testbench, then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make tables` | The sizing tables (gm/ID, delay, varactor C-V, switch on-resistance) in `build/tables/` |
| `make logic-bench` | The logic's reset test in Icarus and its bench on the loop model, as signoff runs them |
| `make benchmark` | One whole lock from reset in the loop model, timed |
| `make loop-fine` | The loop bench at tt with its ten-cycle runs at 200 steps an oscillator cycle, outside CI |
| `make loop-sweep` | The loop bench at tt at five references from 192 to 200 MHz, outside CI, its table in `doc/loop_sweep.md` |
| `make crossings` | Each block's shortest bench at the four crossings of the corners, outside CI (doc/crossings.md) |
| `make gds` | The oscillator core's layout, `build/gds/vco_core.gds` |
| `make extracted` | Its extraction through signoff, with the fingers joined into the schematic's units (`build/merged/vco_core.spice`) |
| `make layout-plot` | The layout plot `doc/vco_core_layout.png` from the built GDS |

`make test` needs the `signoff` command, which is the project's sign-off and is installed on
the project's machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The other
tools are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator, Icarus Verilog,
Yosys, g++, GNU make, the klayout module of the EDA Python (`$PYTHON_EXE`, for the kit's PCells)
and gdstk, which `.ci/run` installs from PyPI in `build/venv`; signoff runs KLayout, Magic and
netgen for the core's checks. `.ci/run` installs the packages that can be installed and stops when a
tool is missing.

## Registers

The control logic's registers sit on an APB-style port in the `clk` domain. A transfer takes a
setup cycle and an access cycle with no wait states (`pready` is tied high). `paddr` is a byte
address whose two low bits are ignored. Writes to read-only registers are ignored, and unused
addresses read 0. `doc/logic.md` describes the sequence that the fields control.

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
| 3:0 | state (0 BIAS, 1 BAND, 2 TRIM, 3 ACQ, 4 INJ, 5 GATE, 6 LOCKED, 7 LOSS, 8 FAIL) |
| 4 | `locked` |
| 5 | `lor` |
| 6 | `cal_fail` |
| 7 | `calibrated` |
| 8 | `band` |
| 9 | `qsel` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits |
| `layout/` | the oscillator core's layout script, the finger-joining script for its extraction, the plot script |
| `benches/` | ngspice decks and the bench scripts that signoff runs, `assembly/` (top level and divider chain), `tables/`, `closure/` |
| `measure/` | the C++ measurement program and its tests |
| `rtl/` | the control logic in SystemVerilog, its lint, synthesis check and testbenches |
| `model/` | the event-driven C++ loop model around the Verilated logic, its tests and the logic bench |
| `signoff/` | the configuration, the locked limits copy, `pending` |
| `doc/` | design notes, the design review table, failure notes |
| `tests/` | test inputs (`cases/`), taken files (`fixtures/`), planted faults (`faults/`) |
