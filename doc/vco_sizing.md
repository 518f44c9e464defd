# Oscillator sizing

The oscillator is a class-C NMOS pair on the primary of a transformer with k = 0.76, with all
of its tuning on the secondary. The primary centre tap sits at VDD, so the tank nodes swing
about VDD. The pair's gates are AC-coupled from the opposite drains and biased about 0.2 V above
the tail mirror's diode, so the pair conducts only near the peaks once the amplitude has built
up. The secondary carries the varactor bank, and its centre tap (V_C) is driven to 0 (band 0)
or VDD (band 1) by a CMOS driver inside `vco_core`. Every figure below comes from the first
cut's schematic, before the core was drawn, and names the run that made it.

## The drawn core

The core is now drawn (doc/vco_core_layout.md), and every bench simulates its extraction. Its
first extraction put the bands 12 % lower (doc/failures/core-extraction-shift.md), so the drawn
core and its windings differ from the first cut below:

| Item | First cut | Drawn core | Reason |
|---|---|---|---|
| L_P, L_S | 4.89, 2.05 nH | 4.37, 1.835 nH | the extraction's wiring and the kit's post-layout device terms |
| band-0 PMOS units a side | 12 of 4u | 16 of 4u | a unit tunes about a third less on the extraction |
| band-1 NMOS units a side | 10 of 4u | 16 of 3.5u | the same, on the same column grid |
| offset PMOS units a side | 6 of 4u | 8 of 4u | the same |
| fixed capacitor sp to sn | 42.6 fF | none | the gate buses give 36 fF across the secondary |
| tail | 16 x the diode (32u) | 14 x (28u) | at 0.91 V the phase response at ss had no restoring zero on the larger tank |
| tail capacitor | 2.4 pF | 0.6 pF | at 2.4 pF the tail node and the gate bias squegged with a period of about 3.5 ns |
| tail input | 50 uA from the bias cell's constant-gm mirror | about 54 uA from `tail_ref` | the constant-gm current ran from 32 to 76 uA over the crossings |
| wire loads | `xcw_*` kit capacitors | none | the extraction holds the wiring |

The figures of the drawn core are in the README's results table, each with its run.

## Tail reference

The tank amplitude is set by the tail current, so the core's mirror is fed by its own reference,
`tail_ref`, placed between the bias cell's `ib_vco` output and the core's `ib` port:

```
xtref ib_vco ib_tail vdd vss tail_ref
xcore pp pn sp sn sct vctl band vmid ib_tail vdd vss vco_core
```

Its output is the current Vgs/R of a weak-inversion NMOS (xm1) across a 9.8 kOhm rppd resistor,
plus 3/8 of the constant-gm input. Vgs/R rises in the cold and at ss, where the tank needs more
current for the same amplitude, and the constant-gm share offsets the threshold's temperature
coefficient. The input share also starts the loop, so the cell needs no start-up branch.

| Condition | constant-gm input | tail_ref output |
|---|---|---|
| tt, 1.2 V, 27 C | 50.0 uA | 53.8 uA |
| ss, 1.14 V, 105 C | 54.1 uA | 50.1 uA |
| ff, 1.26 V, -40 C | 48.1 uA | 58.2 uA |
| ss_cold | 31.7 uA | 48.8 uA |
| ff_hot | 75.9 uA | 58.7 uA |
| ff_wcs | 36.9 uA | 46.3 uA |
| ss_bcs | 70.8 uA | 62.8 uA |

These are operating points of the schematic bias and `tail_ref` into a copy of the core's lift
resistor and diode. The remaining spread follows rppd (plus or minus 10 % between the wcs and
bcs passives), which the tank's loss does not share. The amplitudes are in
doc/failures/core-amplitude-follows-bias.md.

## Ports

| Port | Cell | Use |
|---|---|---|
| pp, pn | vco_core, windings | primary tank nodes, DC at VDD |
| sp, sn | vco_core, windings | secondary nodes, DC at V_C |
| sct | vco_core, windings | secondary centre tap, driven by the V_C driver |
| pct | windings | primary centre tap, tied to VDD at the top level |
| vctl | vco_core | V_Ctrl, S/D of the tuning varactors |
| band | vco_core | CMOS level, 1 puts sct at VDD |
| vmid | vco_core | not used by this bank |
| ib | vco_core | about 54 uA from `tail_ref` into the cell's mirror diode (through a 4.3 kOhm lift resistor) |

## Tank

| Item | Value | Note |
|---|---|---|
| L_P, differential | 4.89 nH | two halves, each coupled to its secondary half with k = 0.76 |
| L_S, differential | 2.05 nH | |
| Winding resistance | 2 pi 6.3 GHz L / qw | qw from the corner (10, 11, 12) |
| Winding capacitance | 10 fF with 500 Ohm to substrate at each terminal | |
| Primary capacitance | 150.4 fF a side | AC at 6.3 GHz, tt, core at its DC point with the real loads |
| f_p | 8.30 GHz, 1.30 times 6.4 GHz | from L_P and the line above |
| Secondary capacitance | 319 to 445 fF a side | same AC run, both bands, vctl 0.15 to 1.05 V |
| f_s and xi | 7.45 to 8.80 GHz, xi = 0.89 to 1.24 | |

