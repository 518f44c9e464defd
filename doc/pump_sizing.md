# PFD, charge pump, loop filter and bias

Every figure here comes from the schematic (no layout exists yet) and names the run that
made it. The `pump` bench (`benches/pump.py`) ran once at each corner with the cells as they
stand, with fref at 200 MHz. Figures marked as scratch runs come from decks that are not part of
the repository.

## Bias (bias)

A beta multiplier with K = 4 and an 8.4 kOhm rppd sets 12.5 uA in each branch. Its current
goes as 1/(mu Rs^2), so it rises at 105 C. A start-up leg (a 10 um long PMOS pull-up and an
inverter on `nb`) pulls `pb` down until `nb` rises, and then draws under 1 uA. Four PMOS
mirrors at four times the core width source the 50 uA outputs. All core and mirror devices
are 1 um long.

The mid-rail `vmid` comes from an rppd divider (6 uA) and a five-transistor follower with an
80 uA tail and a 5.4 pF reservoir. The tail is that large because parking a filter that
sits at a rail draws up to 65 uA through the 7 kOhm resistor (see the open points).

| Device | Size | Note |
|---|---|---|
| core NMOS | 2u/1u diode, 8u/1u (4 fingers) | K = 4 |
| Rs | rppd 1u x 32.2u | about 8.4 kOhm at tt |
| core PMOS | 4u/1u | 1:1 mirror |
| outputs | PMOS 16u/1u, 8 fingers | 4 x core |
| start-up | PMOS 0.15u/10u, NMOS 1u/0.5u and 0.5u/0.5u | |
| divider | two rppd 0.5u x 200u | |
| follower | pair NMOS 20u/0.5u, load PMOS 16u/0.5u, tail NMOS 14u/1u | tail 7 x core |
| reservoir | cap_cmim 60u x 60u | 5.4 pF |

| Output into a 0.5 V consumer | tt | ss | ff |
|---|---|---|---|
| each ib_* (uA) | 50.2 | 54.6 | 48.2 |
| vmid (V) | 0.604 | 0.571 | 0.636 |
| supply power with its four loads (mW) | 0.38 | 0.38 | 0.39 |

These come from a scratch DC run of `bias` with four diode loads at each corner.

## Phase-frequency detector (pfd)

Two true single-phase flip-flops with D tied high are clocked by `ref` and `fb`. In each,
node `x` is precharged while the clock is low and `y` falls on the rising edge. The reset
pulls `x` low, so a reset that ends while the clock is still high cannot set the output
again. A weak PMOS on `y`, gated by the output, holds `y` high between edges. The reset is
the NOR of `upb` and `dnb`, which gives a minimum pulse of about 360 ps at tt on UP and DN,
so there is no dead zone. `upb` and `dnb` are one inverter behind `up` and `dn`. The pump
no longer reads them, and they remain as ports.

The lock flag is evaluated on every edge. Each side's complement output clocks a
true single-phase sampling flip-flop, through one inverter, that reads the other side's
output. A side that finds the other still low has led by more than the window, and `lock`
is the NOR of both inverted samples. At tt the flag stays high with the feedback up to
150 ps late or early and drops at 1 ns (scratch runs of `pfd` alone, see the open
points). If the reference stops, the DN side's clock stays high and holds `lock` low.

The missing-edge latch is the first two stages of a sampling flip-flop clocked by `fb`,
reading `dnb`, followed by a static latch. A feedback edge that finds DN still high has
seen no reference edge since the previous one. It discharges `mb`, which sets `miss`
through a PMOS, and the latch holds until `rearm` (active high) pulls `miss` low. `rearm`
must stay high for longer than one reference period, because a set that is still active
wins over it. The pump reads `miss` directly and tristates at once.

| Device | Size | Note |
|---|---|---|
| flip-flop devices | NMOS 0.5u or 1u, PMOS 1u, L = 0.13u | series devices 1u |
| output hold on `y` | PMOS 0.15u/1u | weak |
| reset NOR | NMOS 0.5u, PMOS 2u, L = 0.13u | |
| output drivers | NMOS 1u, PMOS 2u | `up`, `upb`, `dn`, `dnb` |
| latch hold inverter | NMOS 0.15u/0.5u, PMOS 0.3u/0.5u | weak, so set and `rearm` win |

## Charge pump (cp)

The pump is current steering. A cascoded PMOS source and a cascoded NMOS sink run
continuously at 125 uA, and each pair of steering switches sends its current either to
`vctl` or to a dummy node `dum`. A follower built from two opposite five-transistor pairs
holds `dum` at `vctl` over the whole range, so the switch nodes do not jump when a pulse
starts. The pairs have rppd tails, so each pair fades out near its own rail while the
other takes over.

