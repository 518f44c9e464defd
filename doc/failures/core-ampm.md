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

The split bank was not drawn. Its 1 pF couplers were fed through 21 kOhm, so the split half's
gate bias moved with the amplitude over about 20 ns, four reference periods. Rebuilt on a scratch
copy with 2 kOhm feeds, neither band reached 6.144 GHz.

## Knee bank, drawn and taken back

### What was drawn
Commit f4b7858 drew a core that cancels the loads' share in band 0 and moves the two lock points
to where the rest of the conversion is smallest:

- **Knee bank.** Eight PMOS units a side of 6 um (0.75 um fingers), gates on the secondary,
  source and drain on vkn, a third of VDD from three equal 13 kOhm resistors with 0.25 pF to vss.
  In band 0 they sit just past threshold, so their capacitance rises with the swing and cancels
  about 0.4 MHz per % of the loads' share.
- **Offset bank** of 3 um units (was 4 um) and **band 1 units** of 3 um (was 3.5 um), so that
  6.144 GHz locks at band 0's inflection (0.37 to 0.51 V), where its own curvature changes sign,
  and 6.400 GHz near the foot of band 1's step (0.82 to 1.08 V), where band 1's curvature cancels
  the loads' share.
- **Windings** of 4.22 and 1.772 nH (were 4.37 and 1.835 nH), to make up the knee bank's and the
  longer spines' capacitance.

It passed DRC and LVS. The vco bench on its extraction (by hand, runs `new2_vco_tt`,
`new2_vco_ss` and `new2_vco_ff` under build/work, each read from 11.5 ns after its kick):

| Corner | 6.144 GHz: band, vctl (V), conversion | 6.400 GHz: band, vctl (V), conversion | fmin / fmax (GHz) | Overlap (MHz) | K_vco at 6.144 / 6.400 GHz (MHz/V) | Amplitude (V) |
|---|---|---|---|---|---|---|
| tt | 0, 0.467, -0.017 | 1, 0.915, +0.093 | 5.979 / 6.420 | 81.1 | 528 / 243 | 0.819 to 0.942 |
| ss | 0, 0.511, +0.349 | 1, 0.817, +0.181 | 6.004 / 6.415 | 95.1 | 583 / 293 | 0.676 to 0.782 |
| ff | 0, 0.375, -0.377 | 1, 1.076, +0.197 | 5.938 / 6.408 | 60.9 | 413 / 149 | 0.962 to 1.090 |

The crossings are in doc/crossings.md: +0.359 and +0.091 at ss_cold, +0.361 and -0.322 at ss_bcs,
and at ff_hot and ff_wcs band 1 no longer reached 6.400 GHz. Band 0's conversion crosses zero at
0.44 to 0.47 V at every corner with a slope of about 5 MHz per % per volt, while the 6.144 GHz
lock moves from 0.375 V (ff) to 0.511 V (ss), so ss and ff fall either side of the limit.

### Why it was taken back
The loop bench at ff and 200 MHz (by hand, run `chk_loop_ff`) stopped before its first
figure: the logic in the model ended in FAIL (cal_fail) from reset. The band count parks V_Ctrl
at mid-rail in band 0, where this core runs near 6.01 GHz at ff, about 130 MHz under the old
core, because 6.144 GHz now sits 0.25 V below mid-rail. That puts the count at the lower edge of
its band-1 window (60 counts is 6.0 GHz at 200 MHz; doc/logic.md, "Band count"), and band 1's top
at ff (6.408 GHz) leaves 6.400 GHz at the edge of the pump's window. Which of the two ended in
FAIL was not traced. Three changes were tried on the extraction, each with the vco bench at tt, ss and
ff (runs `new5_vco_*`, `new6_vco_*`, `new7_vco_*`):

| Change from f4b7858 | Result |
|---|---|
| offset units 4.2 um, windings 4.10 and 1.720 nH (band 1 up, band 0 in place) | band 1's top 6.442 GHz at ff, but the overlap at ff fell to 20 MHz |
| also band 1 units 4 um, offset 4.7 um, windings 3.96 and 1.660 nH (a wider band 1) | overlap 112 MHz at ff, but band 1 then reached 6.144 GHz nearer mid-rail than band 0 at tt and ff, so 6.144 GHz locked in band 1 (on its steep part), and the amplitude fell to 0.71 V at tt |
| windings 4.18 and 1.755 nH alone (both bands up 30 MHz) | overlap 61 MHz and top 6.439 GHz at ff, but 6.144 GHz at ss moved to 0.557 V, on band 0's upper bend, with +1.130 MHz per % |

The core therefore went back to that of commit d852025, and every bench runs that one.

### What it needs
Three things pull against each other here: 6.144 GHz at band 0's inflection, band 0 near
32 x 192 MHz at mid-rail for the band count, and band 1 reaching 6.400 GHz with margin while it
still overlaps band 0 by 60 MHz at ff. A band-0 curve whose conversion is flat over 0.35 to 0.6 V
(two half-banks with their C-V steps about 0.3 V apart, each bias node settling within 2 ns)
would let 6.144 GHz sit near mid-rail again, and is the next attempt. The knee bank itself, with
its divider, is the way to take out the loads' share.

### Study behind it (scratch, not in the product)
The arrangement was chosen from runs on scratch copies of the extracted netlist, with the banks'
units rewritten and the tail current stepped by 5 % either way by an ideal current source
added to the tail reference's output (study only). Each band was swept in one run, every value
read 3 ns after a step over 1.5 ns. The table gives the lock points that those sweeps put at
6.144 and 6.400 GHz (vctl in V and conversion in MHz per %), before the layout's own
capacitance and the windings moved the bands:

| Arrangement (units a side) | ss | tt | ff |
|---|---|---|---|
| 16 band 0, 16 band 1, 8 offset (the old core) | 0.67 +0.88, 0.66 +0.57 | 0.65 +0.96, 0.73 +0.45 | 0.60 +0.96, 0.85 +0.22 |
| 12 knee at 0.4 V, 2 offset | 0.59 +0.66, 0.84 +0.39 | 0.57 +0.56, 0.89 +0.16 | 0.51 +0.27, 1.03 +0.15 |
| 12 knee at 0.4 V, 4 offset, 14 band 1 | 0.53 +0.44, 0.85 +0.44 | 0.50 +0.17, 0.89 +0.22 | 0.43 -0.07, 1.03 +0.23 |
| the same, knee at VDD/3 | 0.54 +0.46, 0.84 +0.43 | 0.51 +0.26, 0.89 +0.22 | 0.41 -0.06, 1.03 +0.21 |

Two other findings from the same runs:
- **Knee level.** With 12 knee units at tt the conversion where the bank is flat fell from
  +0.55 to +0.13 MHz per % at 0.35 V, +0.17 at 0.40 V and +0.47 at 0.50 V, and rose to +0.83 at
  0.60 V, so the knee must sit within about 0.1 V of threshold.
- **No decoupling.** Without the 0.25 pF on vkn the conversion at tt rose by about 0.05 MHz per %.