The oscillation runs on the lower mode, about 2% above what equations (1) to (3) of "A -195
dBc/Hz FoM_T 20.8-to-28-GHz LC VCO with Transformer-Enhanced 30% Tuning Range in 65-nm CMOS"
(section II.B, with the inner radicand of equation (2) taken as (1 - xi)^2 + 4 xi k^2) give from
these small-signal capacitances, because the swing lowers the large-signal capacitance of the
pair and the varactors.

The tank is loaded by `div2_cml`, `cml_buf` (with its 2 x 100 fF PHY load) and `inj_pulse`.
Together they put 73.5 fF on each tank node (div2_cml 32.5 fF, inj_pulse 25.8 fF, cml_buf
15.3 fF, AC at 6.3 GHz at their DC point, tt), against a first estimate of 40 fF a side. The
`vco` bench instantiates every one of these cells and the `bias` cell that the netlist contains.
For a cell that is missing it places that cell's figure above as a kit capacitor on each tank
node, and without `bias` it feeds the mirrors through kit resistors. With all four missing, band
0 at vctl = 0.6 V runs at 6.070 GHz instead of about 6.17 GHz (one point at tt), so a signoff
run of `vco` must list these cells in its netlist.

## Core

| Device | Size | Reason |
|---|---|---|
| Pair xm1, xm2 | 20u/0.13u, ng 10 | minimum length for a small drain capacitance on the tank |
| Coupling xccp, xccn | 384 fF | several times the gate capacitance, so most of the drain swing reaches the gates |
| Gate feeds xrgp, xrgn | 7.9 kOhm rppd | a time constant of about 3.5 ns for the class-C gate level |
| Lift xrlift | 4.3 kOhm rppd | gate bias about 0.2 V above the diode |
| Mirror diode xmref | 2u/0.5u | |
| Tail xmtail | 32u/0.5u, ng 16 | 16 times the diode, sets the amplitude (0.8 to 1.1 V differential peak) and the secondary swing |
| Tail capacitor xctail | 2.4 pF | holds the tail through the conduction angle |
| V_C driver | 8u and 4u at 0.13u, 600 fF on sct | |
| Wire loads | 10 fF on pp, pn, sp, sn, 5 fF on gp, gn | `xcw_*` kit capacitors |

## Varactor bank

Every varactor is a 4u/0.18u device with 8 fingers and rfmode = 1, with its gate on sp or sn.
The bank works in inversion only. At 6.3 GHz the kit's RF model gives the accumulation branch a Q
of 1 to 5 and little capacitance, so a PMOS well never sits below its gate's DC level and the
NMOS bulk stays on vss. In inversion the Q is 17 to 60 at L = 0.18 um and 2 to 9 at L = 0.5 um
(AC sweeps of the wired groups at tt).

| Group | S/D | Well or bulk | Units a side | Role |
|---|---|---|---|---|
| sg13_lv_pmos | vctl | vdd | 12 | tunes band 0, inverts as vctl rises |
| sg13_lv_nmos | vctl | vss | 10 | tunes band 1, inverts as vctl falls |
| sg13_lv_pmos | vdd | vdd | 6 | inverted in band 0 only, sets the band offset |
| cap_cmim sp to sn | | | 42.6 fF | fixed part of the secondary |

Raising vctl therefore lowers the frequency in band 0 (K_vco < 0) and raises it in band 1
(K_vco > 0). A pump pulse that asks for a higher frequency must lower vctl in band 0 and raise
it in band 1, so `pol` must be 1 in band 0 and 0 in band 1, the inverse of `band`.

The inversion step of each group is only about 0.2 V wide. The secondary swing (0.47 V peak on
each node, from one point of the bench at tt, band 1, vctl = 0.51 V) spreads it over most of
the vctl window, which keeps the gain at the lock points under 600 MHz/V. The tail current is
therefore a tuning parameter as well as a power one. `make tables` writes the bank's C-V at the
three corners to `build/tables/varactor_cv.txt` (AC at 6.3 GHz, one unit of each group, against
V_var = V_Ctrl - V_C).

## Results

You run the bench with `RUN=vco_tt CORNER=tt /usr/bin/python3 benches/vco.py`. It sweeps vctl
over 0.15 V to VDD - 0.15 V in six points a band, each a transient started by an initial
condition (5.5 ns to settle, frequency from the next 2 ns, at least 50 steps a cycle). The gain
at a lock point comes from a parabola through the three nearest points, in the band that puts
vctl nearest the window's centre. The vctl capacitance is the charge the vctl source delivers
over a 50 mV ramp across the lock point. The amplitude is the peak of v(pp) - v(pn), and the
core power is the supply of the core and the windings at the 6.4 GHz lock point (the bias cell's
50 uA is not included).

The bench also prints the largest magnitude of Vds, Vgs and Vgd that any MOS device of
`vco_core` sees in the last 2 ns of every sweep point, and `vmax_margin_v`, which is 1.65 V less
the largest of the three. The 1.65 V comes from the SG13G2 Process Specification (Rev. 1.2,
sections 2.1 and 2.2, the VGS limit of the low-voltage NMOS and PMOS). The same value is held on
Vds and Vgd, which stays below the 2.0 V minimum of the drain breakdown in the same sections.

