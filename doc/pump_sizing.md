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

Two static flip-flops with D tied high are clocked by `ref` and `fb`. Each is a
transmission-gate master-slave pair with NOR gates for the asynchronous reset, and the reset
forces both the master and the slave, so a reset that ends while the clock is still high
cannot set the output again. The reset is the AND of both outputs through one 0.3 um long
inverter, which gives a minimum pulse of about 370 ps at tt on UP and DN, so there is no
dead zone. The complement outputs pass a transmission gate where the true outputs pass an
inverter, so `up` and `upb` switch within a few picoseconds of each other.

The lock flag is evaluated on every edge. Each flip-flop output clocks a sampling flip-flop,
through two slow and two plain inverters, that reads the other flip-flop. A side that finds
the other still low has led by more than the window, and `lock` is the AND of both samples.
At tt the flag stays high with the feedback up to 120 ps late or 130 ps early, and drops
at 130 ps late or 150 ps early. The window is a little wider than the trim range, so that
the flag holds at any trim code and drops on a real slip. It follows inverter delay over
the corners.

The missing-edge latch is a flip-flop clocked by `fb` whose input is `dn OR miss`. A
feedback edge that finds DN still high has seen no reference edge since the previous one, so
it sets `miss`, and the latch then holds itself until `rearm` (active high) resets it. The
pump reads `miss` directly and tristates at once.

| Device | Size | Note |
|---|---|---|
| logic gates | NMOS 0.5u, PMOS 1u, L = 0.13u | NAND series devices 1u |
| reset delay | NMOS 0.5u/0.3u, PMOS 1u/0.3u | one stage |
| output drivers | NMOS 1u, PMOS 2u | drive the pump's pass gates |

## Charge pump (cp)

The pump is current steering. A cascoded PMOS source and a cascoded NMOS sink run
continuously at 125 uA, and each pair of steering switches sends its current either to
`vctl` or to a dummy node `dum`. A follower built from two opposite five-transistor pairs
holds `dum` at `vctl` over the whole range, so the switch nodes do not jump when a pulse
starts. The sources run in weak inversion to keep their saturation voltage near 0.1 V. The
low-voltage cascodes are needed because drain-induced barrier lowering in weak inversion
would otherwise move the current by 20 % over the range. The 50 uA input enters a cascoded
diode so that every mirror device sees the same drain voltage.

`pol` exchanges UP and DN in front of the switch drivers through transmission-gate muxes,
so each path passes one pass gate and one NAND or NOR in both bands. With `pol` low, UP
raises `vctl`. `cp_en` low or `miss` high steers both currents to `dum`.

The offset trim is a binary array of 150 nA units. Each unit is eight 0.3u/0.5u devices in
series with the gate on `ib`, which tracks the pump mirrors over temperature. The summed
current is sunk from `vctl` when `pol` is high, or turned around by a PMOS mirror and
sourced when `pol` is low, so it always acts in the UP direction. It is disconnected from
`vctl` when the pump is tristated. A pass gate (NMOS 10u, PMOS 20u) ties `vctl` to `vmid`
while `park` is high.

| Device | Size | Note |
|---|---|---|
| UP source and cascode | PMOS 94u/0.5u each, 47 fingers | 125 uA |
| DN sink and cascode | NMOS 39u/0.5u each, 19 fingers | 125 uA |
| input diode and cascode | NMOS 16u/0.5u each | 50 uA from `ib_cp` |
| PMOS bias leg | NMOS 4u/0.5u to PMOS 10u/0.5u, both cascoded | 12.5 uA |
| cascode bias | rppd 0.5u x 150u into NMOS 2u/2u, NMOS 0.5u/0.5u into PMOS 0.3u/2u | |
| steering switches | PMOS 24u, NMOS 12u, L = 0.13u | |
| dummy follower | pairs NMOS 8u/0.5u and PMOS 16u/0.5u, tails 12.5 uA each | `dum` holds 1 pF |
| trim unit | eight NMOS 0.3u/0.5u in series | 146 nA at tt |
| park switch | NMOS 10u, PMOS 20u, L = 0.13u | |

## Loop filter (lpf)

