# vco_core: amplitude turns into frequency at the lock points

## Seen
The core converted amplitude into frequency at 1.31 MHz per % of amplitude in band 1 at tt,
0.82 at ss and 0.27 in band 0 (design review, row R43), so every injection pulse that takes
energy from the tank leaves a retard. The limit is 0.3 MHz per % at each lock point.

The vco bench now steps the tail current by about 5 % either way at each lock point (the tail
reference's resistor 5 % longer and 5 % shorter, vctl held) and prints the frequency change per %
of amplitude change. With the tail reference and the 0.6 pF tail capacitor, on the extracted
core:

| Corner | 6.144 GHz lock | ampm_6144_mhz_per_pct | 6.400 GHz lock | ampm_6400_mhz_per_pct | Run |
|---|---|---|---|---|---|
| tt | band 0, vctl 0.648 V | +0.98 | band 1, vctl 0.739 V | +0.26 | `core_vco_tt` |
| ss | band 0, vctl 0.652 V | +1.30 | band 1, vctl 0.656 V | +0.75 | `core_vco_ss` |
| ff | band 0, vctl 0.606 V | +0.89 | band 1, vctl 0.853 V | -0.02 | `core_vco_ff` |
| ss_cold | band 0, vctl 0.721 V | +1.09 | band 1, vctl 0.594 V | +0.40 | `cross-ss_cold-vco` |
| ff_hot | band 0, vctl 0.517 V | +0.58 | band 1, vctl 0.846 V | -1.11 | `cross-ff_hot-vco` |
| ff_wcs | band 1, vctl 0.546 V | +0.85 | band 1, vctl 0.917 V | -0.15 | `cross-ff_wcs-vco` |
| ss_bcs | band 0, vctl 0.907 V | +0.31 | band 1, vctl 0.585 V | +0.24 | `cross-ss_bcs-vco` |

A positive sign means the frequency rises with the amplitude. The bench prints the magnitude
and logs the sign. At ff_hot the 6.400 GHz step moved the amplitude by only 3.5 %, so that
figure is the least precise.

Those runs read each run 5.5 ns after its kick, before the tank had settled at ss. Read from
11.5 ns (doc/failures/vco-unsettled-reads.md; vco bench by hand at tt, ss and ff, and
`benches/crossings.py vco --all` on commit fd1e916 at the crossings), the figures are:

| Corner | ampm_6144_mhz_per_pct | ampm_6400_mhz_per_pct |
|---|---|---|
| tt | +0.99 | +0.26 |
| ss | +0.88 | +0.40 |
| ff | +0.89 | -0.03 |
| ss_cold | +1.04 | +0.40 |
| ff_hot | +0.58 | -1.11 |
| ff_wcs | +0.85 | -0.15 |
| ss_bcs | +0.30 | +0.37 |

The conversion is still above
0.3 MHz per % at 6.144 GHz at every corner and crossing but ss_bcs.

Scratch runs at tt with a similar step (tail reference resistor 34 and 38 um, 33 and 39 um at
0.6 V) give the conversion along the bands:

| vctl | band 0 | band 1 |
|---|---|---|
| 0.3 V | -0.14 | +0.57 |
| 0.6 V | +0.80 | +0.97 |
| 0.9 V | +0.55 | -0.26 |

These runs are `scr_tt_b0_0.3_34u`, `scr_tt_b0_0.3_38u` and their neighbours under build/work.

## Cause
The conversion comes from the varactors. Their effective capacitance depends on the secondary's
swing, and the dependence changes sign across each bank's C-V transition. Band 1 crosses zero
between 0.74 and 0.9 V at tt and sits on it at ff, where 6.400 GHz locks at 0.853 V. Band 0
crosses zero near 0.35 V at tt, where it runs at about 6.31 GHz, while 6.144 GHz locks at 0.61 to
0.65 V, on the side with 0.9 to 1.3 MHz per %. The tail capacitor and the tail reference did not
move this.

## Fix needed
Each lock point must sit on its band's zero. For band 0 that means moving the band down by about
150 MHz against vctl (fewer band-offset units, or a different V_C level in band 0), and for band
1 by a few tens of MHz at tt and ss. Either change moves the overlap and the gains, and it
changes the varactor bank's drawing. The amplitude set point also moves the zero, so it must be
chosen together with the bank. None of this has been done, and the phase response runs have not
been rerun with this core.

## Study on a copy of the extraction (scratch, not in the product)
Varactor arrangements were tried on scratch copies of the extracted core's netlist with the
vco bench. Series capacitors got the bottom plate's parasitic added by hand (10.2 fF per pF, from
the kit's Metal5 extraction rules), since the kit's cap_cmim model has none. The drawn core is
unchanged, and none of these arrangements is drawn.

What the study found:
- **Series capacitors alone do not fix it.** With 0.5, 1 and 2 pF a side in series with band 0's
  bank (gates fed from sct through 21 kOhm), the conversion at the 6.144 GHz lock at tt fell only
  from +0.98 to +0.75 (1 pF) and +0.66 MHz per % (2 pF). At 0.5 pF band 0 no longer reached
  6.144 GHz. Conversion and tuning range shrank together.
- **About +0.5 MHz per % in band 0 comes from the loads.** It stays at vctl 1.05 V, where the bank
  is fully inverted and its C-V curve is flat. Removing the band-offset units, band 1's bank or
  the pulse generator left it in place. Removing the divider, the output buffer and the PHY load
  brought it to +0.18, so most of it comes from their inputs on the primary.
- **Offset units at a knee cancel that share.** With their source and drain moved from VDD to
  0.4 V, the band-offset PMOS sit just past threshold, where their capacitance rises with the
  swing. With 24 of them at 0.4 V, the conversion at vctl 1.05 V fell from +0.5 to +0.01.
- **One bank a band cannot hold ss and ff together.** In the best single-bank arrangement the
  conversion crosses zero near vctl 0.48 V at every corner. The 6.144 GHz lock, however, moves
  from 0.434 V (ff) to 0.549 V (ss) with the corners' 80 MHz shift, and the conversion changes by
  5.5 to 7 MHz per % per volt. That gave +0.135, +0.428 and -0.336 at tt, ss and ff.
- **A split bank flattens the curve.** Half of band 0's bank stays on the secondary. The other
  half sits behind 1 pF, with its gates 0.36 V above sct, so its C-V step falls higher in vctl.
  The best arrangement uses this split with 10 knee units at 0.4 V and 11 band 1 units. It gave:

| Corner | 6.144 GHz: vctl (V), conversion | 6.400 GHz: vctl (V), conversion | fmin / fmax (GHz) | Overlap (MHz) | K_vco at 6.400 GHz (MHz/V) |
|---|---|---|---|---|---|
| tt | 0.801, +0.222 | 0.813, +0.173 | 6.039 / 6.441 | 140 | 357 |
| ss | 0.817, +0.375 | 0.760, +0.219 | 6.067 / 6.431 | 154 | 336 |
| ff | 0.730, +0.233 | 0.914, +0.038 | 5.997 / 6.436 | 122 | 311 |

This meets the conversion everywhere but at ss and 6.144 GHz (0.375 against 0.3). K_vco also
comes inside the 300 to 600 MHz/V of the plan at 6.400 GHz. The cost is about 30 MHz of fmax
margin and a gain at 6.144 GHz near 495 MHz/V, 1.4 to 1.6 times the gain at 6.400 GHz. The
amplitude still misses 0.8 to 1.1 V, as the drawn core does (0.726 V at ss, 1.128 V at ff).

The next step is to remove the loads' share where it arises, in the divider's and the buffer's
input devices. Failing that, the knee and split levels can be tuned for about 0.15 MHz per % less
at ss. Either way the chosen bank must then be drawn in the core's layout.
