# cml2cmos: an input pair keeps the clock running but mismatch skews its duty cycle

## Design tried
A resistor-loaded NMOS pair was placed ahead of the self-biased inverters of the committed cell.
Its devices are 8u/0.13u (ng=4), its tail a 1u/4u rppd to ground (about 1.1 kohm) and its loads
1u/7.5u rppd to VDD (about 2 kohm), each output with a 1.8u square of wire. The pair takes its
gates straight from the divider at about 0.9 V, draws about 0.3 mA at ss, and drives the
coupling capacitors in place of the divider. The inverter chain was unchanged.

## Seen
On the sample 5 deck of doc/failures/gate-cml2cmos-offset-loop.md, to 20 ns and without the
wire squares, the pair's outputs swung 0.47 V about 0.86 V where the divider swung 0.33 V,
`ap` swung 0.41 V, `bp` 0.57 V and `cp` 0.97 V. The I clock gave 36 rising edges and the
Q clock 40 from 7.5 to 20 ns, where 40 is a running clock, and the I edges missing fell in the
nanosecond after each injection pulse. With 1.5 kohm loads (1u/5.6u) the I clock gave 32 edges
there, and 32 on the sample 8 deck.

With the wire squares, `signoff sim signoff/bacrys.toml gate --corner ss -j 4` (schematic
converters, extracted core, 200 MHz, logs and waveforms copied to
`build/work/cvt_pair_signoff/ss_sample_N`) gave these results, out of 99 rising edges for a
running clock:

| Sample | I edges | Q edges | hilo_pct | runts | iq_err_ps | CML I (V pp) | CPU (min) |
|---|---|---|---|---|---|---|---|
| 1 | 84 | 99 | no gated edge | none | none | 0.612 | 2.9 |
| 2 | 94 | 99 | no gated edge | none | none | 0.604 | 2.9 |
| 3 | 89 | 99 | no gated edge | none | none | 0.586 | 2.9 |
| 4 | 91 | 4 | stopped on Q | none | none | 0.562 | 2.9 |
| 5 | 88 | 92 | 2.2 | 58 | 239.6 | 0.637 | 3.2 |
| 6 | 96 | 97 | 23.0 | 57 | 38.0 | 0.673 | 3.0 |
| 7 | 75 | 92 | no gated edge | none | none | 0.620 | 3.0 |
| 8 | 94 | 88 | 0.8 | 42 | 863.5 | 0.537 | 3.1 |
| 9 | 99 | 95 | 16.8 | 91 | 23.4 | 0.609 | 2.5 |
| 10 | 99 | 99 | 25.8 | 41 | 35.3 | 0.603 | 2.6 |

The I clock was high for 83 to 93 % of the time in sample 1, 9 to 25 % in sample 2 and 68 to
76 % in sample 4, measured over 2 ns windows from 6 to 36 ns. In samples 1 and 2 the gate's
outputs stayed low through every enable.

## Cause
The pair lifts the swing enough that the chain no longer stops, but the three gain stages after
the first inverter are still coupled at DC. Their trip-point mismatch no longer holds a side
still, yet it shifts where each stage crosses, so each sample's duty cycle lands far from
50 %. Why the gate then passed no pulse at all in four samples was not looked into.

## Fix
The pair was kept, and the drivers now take the fourth stage's output through 37 fF and are
self-biased (doc/failures/gate-cml2cmos-mismatch.md). On the 20 ns decks of samples 1 and 2
the I clock was then high for 45.1 % and 58.6 % of the time from 7.5 ns, against 83 to 93 % and
9 to 25 % before.