The NMOS mirror is built from one finger shape, 0.6u/2u. The 50 uA input enters a
cascoded diode of 333 fingers, so one finger carries 150 nA. The sink has 833 fingers and
the PMOS bias leg 83. The trim units are 1, 2, 4 and 8 fingers of the same shape with
their gates on `ib`, so the step follows the input current without a series stack, and
a unit has the area of the earlier stack of eight 0.3u/0.5u devices. The cascode gates
come from rppd resistors into diodes. All cascodes are needed, because the kit's NMOS in
weak inversion moves its current by about 3.5 % for 100 mV of drain voltage even at 2 um.

`pol` exchanges UP and DN in front of the switch drivers through two transmission-gate
muxes. With `pol` low, UP raises `vctl`. A NAND with `en` drives each switch to `vctl`,
and an inverter after it drives the switch to `dum`. `cp_en` low or `miss` high takes
`en` low and steers both currents to `dum`.

The summed trim current passes the enable switch and a shared cascode, which holds the
unit drains near the input diode's drain voltage. With `pol` high it is sunk from `vctl`.
With `pol` low it is turned around by a PMOS mirror and sourced. The mirror's diode gets
no current with `pol` high, so its output is off. An NMOS (20u) ties `vctl` to `vmid`
while `park` is high. One NMOS is enough because `vmid` sits far below VDD minus a
threshold.

| Device | Size | Note |
|---|---|---|
| input diode and cascode | NMOS 199.8u/2u (333 fingers), NMOS 80u/0.5u | 50 uA from `ib_cp` |
| DN sink and cascode | NMOS 499.8u/2u (833 fingers), NMOS 200u/0.5u | 125 uA |
| PMOS bias leg | NMOS 49.8u/2u (83 fingers) to PMOS 10u/0.5u, both cascoded | 12.5 uA |
| UP source and cascode | PMOS 100u/0.5u, PMOS 94u/0.5u | ratio 10 to the leg |
| cascode bias | rppd 0.5u x 150u into NMOS 2u/2u and into PMOS 0.3u/2u | |
| steering switches | PMOS 24u, NMOS 12u, L = 0.13u | |
| dummy follower | pairs NMOS 8u/0.5u and PMOS 16u/0.5u, rppd tails 0.5u x 50u | `dum` holds 1 pF |
| trim units | NMOS 0.6u/2u, 1 to 8 fingers | one cascode NMOS 4u/0.5u |
| code switches | NMOS 1u/0.13u | |
| park switch | NMOS 20u/0.13u | |

## Device counts

The tracking loop simulates the detector and the pump as transistors over hundreds of
reference cycles, so both cells were reduced. The counts are flattened MOS devices.

| Cell | Before | After |
|---|---|---|
| pfd | 168 | 64 |
| cp | 128 | 67 |

The pump stays above 60 devices. An uncascoded version with 59 devices failed the
compliance window and the UP and DN match, as described in the failure notes.

## Loop filter (lpf)

The zero resistor is an rppd of 2u x 53.9u (7 kOhm at tt). C1 is four cap_cmim plates of
100u x 100u (60 pF), and C2 in the cell is a 40.8u plate (2.5 pF). The oscillator's
varactors put 0.46 to 0.53 pF on `vctl` (`vco` bench, schematic, all corners), which makes up
the 3 pF of C2. The pump bench stands them in with a 0.5 pF cap_cmim. The pump figures below
were taken with C2 at 1 pF in the cell and a 2 pF stand-in, the same 3 pF in all. The filter covers
about 0.041 mm2.

## Bench results

The `pump` bench holds `vctl` with a bench source for the static figures. The window is the
range where UP and DN each stay within 10 % of their own value at mid-rail. Leakage is the
largest current into `vctl` with the pump tristated (by `cp_en` or by `miss`), full trim,
either pump input high, and `vctl` at 0.15 V, mid-rail and VDD - 0.15 V.

For the two transient figures the pump, PFD, filter and bias run together, with reference and
feedback from bench sources through 1 kOhm rppd source resistors (50 ps edges). The stop figure
is the change of `vctl`, once settled, after the reference stops at 0.2, 0.45, 0.7 and 0.95 of
a cycle after an edge, with the feedback still running. The spur is the first harmonic of the
`vctl` ripple in a locked-like run with the full trim code, the feedback leading by
T I_off / I_cp so that the net charge is near zero, with the drift removed. It is turned into
a sideband with narrow-band FM and K_vco = 600 MHz/V, the largest gain in the design range.

