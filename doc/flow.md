# Control logic layout

The control logic `bacrys_ctrl` is placed and routed by the stock OpenROAD-flow-scripts flow on
the ihp-sg13g2 platform, with the flow's own scripts and the settings in `flow/config.mk`. The
flow is timed at the slow and the fast corner with a 5 % derate, and its final GDS is checked
with the kit's KLayout DRC deck.

You run it with `make flow`, or as the bench `flow` of `signoff/bacrys.toml`. Both call
`flow/flow.py`, which empties `build/flow`, runs the flow stage by stage on four threads, runs the
DRC deck and prints the figures below. Synthesis reads the SystemVerilog through yosys's
`read_slang`, so no conversion step is needed.

## Floorplan

The die is a square of 325.8 um, sized for a core utilization of 40 %. After timing repair the
cells take 47 % of the core (39195 um^2), and filler cells take the rest. Placement density is
0.60. The platform's power grid and core ring are used as they are.

| Edge | Pins |
|---|---|
| West | `rst_n`, the register port (`psel`, `penable`, `pwrite`, `paddr`, `pwdata`, `prdata`, `pready`) and the status (`locked`, `lor`, `cal_fail`, `calibrated`) |
| East | `clk`, `ref_clk` and every signal to or from the analog blocks (`lock`, `miss`, `late`, `band`, `pol`, `trim`, `qsel`, `cp_en`, `park`, `rearm`, `fb_hold`, `inj_en`, `smp_en`, `gate_en`) |

The routing tracks of Metal1 to Metal5 are laid on the cells' pitches (0.48 um in x, 0.42 um in
y), and global routing reserves 30 % of those layers. The clock tree's leaf clusters hold at
most 8 sinks, because the Liberty's fanout limit of 8 binds the tree too.

## Clocks

| Clock | Source | Period | Timed against |
|---|---|---|---|
| `clk` | f_vco/64 | 10 ns (100 MHz) | the register port, the analog controls and the status |
| `ref_clk` | reference after its receiver | 5 ns (200 MHz) | the reference domain, `inj_en` and `smp_en` |

The two clocks are asynchronous and meet only through two-flop synchronisers, so no path
between them is timed. Both carry 0.15 ns of uncertainty. The prescaler's output
(`prescale_msb`) is data, synchronised into `clk`, so it is not a clock.

Inputs and outputs are constrained as follows:

- The register port's inputs arrive 4 ns after `clk` at most and 0.5 ns at least, from a
  `sg13g2_buf_2`.
- `rst_n`, `lock`, `miss` and `late` enter through synchronisers, so paths from them are false.
- Every output must be valid 4 ns before the next `clk` edge and drives 20 fF. `inj_en` and
  `smp_en` are gated by the reference domain too, so they must also be valid 2 ns before the next
  `ref_clk` edge.

## Corners and derate

| Corner | Liberty | Use |
|---|---|---|
| slow | 1.08 V, 125 C | setup and hold |
| fast | 1.32 V, -40 C | setup and hold |

`set_timing_derate` makes every late path 5 % slower and every early path 5 % faster, at both
corners. The flow repairs both corners with 0.1 ns of setup and hold margin. After extraction
(OpenRCX), a hook of the final report (`flow/corners.tcl`) writes the worst paths of each corner
alone to `6_corner_slow.rpt` and `6_corner_fast.rpt`, and the script takes the worst setup and
hold slack of each from them.

## Results

The figures come from `signoff sim signoff/bacrys.toml flow --corner tt` on commit a376276, run
here. They are from the routed layout with its extracted parasitics.

| Figure | Value | Report it is read from |
|---|---|---|
| `route_violations` | 0 | `5_2_route.json` (detailed routing) |
| `antenna_violations` | 0 nets | `5_2_route.json` (last antenna check) |
| `setup_slack_slow_ns` | 1.976 ns (`ref_clk`) | `6_corner_slow.rpt` |
| `hold_slack_slow_ns` | 0.132 ns | `6_corner_slow.rpt` |
| `setup_slack_fast_ns` | 2.492 ns | `6_corner_fast.rpt` |
| `hold_slack_fast_ns` | 0.079 ns | `6_corner_fast.rpt` |
| `drc_markers` | 6 | the DRC deck's `*_full.lyrdb` |

The worst `clk` setup path at the slow corner has 2.200 ns of slack. The run took 11.4 minutes
of wall time and 21.1 minutes of CPU time.

A missing report, a report without setup or hold paths, or a missing metric stops the script
with a non-zero exit, and so does a DRC run that does not finish. The DRC script itself exits
with 1 when it finds markers, so its database decides the count.

## DRC

The six markers are the global density minimums of Activ and Metal1 to Metal5, which the block
misses when it is checked alone. Every other rule of the deck is clean. The flow draws metal
fill but no Activ fill, and density is met by the chip's own fill. The row `flow_drc` is a
stretch row and stays missed (doc/failures/flow-density.md).

The flow's own LVS (`make lvs`) is not run.
