# Output and divider path

The tank nodes drive `div2_cml`, whose I outputs feed one `cml2cmos` and whose Q outputs feed
another. The CMOS I clock clocks the first `tspc_div` stage (1.6 GHz). Four more stages on their
own branch give the 100 MHz logic clock `lclk`, and three held stages give the 200 MHz feedback,
which `retime_ff` returns to the I or the Q clock as `fb`. `clk_gate` gates the I and Q clocks. `cml_buf` drives the PHY's CML clock from the same tank nodes. The
assembly `benches/assembly/divider_chain.spice` wires the path together.

Every figure in this note comes from the schematic, in runs made before the core was drawn, and names the
run that made it.

## Ports

| Cell | Ports | Note |
|---|---|---|
| div2_cml | ckp ckn ip in qp qn ib vdd vss | ib is the drain of a diode-connected NMOS (2u/0.26u), Q lags I by a quarter period |
| cml2cmos | inp inn out vdd vss | out is in phase with inp |
| tspc_div | ck q qb vdd vss | toggles on the rising edge of ck |
| tspc_div_holdhi, tspc_div_holdlo | ck hold q qb vdd vss | as tspc_div, qb held high or low while hold is high (in `tspc_div.spice`) |
| fb_hold_ff | ref d hold vdd vss | hold takes d on the rising edge of ref (in `tspc_div.spice`) |
| retime_ff | d ckd cki ckq qsel q vdd vss | d from the fourth stage's qb, ckd from the first stage's q, qsel 1 samples on ckq instead of cki |
| clk_gate | cki ckq en outi outq vdd vss | en is the asynchronous gate enable, outi and outq are the gated clocks |
| cml_buf | inp inn outp outn ib vdd vss | ib as in div2_cml |
| divider_chain | ckp ckn ib gate_en ref fb_hold qsel cki ckq fb lclk gki gkq vdd vss | assembly, not a signoff cell |

## Design

`div2_cml` couples the tank into its clock pair through 96 fF cap_cmim, because the tank sits
at VDD and the clock pair sits on the tail. A rppd divider biases the clock gates at 0.78 VDD.
Each latch tail mirrors ib 15 times (0.75 mA), the loads are 700 ohm, and the hold pairs are as
wide as the data pairs (12u). With the clock frozen at its peak, the hold loop's gain at balance
is then 1.64 to 1.93 at the three corners and five crossings, against 1.25 to 1.57 with 8u hold
pairs and 560 ohm (`make study-divider`, doc/divider_study.md), so the latches never rest
balanced. The master latch gives I
and the slave gives Q, so Q always lags I by a quarter period.

`cml2cmos` couples each CML input into an inverter held at its trip point by a 20 kohm rppd.
Three more inverters of the same P/N ratio follow, because an inverter biased at its trip point
has a gain of only 1.5 to 2 at 3.3 GHz at ss. A weak cross-coupled pair aligns the two sides.
The P/N ratio of 2.55 centres the gated clocks at ss.

The fourth TSPC stage trails the I clock by one to two I periods, depending on the corner, so
`retime_ff` first samples it on the 1.6 GHz output of the first stage and then on the I clock,
delayed inside the cell by two inverters. A second copy of that flop samples on the Q clock
behind its own two inverters, and a NAND mux after the two flops passes the I copy with `qsel`
low and the Q copy with `qsel` high. The feedback edge then keeps a fixed place in the period of
the chosen clock, and `qsel` high moves it by the spacing of the CMOS I and Q clocks, which is
ideally a quarter I period, half an oscillator period. A clock select in front of a single flop
moved the sampling window at ss (see the failure notes).

`fb_hold` stops the feedback. A true single-phase flip-flop clocked by the reference samples it,
so the hold is taken and released on a rising reference edge. While `hold` is high the second,
third and fourth stages are held at a preset count, and the feedback stays high. On release they
count on from the preset on each rising edge of the first stage, and the first rising `fb` comes
about one reference period after the releasing edge. The first stage is never held, and the
logic clock branches off it, so `lclk` keeps running through a hold. The preset (qb4 qb3 qb2 =
1 0 1) sets where the first feedback edge lands. Because the release is not aligned with the
first stage, that place moves with the reference's phase over one first-stage period (625 ps at
6.4 GHz).

The held stages use two variants of `tspc_div`. `tspc_div_holdhi` pulls its middle node low and
cuts its precharge, so qb is driven high. `tspc_div_holdlo` pulls qb low and cuts its pull-up.
Note that a `tspc_div_holdlo` released while its clock is high lets qb rise at once, which counts
as an edge, so it is not used next to the free-running first stage.

The hold flop's output node floats while the reference is low, so at power-up the node shunts of
the decks take it low and the divider runs. Its state lasts only while the reference runs, like
the other TSPC flops.