The zero resistor is an rppd of 2u x 53.9u (7 kOhm at tt). C1 is four cap_cmim plates of
100u x 100u (60 pF), and C2 in the cell is a 25.8u plate (1 pF). The oscillator's
varactors are taken as 2 pF on `vctl` until their measured load is available, which makes
up the 3 pF of C2. The bench uses a 2 pF cap_cmim as their stand-in. The filter covers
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
| comp_lo_v (V) | 0.165 | 0.205 | 0.135 | 0.15 |
| comp_hi_v (V) | 1.040 | 0.955 | 1.115 | VDD - 0.15 |
| iup_ua | 124.1 | 134.4 | 118.5 | 125 |
| idn_ua | 126.4 | 135.7 | 121.4 | 125 |
| mismatch_pct | 1.81 | 0.90 | 2.39 | |
| trim_lsb_na | 145.7 | 152.8 | 169.8 | 150 |
| trim_range_na | 2186 | 2291 | 2548 | 2250 |
| trim_dnl_lsb | 0.027 | 0.030 | 0.030 | |
| leak_na | 0.087 | 1.21 | 0.11 | |
| stop_dv_mv | 12.7 | 14.7 | 12.1 | about 10 |
| spur_dbc | -55.3 | -54.9 | -53.7 | -45 (stretch) |

The full trim moves the feedback edge by 86.4 ps at tt, 84.5 ps at ss and 105.0 ps at ff
(T I_off / I_cp from the same runs). UP and DN at mid-rail differ by less than 2.4 % at every
corner, and the trim absorbs the rest in calibration. With these currents and the kit's
resistor corners (7.8 kOhm at ss, 6.2 kOhm at ff), the crossover I_cp R K_vco / N lies
between 1.1 MHz (K_vco = 300 MHz/V, ff) and 3.1 MHz (K_vco = 600 MHz/V, ss). The loop's
own rows are judged by the model with the measured K_vco.

To rerun one corner, give the corner and a run folder:

```
RUN=pump CORNER=ss /usr/bin/python3 benches/pump.py
```

A corner takes about 4.5 minutes on one core, most of it in the five transients.

## Open points

- The window misses the aim at ss, where it spans 0.205 V to 0.955 V against 0.15 V to
  0.99 V. Wider steering switches gained only 5 mV, so the sources and cascodes themselves
  set the limit at 1.14 V and 105 C. The oscillator's range rows must use the measured
  window, not the aim.
- `vmid` is not stiff enough for a fast park. Parking a filter that sits at 0.15 V pulls
  `vmid` down by about 90 mV, and V_Ctrl is still about 50 mV from mid-rail 0.55 us later
  (scratch run of `bias` and `lpf` at tt, before the final pump). A class-AB follower is the
  next step. The band search must allow for this, or wait longer after parking.
- The dummy follower can only sink or source its 12.5 uA tails. When UP or DN is on alone
  for a long time (frequency acquisition), `dum` runs to a rail and the next pulse starts
  with a charge-sharing step. In lock both pulses overlap and `dum` stays on `vctl`.
- The stop figure is 12 mV to 15 mV, above the 10 mV of one period's DN charge. The
  bench takes its starting value just before the last pulse pair, so the figure also holds
  that pair's net charge and the drift of the locked-like start. This split was not
  measured.
- The lock window follows inverter delay, so it widens at ss and narrows at ff. Only tt was
  swept (scratch runs of `pfd` alone). At ff the full trim leads the feedback by 105 ps,
  which may come close to the narrowed window, so ff must be swept before the flag is
  trusted there.
- The PFD draws about 0.108 mW at 200 MHz (scratch run at tt, 10 fF loads), a little over
  its 0.1 mW budget.
- The spur run emulates lock with a fixed feedback lead from bench sources. No run closes
  the loop through the oscillator yet, and no mismatch sample was run on the pump.
- The trim LSB follows I_cp within 13 % over the corners, and ff gives the largest step.
- At ss the pump current (+8 %) and the resistor (+11 %) both rise, so the crossover
  reaches 3.1 MHz if K_vco is 600 MHz/V at an ss lock point. That would miss the 3 MHz
  edge of the bandwidth row. A bias whose current falls with the resistor would hold
  I_cp R flatter.
