# Output and divider path

The tank nodes drive `div2_cml`, whose I outputs feed one `cml2cmos` and whose Q outputs feed
another. The CMOS I clock clocks five `tspc_div` stages (1.6 GHz down to the 100 MHz logic clock),
`retime_ff` returns the fourth stage to the I clock as the 200 MHz feedback `fb`, and `clk_gate`
gates the I and Q clocks. `cml_buf` drives the PHY's CML clock from the same tank nodes. The
assembly `benches/assembly/divider_chain.spice` wires the path together.

Every figure in this note comes from the schematic, since no layout exists yet, and names the
run that made it.

## Ports

| Cell | Ports | Note |
|---|---|---|
| div2_cml | ckp ckn ip in qp qn ib vdd vss | ib is the drain of a diode-connected NMOS (2u/0.26u), Q lags I by a quarter period |
| cml2cmos | inp inn out vdd vss | out is in phase with inp |
| tspc_div | ck q qb vdd vss | toggles on the rising edge of ck |
| retime_ff | d ckd ck q vdd vss | d from the fourth stage's qb, ckd from the first stage's q, ck is the I clock |
| clk_gate | cki ckq en outi outq vdd vss | en is the asynchronous gate enable, outi and outq are the gated clocks |
| cml_buf | inp inn outp outn ib vdd vss | ib as in div2_cml |
| divider_chain | ckp ckn ib gate_en cki ckq fb lclk gki gkq vdd vss | assembly, not a signoff cell |

## Design

`div2_cml` couples the tank into its clock pair through 96 fF cap_cmim, because the tank sits
at VDD and the clock pair sits on the tail. A rppd divider biases the clock gates at 0.78 VDD.
Each latch tail mirrors ib 19 times (0.95 mA), and the loads are 560 ohm. The master latch gives
I and the slave gives Q, so Q always lags I by a quarter period.

`cml2cmos` couples each CML input into an inverter held at its trip point by a 20 kohm rppd.
Three more inverters of the same P/N ratio follow, because an inverter biased at its trip point
has a gain of only 1.5 to 2 at 3.3 GHz at ss. A weak cross-coupled pair aligns the two sides.
The P/N ratio of 2.55 centres the gated clocks at ss.

The fourth TSPC stage trails the I clock by one to two I periods, depending on the corner, so
`retime_ff` first samples it on the 1.6 GHz output of the first stage and then on the I clock,
delayed inside the cell by two inverters. The feedback edge then keeps a fixed place in the I
period.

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
chain holds 228 of them.

| Cell | Instances in the chain | Transistors each | Transistors in the chain |
|---|---|---|---|
| div2_cml | 1 | 15 | 15 |
| cml2cmos | 2 | 26 | 52 |
| tspc_div | 5 | 11 | 55 |
| retime_ff | 1 | 44 | 44 |
| clk_gate | 1 | 62 | 62 |
| divider_chain | | | 228 |

## Running the benches

You run the block benches with

```
RUN=out /usr/bin/python3 benches/blocks/run_blocks.py tt ss
```

Corners and parts can be named on the command line (`tt`, `ss`, `ff`, `chain`, `buffer`,
`gate`). The chain bench drives the tank nodes with a differential sine about VDD through kit
resistors (1.0 V peak differential at tt and ff, 0.8 V at ss), and every block is loaded by its
real next stage. Each gated clock carries 50 fF, an estimate of the PHY's clock input, since
the specification gives no figure. The gate part opens and closes the gate at eight phases of
the I clock with a 6.4 GHz tank. The bench sets an initial imbalance on the divider, because a
noiseless simulation would keep its symmetric state. You must do the same in any deck that
includes the divider.

The sizing tables are written by `make tables` to `build/tables/`: gm/ID, ID/W, fT and gm/gds
against VGS for both lv devices (`gmid_*.txt`), FO4 delay (`fo4.txt`) and the highest clock that
a `tspc_div` stage halves (`tspc_toggle.txt`).

## Results

Figures from `benches/blocks/run_blocks.py`, schematic. The ff column, apart from its delay-table
rows, was measured before the synchronising flops of `clk_gate` became TSPC flops, and it has
not been rerun since. For its rows outside the gate, only the load on the I clock has changed.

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
open (a separate tt run of the chain bench, averaged from 11 to 18 ns while the gate is open).

| Block | Power at tt (mW) | Budget (mW) |
|---|---|---|
| div2_cml, with its ib | 2.02 | 2.4 |
| two cml2cmos | 1.83 | 3.0 with clk_gate |
| clk_gate, open, 50 fF on each output | 1.81 | |
| five tspc_div | 0.39 | 0.6 |
| retime_ff | 0.17 | |
| cml_buf, 2 x 100 fF | 3.23 | 3.6 |

## Open problems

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
