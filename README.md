# Bacrys

Bacrys is an injection-locked x32 clock multiplier for the write-clock and strobe timing of a
DRAM interface PHY, on IHP SG13G2 1.2 V CMOS. It takes a 192 to 200 MHz CMOS reference and gives
the PHY a 6.144 to 6.400 GHz CML clock and gated 3.072 to 3.200 GHz CMOS clocks in quadrature.
The oscillator is a class-C LC VCO whose varactors sit on the secondary of a transformer
(k = 0.76). The secondary's centre tap V_C selects one of two bands and V_Ctrl tunes inside it.
Each reference edge fires a short pulse that shorts the tank, so the oscillator's phase follows
the reference. A frequency-tracking loop of about 2 MHz (PFD, charge pump, passive filter) keeps
the free-running frequency on 32 times the reference, so that injection corrects phase only.

```
 refin -> ref_rx --+--> inj_pulse (AC-coupled NMOS across pp/pn, timing sampler) --+
                   |                                                               v
                   +--> pfd --> cp --> lpf --> vctl --> vco_core <--> windings (k = 0.76)
                   |     ^                             |  primary pp/pn, secondary sp/sn, V_C
                   |     |                             +--> cml_buf ------------> ck6g4 (CML)
                   |     |                             +--> div2_cml (I, Q at 3.2 GHz)
                   |     |                                   |--> cml2cmos -> clk_gate -> gki, gkq
                   |     +-- fb (retimed by I) <-- tspc_div x5
 bias (constant-gm) --> tails, pump, divider and buffer currents, mid-rail
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) and names the bench that
made it. A bench can be run by hand at one corner
(`RUN=<folder> CORNER=<corner> /usr/bin/python3 benches/<bench>.py`, results in
`build/work/<folder>`), and `signoff run signoff/bacrys.toml` runs every bench at every corner,
with its table in `build/signoff/bacrys/`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| range_low | at most 6.144 GHz | 6.034, 6.000, 6.053 GHz (tt, ss, ff) | `vco`, each corner |
| range_high | at least 6.400 GHz | 6.563, 6.483, 6.615 GHz | `vco`, each corner |
| band_overlap | at least 60 MHz | 94, 85, 102 MHz | `vco`, each corner |
| K_vco at the lock points | 300 to 600 MHz/V (plan) | 413 to 472 MHz/V, ratio at most 1.06 | `vco`, each corner |
| inj_hold | at least 20 MHz at ss, qw = 12 | 4.4 MHz, not met | `inj`, ss |
| lock_tt | at most 5 ps | 0.07 ps at 200 MHz, 0.15 ps at 192 MHz | `loop`, tt, second settling run with injection off |
| lock | at most 5 ps | 0.06 and 0.02 ps (ss, 200 and 192 MHz), 0.07 and 0.01 ps (ff) | `loop`, second settling run with injection off |
| cycle_count | exactly 32 | 31 and 31 (tt, 200 and 192 MHz), 32 and 33 (ss), 31 and 31 (ff), not met | `loop`, ten-cycle transistor run |
| correction_sign | 1 | 1 at tt, at ss and 192 MHz and at ff; 0 at ss and 200 MHz; confounded by the pulses' drift, not met | the same runs |
| dj | at most 4 ps | 22.3 and 24.7 ps (tt), 5.32 and 4.73 ps (ss), 33.1 and 33.8 ps (ff), not met | the same runs |
| power | at most 20 mW at tt | 11.5 mW (200 MHz), 11.4 mW (192 MHz) | the same runs |
| spur (stretch row) | at most -45 dBc | -49.0, -46.7, -51.4 dBc (tt, ss, ff) | `pump`, each corner, with the oscillator's gain |

The `vco`, `inj`, `pump` and `loop` figures come from the whole `.ci/run` on a clean clone of
commit c1d71aa (schematic); the later commits change the documentation and the reasons in
`signoff/pending` alone
(`build/signoff/bacrys/spec/<bench>/<corner>/command.log`). The settling is two runs of 0.3 and
0.4 us, the second started where the first ended with C1 back at the model's lock point, and the
ten-cycle run takes 50 steps an oscillator cycle; `doc/loop_bench.md` says why.

Rows not listed here are not built yet. `signoff/pending` lists each with its reason, and
`doc/loop_bench.md` says how the loop bench closes the loop.

The oscillator's two bands tune with opposite signs (band 0, V_C = 0, about -450 MHz/V, band 1
about +450 MHz/V), because with the kit's MOS devices the varactors work in inversion only. The
pump's `pol` input is therefore driven with the inverse of `band`, so that UP always raises the
frequency.

## Commands

| Command | What it does |
|---|---|
| `make run` | The locked loop at tt (`signoff sim signoff/bacrys.toml loop --corner tt`), printing its figures |
| `make test` | The measurement program's known-answer tests, then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make tables` | The sizing tables (gm/ID, delay, varactor C-V, switch on-resistance) in `build/tables/` |

`make test` needs the `signoff` command, which is the project's sign-off and is installed on
the project's machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The other
tools are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, g++ and GNU make. `.ci/run`
installs the packages that can be installed and stops when a tool is missing.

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
| `benches/` | ngspice decks and the bench scripts that signoff runs, `assembly/` (top level and divider chain), `tables/`, `closure/` |
| `measure/` | the C++ measurement program and its tests |
| `signoff/` | the configuration, the locked limits copy, `pending` |
| `doc/` | design notes, the design review table, failure notes |
| `tests/` | test inputs (`cases/`), taken files (`fixtures/`), planted faults (`faults/`) |