`clk_gate` synchronises the enable with two TSPC flops on the rising I edge, and a static
inverter after the second gives the inverted enable. A latch that is transparent while the I
clock is low stores it and drives the I NAND. A second latch, transparent while the delayed Q
clock is low, takes the I enable and drives the Q NAND.
Both NANDs take their clocks through two inverters, which gives each enable half a period plus
that delay to settle. The Q gate therefore opens and closes a quarter period after the I gate,
with the same pulse count, whatever the phase of the enable.

The TSPC flops keep their state on dynamic nodes, which hold only while the I clock runs. The
inverter after them is needed because the second flop's output floats while the I clock is low,
when the I latch's pass gate and keeper load it. If the I clock stops, each gated output still
follows its own clock, but the synchroniser loses its state and needs two I cycles after the
clock returns. The stopped clock has not been simulated.

`cml_buf` couples the tank into a 1.1 mA stage with 330 ohm loads, followed by a 1.7 mA stage with
180 ohm loads into the PHY load.

## Device count

The transistor run time of the whole loop grows with the number of MOS devices, and the divider
chain holds 320 of them.

| Cell | Instances in the chain | Transistors each | Transistors in the chain |
|---|---|---|---|
| div2_cml | 1 | 15 | 15 |
| cml2cmos | 2 | 26 | 52 |
| tspc_div | 5 | 11 | 55 |
| tspc_div_holdhi, tspc_div_holdlo | 3 | 13 | 39 |
| fb_hold_ff | 1 | 15 | 15 |
| retime_ff | 1 | 82 | 82 |
| clk_gate | 1 | 62 | 62 |
| divider_chain | | | 320 |

## Running the benches

You run the block benches with

```
RUN=out /usr/bin/python3 benches/blocks/run_blocks.py tt ss
```

Corners and parts can be named on the command line (`tt`, `ss`, `ff`, `chain`, `buffer`,
`gate`, `hold`). The chain bench drives the tank nodes with a differential sine about VDD through kit
resistors (1.0 V peak differential at tt and ff, 0.8 V at ss), and every block is loaded by its
real next stage. Each gated clock carries 50 fF, an estimate of the PHY's clock input, since
the specification gives no figure. The gate part opens and closes the gate at eight phases of
the I clock with a 6.4 GHz tank. The bench sets an initial imbalance on the divider, because a
noiseless simulation would keep its symmetric state. You must do the same in any deck that
includes the divider.

The hold part (`benches/blocks/hold.sp`) runs the whole `divider_chain` assembly on the same
tank drive with a 50 ps reference at a 32nd of the tank frequency, both through kit resistors.
`fb_hold` rises 3.4 reference periods in and falls four periods later, each between reference
edges, and the run goes on for 2.6 periods after the release. It runs three times: on I, on Q,
and on I with the reference half a first-stage period later. It prints when the hold follows
the reference edge on both changes, how many feedback periods the hold removed, the logic
clock's frequency while held, where the feedback lands against the next reference edge after
release (a lead is negative), and how far `qsel` moves the feedback edges after release.

The sizing tables are written by `make tables` to `build/tables/`: gm/ID, ID/W, fT and gm/gds
against VGS for both lv devices (`gmid_*.txt`), FO4 delay (`fo4.txt`) and the highest clock that
a `tspc_div` stage halves (`tspc_toggle.txt`).

## Results

Figures from `benches/blocks/run_blocks.py`, schematic. The ff column, apart from its delay-table
rows, was measured before the synchronising flops of `clk_gate` became TSPC flops, and it has
not been rerun since. For its rows outside the gate, only the load on the I clock has changed.
None of the chain, gate and power figures below has been rerun since the logic clock got its own
branch, three stages became held stages and the retiming flop got its Q copy, so they describe
the earlier chain.

| Figure | tt | ss | ff |
|---|---|---|---|
| Tank for the divider runs (GHz) | 6.4 | 6.6 and 6.0 | 6.4 |
| div2_cml divides by 2 | yes | yes, at 6.0 and 6.6 GHz | yes |
| fb and lclk ratios to the tank | 32, 64 | 32, 64 | 32, 64 |
| CMOS I and Q clocks, shortest high or low time (%) | 48.3 | 46.5 at 6.0 GHz, 41.9 at 6.6 GHz | 48.3 |
| Gated clocks, shortest high or low time over 8 enable phases, 6.4 GHz tank (%) | 49.6 | 47.0 | not rerun |
| Gated clocks, runts and I-to-Q pulse-count difference | 0 and 0 | 0 and 0 | not rerun |
| Q gate after I gate (ps) | 60 to 62 | 58 to 63 | not rerun |
| cml_buf output swing, peak to peak differential (V) | 0.47 | 0.41 | not run |
| FO4 delay, 1u/2.7u inverter (ps), delay tables | 83 | 115 | 61 |
| Highest clock a tspc_div stage halves (GHz), delay tables | 7 | 5 | 8, the top of the sweep |

