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
with its table in `build/signoff/bacrys/`.

Every row of the specification, with its limit, figure, run and source, is in the datasheet's
table (doc/datasheet_rows.md, written by `doc/datasheet_rows.py` from a signoff run's report).
`signoff/pending` lists every row and part that is not met or not built, with its reason and
its best figure. The oscillator's design and its fit to the transformer-tank equations are in
doc/design_note.md, the logic's layout flow in doc/flow.md, the gate bench in
doc/gate_bench.md and the noise bench in doc/noise_bench.md. Random jitter (`noise` bench) is an
estimate from the impulse sensitivity function and `.noise`, never a measurement.

Each bench makes its own ngspice runs and logs the CPU time of each. In the clean-clone CI run here of
commit 7f294db, alone on the 8 cores, `.ci/run` took 98 minutes from start to end (exit 0, SIGNOFF
OPEN for the IP and SIGNOFF PASS for the core); `doc/ci_time.py` reads each point's ngspice CPU and
its span, from its first deck to its last log, which is the chain of runs that the point waited
for, out of that run's folders:

| Bench | Points | ngspice runs a point | ngspice CPU a point (min) | CPU in all (min) | point's span (min) |
|---|---|---|---|---|---|
| blocks | 6 | 18 to 19 | 18.3 to 24.1 | 126.9 | 30.5 to 42.9 |
| divider | 3 | 20 | 19.1 to 21.5 | 60.7 | 29.4 to 33.1 |
| gate | 10 | 4 | 4.0 to 4.4 | 41.9 | 6.2 to 8.5 |
| inj | 1 | 19 | 56.8 | 56.8 | 54.6 |
| loop | 6 | 25 to 26 | 46.5 to 53.1 | 302.2 | 61.0 to 73.4 |
| noise | 1 | 22 | 14.7 | 14.7 | 18.3 |
| pump | 3 | 11 | 3.4 to 3.6 | 10.5 | 7.5 to 8.3 |
| vco | 3 | 8 | 7.0 to 7.6 | 22.1 | 20.4 to 22.2 |
| clk_gate_latch_phase: gate | 10 | 4 | 3.2 to 3.9 | 35.0 | 2.8 to 3.6 |
| core (the core's configuration) | 3 | 2 | 3.0 to 3.1 | 9.2 | 8.4 to 8.5 |

ngspice CPU in all (this configuration): 671 minutes; first deck to last log: 97 minutes; the core's configuration added 9 minutes of CPU

The logic bench (under a minute) and the flow (about 13 minutes of wall time on four threads) make no
ngspice run. doc/ci_time.md gives each cut, the figures it moved, the CPU by kind of run and why
the specification's aim of 30 minutes and the plan's 50 minutes and 400 minutes of ngspice CPU
are out of reach under the project's rules (open item ci-time).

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
| `make plots` | The layout, tuning-curve, lock and phase-noise plots in `doc/` from runs that it makes |
| `make flow` | The logic through the stock OpenROAD flow with slow and fast timing and the kit's DRC deck, in `build/flow` |

`make test` needs the `signoff` command, which is the project's sign-off and is installed on
the project's machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The other
tools are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator, Icarus Verilog,
Yosys, g++, GNU make, the klayout module of the EDA Python (`$PYTHON_EXE`, for the kit's PCells)
and gdstk, which `.ci/run` installs from PyPI in `build/venv`; signoff runs KLayout, Magic and
netgen for the core's checks. The `flow` bench needs OpenROAD-flow-scripts under `$FLOW_HOME`
with its OpenROAD, a Yosys with `read_slang`, and KLayout for the kit's DRC deck. `make plots`
adds matplotlib from PyPI to `build/venv` and draws the phase noise with ImageMagick's `magick`. `.ci/run` installs the packages that can be installed and stops when a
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
