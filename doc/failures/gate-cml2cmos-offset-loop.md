# cml2cmos: an offset loop on the first three stages still stops the clock at ss

## Design tried
The first inverter's feedback resistor became a 0.5u/40u rhigh (about 120 kohm). The third
stage's output `ep` was fed back to `ap` through 120 kohm, a 30u square cap_cmim to ground
(about 1.35 pF) and another 120 kohm, so that the trip-point mismatch of the second and third
stages sits inside a loop. The drivers took their input from the fourth stage through a 5u
square cap_cmim and were self-biased by a 0.5u/40u rppd. Each side has its own loop, and the
rest of the cell was unchanged.

On the scratch deck of doc/failures/gate-cml2cmos-chain-loop.md (ideal sine sources, not kept)
this ran in all eleven draws at 0.18 V peak a side, with high times of 45 to 52 % from 7 to
14 ns, and ran at tt and ff (draws 0 to 3). At 0.15 V peak a side eight draws of eleven gave
all 22 edges and the worst gave 11.

## Seen
On the gate bench at ss (schematic converters, extracted core, 200 MHz) the clocks still did not
run. The runs were `signoff sim signoff/bacrys.toml gate --corner ss -j 4` in
`build/signoff/bacrys.sim.gate/spec/gate/ss_sample_N`, and
`RUN=cvt_ss CORNER=ss /usr/bin/python3 benches/gate.py` without mismatch. A running clock gives
99 rising edges from the first enable.

| Sample | I edges | Q edges | hilo_pct | runts | iq_err_ps | CML I (V pp) |
|---|---|---|---|---|---|---|
| 1 | 62 | 60 | 3.9 | 29 | 93.0 | 0.635 |
| 2 | 70 | 62 | 3.7 | 42 | 115.6 | 0.628 |
| 3 | 61 | 59 | 4.8 | 35 | 68.9 | 0.613 |
| 4 | 55 | 53 | 14.4 | 19 | 4.2 | 0.588 |
| 5 | 40 | not counted | none | none | none | 0.666 |
| 6 | 62 | 29 | none | none | none | 0.698 |
| 7 | 77 | 50 | 17.5 | 26 | 5.2 | 0.645 |
| 8 | 55 | 36 | none | none | none | 0.561 |
| 9 | 67 | 28 | none | none | none | 0.635 |
| 10 | 81 | 77 | 9.4 | 29 | 22.0 | 0.625 |
| none | 48 | not counted | none | none | none | 0.631 |

Six samples passed the bench's check of half the edges, which no sample did before, but the run
without mismatch, which passed with the old cell, now failed it. Each sample took 3.1 to 3.8 min
of CPU.

Sample 5 was run again to 20 ns with the I converter's inner nodes written (deck
`build/work/cvt_diag5/diag.sp`, the sample's own header and netlist). The divider's output
there is close to a square wave of 0.33 V a side between 0.72 and 1.05 V. From 8 to 20 ns `ap`
swung 0.28 V and `bp` 0.36 to 0.49 V about 0.6 V, but `cp` averaged 0.30 to 0.74 V and `ep`
0.34 to 1.07 V from one nanosecond to the next, while the loop's node `fp` stayed at 0.59 to
0.61 V. The I clock gave 8 rising edges from 7.5 to 20 ns, where 40 is a running clock.

The same deck was run with other cells in place of the converter:

| Converter in the deck | I rising edges, 7.5 to 20 ns |
|---|---|
| the committed cell | 0 |
| the design above | 8 |
| the design above, with the fourth stage also coupled through 37 fF and self-biased by 23 kohm | 7 |
| as the last, with the fourth stage twice as wide | 9 |
| a faster, weaker loop (23 kohm first resistor, 120 kohm, 96 fF and 240 kohm) | 13 |
| the design above, with the drivers coupled at DC as before | 5 |

With the committed cell both `dp` and `dn` sat low (means of 0.06 to 0.31 V), because on both
sides `cp` averaged 0.41 to 0.52 V and `ep` 0.84 to 0.96 V.

## Cause
The loop is far too slow for the bench. With the signal present its gain falls to a few, and
by its currents its node can move only about 2 mV a nanosecond, so in 38 ns it keeps the bias
that the chain found without a signal. With the real divider's swing the mean of each stage
then shifts with the waveform's shape, by up to 0.5 V at `ep`, and with the committed cell it
shifted the same way on both sides, so the cross-coupled pair cannot hold the two sides apart.
A loop fast enough to follow these shifts must keep its gain near 2 to stay stable without a
signal. The faster loop in the table moved its node by 90 mV, which shifts `ap` by only about
8 mV. Coupling the drivers at DC again gave fewer edges, so their capacitors are not the main
cause.

## Fix
Not found. The cell was kept as it was. A fix must raise the gain that reaches the third stage,
so that every stage after it is driven rail to rail and the shape of the waveform no longer
sets its mean. A differential current-biased stage ahead of the inverters is the next step to
try.