The power of div2_cml includes the 50 uA of ib, and the power of clk_gate is taken with the gate
open (a separate tt run of the chain bench, averaged from 11 to 18 ns while the gate is open). The
div2_cml row comes from a tt run of the chain bench by hand on the present divide-by-2 (run folder
`build/work/blocks_chain_tt_new`), and the other rows from the earlier chain.

| Block | Power at tt (mW) | Budget (mW) |
|---|---|---|
| div2_cml, with its ib | 1.67 | 2.4 |
| two cml2cmos | 1.83 | 3.0 with clk_gate |
| clk_gate, open, 50 fF on each output | 1.81 | |
| five tspc_div | 0.39 | 0.6 |
| retime_ff | 0.17 | |
| cml_buf, 2 x 100 fF | 3.23 | 3.6 |

### Feedback hold and I or Q retiming

Figures from the hold part of `benches/blocks/run_blocks.py` (schematic, 6.4 GHz tank at both
corners, run folders `build/work/pump-blk-tt2` and `pump-blk-ss3`).

| Figure | tt | ss |
|---|---|---|
| hold taken after the reference edge (ps) | 195 | 268 |
| hold released after the reference edge (ps) | 132 | 179 |
| feedback periods removed by a four-period hold | 4, 5 with the later reference | 4 |
| logic clock while held (MHz) | 100.0 | 100.0 |
| first feedback edge after the next reference edge, on I (ps) | 640 | 1095 |
| the same with the reference half a first-stage period later (ps) | 327 | 782 |
| feedback moved by `qsel` (ps) | 59.6 | -180, or -24 modulo an oscillator period |
| half an oscillator period (ps) | 78.1 | 78.1 |

The hold stops the feedback and keeps the logic clock at f_vco/64, and the release follows the
reference edge. The feedback then starts 0.33 to 1.1 ns after the reference edge, against up to a
whole reference period before. The Q retiming moves the feedback as intended at tt only.

## Open problems

`qsel` moves the feedback by 59.6 ps at tt rather than the 78 ps of half an oscillator
period, because the CMOS Q clock trails the I clock by 67 ps there and the two flop copies and
the mux inputs add their own difference. At ss it moves the feedback by -180 ps, which is -24 ps modulo an oscillator period, so the Q retiming does not work at ss. One of the two flop copies samples near its setup or hold boundary there, and the sampling windows must be placed again for both clocks. The search still covers a whole period
if the trim's span (about 90 ps) exceeds the period less the shift, but the overlap of the two
halves shrinks.

The first feedback edge after release lands 0.33 to 1.1 ns after the next reference edge, not
around it, because the retiming latency grew with the mux and the release is not aligned with
the first stage. A preset one count lower would centre it, but it needs a stage held with qb low
next to the first stage, and such a stage counts an edge on release whenever the first stage is
high.

The hold flop is a TSPC flop whose state lasts only while the reference runs, and its power-up
state comes from the node shunts of the decks.

With a 6.6 GHz tank at ss the second retiming flop loses its window with or without `qsel`
(hold runs at ss on the earlier cells gave -162 ps and -1 ps of shift), which is above the
operating range but shows how little margin the retiming has at ss.

The converters and the gate take 3.6 mW at tt with the gate open, against a budget of 3.0 mW.
The two 50 fF output loads account for about 0.55 mW of it.

The duty cycle of the gated clocks at ss keeps only 2 percentage points of margin to the
specification's 45 %. No mismatch sample has been run, and the gate bench that signoff runs at
ss with 10 samples will decide it.

With a 6.6 GHz tank at ss, which is above the operating range, the divider still divides, but
the CMOS clocks fall to 42 % high or low time, the gated clocks give runts, and the feedback
edge's place in the I period spreads by 109 ps. The converter's duty cycle also depends on the
shape of its input. A trapezoidal CML input at ss gave 39 %, where the real divider's output
gives 47 %.

The `cml_buf` swing (0.47 V peak to peak differential at tt) has no requirement to meet, and
`cml_buf` has not been run at ff. The corner crossings have not been run.

The divider chain holds 228 transistors. Two smaller versions were tried and withdrawn, each
described in its failure note. A single-ended `cml2cmos` of 12 transistors passed at tt but has
not been run at ss. TSPC retiming flops (22 transistors) gave clean feedback edges once running,
but their start-up edge falls inside the chain bench's window at ss with a 6.6 GHz tank.
