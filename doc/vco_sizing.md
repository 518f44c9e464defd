# Oscillator sizing

The oscillator is a class-C NMOS pair on the primary of a transformer with k = 0.76, with all
of its tuning on the secondary. The primary centre tap sits at VDD, so the tank nodes swing
about VDD. The pair's gates are AC-coupled from the opposite drains and biased about 0.2 V above
the tail mirror's diode, so the pair conducts only near the peaks once the amplitude has built
up. The secondary carries the varactor bank, and its centre tap (V_C) is driven to 0 (band 0)
or VDD (band 1) by a CMOS driver inside `vco_core`. Every figure below comes from the schematic
(no layout exists yet) and names the run that made it.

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
| ib | vco_core | 50 uA into the cell's mirror diode (through a 4.3 kOhm lift resistor) |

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
| Tail xmtail | 56u/0.5u, ng 28 | 28 times the diode, sets the amplitude and the secondary swing |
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

The figures below come from the schematic, from the `vco` bench run once at each corner
(`RUN=vco_tt`, `vco_ss` and `vco_ff`). A repeat at tt with the bench's final script
(`RUN=vco_tt2`) gave the same figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band 0 (GHz) | 6.034 to 6.351 | 6.000 to 6.292 | 6.053 to 6.389 |
| Band 1 (GHz) | 6.257 to 6.563 | 6.206 to 6.483 | 6.287 to 6.615 |
| fmin_ghz | 6.034 | 6.000 | 6.053 |
| fmax_ghz | 6.563 | 6.483 | 6.615 |
| Margin below 6.144 GHz, above 6.400 GHz (%) | 1.8, 2.5 | 2.4, 1.3 | 1.5, 3.4 |
| overlap_mhz | 94 | 85 | 102 |
| 6.144 GHz lock point, band and vctl (V) | 0, 0.659 | 0, 0.562 | 0, 0.690 |
| 6.400 GHz lock point, band and vctl (V) | 1, 0.641 | 1, 0.731 | 1, 0.639 |
| kvco_6144_mhz_v | 444 | 437 | 449 |
| kvco_6400_mhz_v | 455 | 413 | 472 |
| kvco_ratio | 1.02 | 1.06 | 1.05 |
| kvco_sign_band0, kvco_sign_band1 | -1, +1 | -1, +1 | -1, +1 |
| cvctl_pf | 0.50 | 0.46 | 0.53 |
| amp_diff_v | 1.38 | 1.31 | 1.43 |
| core_mw | 1.55 | 1.51 | 1.58 |

Each band spans about 5%, the two bands together cover 6.144 to 6.400 GHz at every corner with
at least 85 MHz of overlap, and the gain at the six lock points stays within 413 to 472 MHz/V. The
varactors put at most 0.53 pF on vctl, which is part of the loop filter's C2.

## Open points

These were not run or are not met:

- The bench takes about 8 minutes a corner on one core, against an aim of 5 minutes. The real
  load cells set the pace, and `inj_pulse` alone doubles the time of a step.
- The tank peaks near 1.85 V on pp and pn at tt (same point), so the pair sees up to about
  1.5 V from drain to source, and the band 1 NMOS varactors see up to about 1.5 V from gate to
  channel. These stresses have not been checked against the kit's limits.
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
