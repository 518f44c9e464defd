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

RESULTS_TABLE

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

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits |
| `benches/` | ngspice decks and the bench scripts that signoff runs, `assembly/` (top level and divider chain), `tables/`, `closure/` |
| `measure/` | the C++ measurement program and its tests |
| `signoff/` | the configuration, the locked limits copy, `pending` |
| `doc/` | design notes, the design review table, failure notes |
| `tests/` | test inputs (`cases/`), taken files (`fixtures/`), planted faults (`faults/`) |