| Figure | tt | ss | ff | Aim |
|---|---|---|---|---|
| comp_lo_v (V) | 0.105 | 0.135 | 0.085 | 0.15 |
| comp_hi_v (V) | 1.030 | 0.950 | 1.085 | VDD - 0.15 |
| iup_ua | 128.9 | 139.7 | 124.6 | 125 |
| idn_ua | 128.4 | 139.6 | 123.2 | 125 |
| mismatch_pct | 0.45 | 0.03 | 1.12 | |
| trim_lsb_na | 152.9 | 165.0 | 147.8 | 150 |
| trim_range_na | 2294 | 2475 | 2217 | 2250 |
| trim_dnl_lsb | 0.079 | 0.090 | 0.072 | |
| leak_na | 0.043 | 0.68 | 0.074 | |
| stop_dv_mv | 0.90 | 7.36 | 6.91 | about 10 |
| spur_dbc | -49.0 | -46.7 | -51.4 | -45 (stretch) |

The full trim moves the feedback edge by 89.3 ps at tt, 88.6 ps at ss and 90.0 ps at ff
(T I_off / I_cp from the same runs). Because the trim units and the sink are fingers of
one device shape, this spread is now under 2 ps, against 20 ps in the earlier pump. UP and
DN at mid-rail differ by less than 1.2 % at every corner. With the kit's resistor corners
(7.8 kOhm at ss, 6.2 kOhm at ff), the crossover I_cp R K_vco / N lies between 1.1 MHz
(K_vco = 300 MHz/V, ff) and 3.2 MHz (K_vco = 600 MHz/V, ss). The loop's own rows are
judged by the model with the measured K_vco.

The earlier pump and detector (168 and 128 devices) gave a spur of -55.3, -54.9 and
-53.7 dBc and a stop figure of 12.7, 14.7 and 12.1 mV at tt, ss and ff in the same bench.

To rerun one corner, give the corner and a run folder:

```
RUN=pump CORNER=ss /usr/bin/python3 benches/pump.py
```

A corner takes about 2 minutes on one core, most of it in the five transients.

## Open points

- The spur is 6 dB worse at tt than with the earlier cells (-49.0 dBc against -55.3 dBc)
  and -46.7 dBc at ss, close to the -45 dBc stretch row. The cause was not isolated. The
  candidates are the one-inverter skew between the switch to `vctl` and the switch to
  `dum` on each side, and the larger cascode drain capacitance on `sn` and `sp`.
- At ss the stop figure has the wrong sign (V_Ctrl rises by 7.4 mV after the reference
  stops, where one period of DN should lower it). A likely cause is the dynamic node `x`
  of the UP flip-flop, which floats while `ref` is held high and may leak until UP fires.
  This was not checked. At tt the figure is 0.9 mV, which is also smaller than one
  period of DN charge (about 10 mV), so the stop run needs a closer look before these
  figures are trusted.
- The lock window is about 150 ps each side at tt, wider than the 125 ps of the earlier
  detector, and only tt was swept (scratch runs of `pfd` alone). A slower sampling clock
  is needed to narrow it, and ss and ff must be swept before the flag is trusted.
- The detector's flip-flops are dynamic. With the reference or the feedback stopped for
  microseconds the held states can leak away. `miss` and `lock` are held statically, but
  UP and DN are not.
- `rearm` must stay high for longer than one reference period.
- The trim's differential nonlinearity is 0.07 to 0.09 LSB, against 0.03 LSB before, and no
  mismatch sample was run. A trim unit has the same gate area as the earlier stack.
- The compliance window at ss now spans 0.135 V to 0.95 V, so its low end meets the aim
  but its high end still misses VDD - 0.15 V (0.99 V). The oscillator's range rows must use
  the measured window.
- `vmid` is not stiff enough for a fast park. Parking a filter that sits at 0.15 V pulls
  `vmid` down by about 90 mV, and V_Ctrl is still about 50 mV from mid-rail 0.55 us later
  (scratch run of `bias` and `lpf` at tt, with the earlier pump). A class-AB follower is
  the next step. The single NMOS park switch was not run in this scratch test.
- The dummy follower can only sink or source its tail currents. When UP or DN is on
  alone for a long time (frequency acquisition), `dum` runs to a rail and the next pulse
  starts with a charge-sharing step. In lock both pulses overlap and `dum` stays on `vctl`.
- The pump stays at 67 devices, above the aim of 60.
- The PFD's power was not measured after the change.
- The spur run emulates lock with a fixed feedback lead from bench sources. No run closes
  the loop through the oscillator yet.
- At ss the pump current (+12 %) and the resistor (+11 %) both rise, so the crossover
  reaches 3.2 MHz if K_vco is 600 MHz/V at an ss lock point. That would miss the 3 MHz
  edge of the bandwidth row.