The figures below come from the schematic, from the `vco` bench run once at each corner with
the 16-unit tail and the resistive injection branch (`RUN=inj-vco-tt`, `inj-vco-ss` and
`inj-vco-ff`, cells of commit 13bb3b6). The sampler's track switches have since grown from 2 um
to 12 um, which adds a few femtofarads to each tank node through the couplers and moves the
bands down. A rerun at ss on the present cells (`RUN=inj-vco-ss2`) gave fmin_ghz 5.960,
fmax_ghz 6.475, overlap_mhz 111, kvco_6144_mhz_v 643 (band 0, vctl 0.495 V), kvco_6400_mhz_v
546 (band 1, vctl 0.733 V), amp_diff_v 0.90, amp_max_v 1.00 and vmax_margin_v 0.19, so the
range rows still hold there with 80 MHz above 6.400 GHz. tt and ff must be remade.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band 0 (GHz) | 6.026 to 6.377 | 6.009 to 6.340 | 6.033 to 6.403 |
| Band 1 (GHz) | 6.258 to 6.598 | 6.225 to 6.541 | 6.281 to 6.638 |
| fmin_ghz | 6.026 | 6.009 | 6.033 |
| fmax_ghz | 6.598 | 6.541 | 6.638 |
| overlap_mhz | 119 | 115 | 121 |
| 6.144 GHz lock point, band and vctl (V) | 0, 0.605 | 0, 0.570 | 0, 0.615 |
| 6.400 GHz lock point, band and vctl (V) | 1, 0.630 | 1, 0.625 | 1, 0.674 |
| kvco_6144_mhz_v | 748 | 724 | 730 |
| kvco_6400_mhz_v | 689 | 648 | 661 |
| kvco_ratio | 1.09 | 1.12 | 1.10 |
| cvctl_pf | 0.49 | 0.47 | 0.53 |
| amp_diff_v, amp_max_v | 0.99, 1.13 | 0.90, 1.00 | 1.05, 1.33 |
| vds_max_v, vgs_max_v, vgd_max_v | 1.34, 1.54, 1.54 | 1.21, 1.46, 1.46 | 1.51, 1.65, 1.85 |
| vmax_margin_v | 0.11 | 0.19 | -0.20 |
| core_mw | 0.87 | 0.89 | 0.81 |

Range and overlap hold at every corner. The gain at the lock points does not: at 648 to
748 MHz/V it is above the 600 MHz/V budget everywhere, because the smaller secondary swing
spreads the varactors' inversion step less (doc/failures/inj-vco-kvco-swing.md).

Note that the envelope of the tank rings after the kick with a period of about 3.5 ns and
decays over tens of nanoseconds, and the bench reads its amplitude and stress in a 2 ns window
after 5.5 ns. At ff, band 0, vctl 0.53 V, the 0.5 ns envelope ran 1.34, 0.64, 1.29, 0.70 and
1.22 V at the peaks and troughs of that ring, so `amp_max_v`, the stress figures and
`vmax_margin_v` read near a peak of the ring. The PRC's run without a pulse, 7 to 13 ns after the
kick (band 0, vctl = VDD/2, qw = 12), gave 0.98 V at ss, 0.92 V at ff and 0.98 V at tt (`inj`
bench, `RUN=inj-ss2`, `inj-ff1` and `inj-tt1`).

## Open points

These were not run or are not met:

- The bench takes about 8 minutes a corner on one core, against an aim of 5 minutes. The real
  load cells set the pace, and `inj_pulse` alone doubles the time of a step.
- K_vco at the lock points is 648 to 748 MHz/V, above the 300 to 600 MHz/V budget.
- The envelope ring after start-up is not settled when the bench reads amplitude and stress, so
  `amp_max_v` at ff (1.33 V, against at most 1.1 V at ff cold) and `vmax_margin_v` at ff
  (-0.20 V) are read near the ring's peak. A longer settling time or a damped tail node would
  give the settled figures.
- The bands keep less than the planned 2.5% of margin at some corners, 1.3% above 6.4 GHz at
  ss and 1.5% below 6.144 GHz at ff. Widening them means a larger capacitance ratio and so a
  higher K_vco.
- The overlap at tt is 94 MHz, short of the 120 MHz aimed for. Fewer offset units would add
  overlap and take the same amount from the margins.
- The band plan moves by about 10 MHz for every femtofarad added to each tank node (40 fF and
  73.5 fF stand-ins gave 6.430 and 6.070 GHz in two runs at tt, band 0, vctl = 0.6 V). A change
  in the input of `div2_cml`, `cml_buf` or `inj_pulse` therefore needs a new `vco` run and may
  need a new L_P.
- The tail node rings with a period of about 3.5 ns after start-up, so a frequency read after
  5.5 ns can be off by a few MHz.
- Start-up without the initial condition, band switching while running, the corner crossings,
  mismatch, and phase noise have not been simulated in this bench.
