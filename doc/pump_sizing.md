# PFD, charge pump, loop filter and bias

Every figure here comes from the schematic (the pump is not drawn) and names the run that
made it. The `pump` bench (`benches/pump.py`) ran once at each corner with the cells as they
stand, with fref at 200 MHz. Figures marked as scratch runs come from decks that are not part of
the repository.

## Bias (bias)

A beta multiplier with K = 4 and an 8.4 kOhm rppd sets 12.5 uA in each branch. Its current
goes as 1/(mu Rs^2), so it rises at 105 C. A start-up leg (a 10 um long PMOS pull-up and an
inverter on `nb`) pulls `pb` down until `nb` rises, and then draws under 1 uA. Four PMOS
mirrors at four times the core width source the 50 uA outputs, except the pump's, which has
seven fingers (43.75 uA, about 110 uA of I_cp at tt): with eight the tracking loop crossed over
above 3 MHz where the oscillator is steepest (doc/failures/ftl-bw-kvco.md). All core and mirror
devices are 1 um long. The pump figures below were taken with eight fingers.

The mid-rail `vmid` comes from an rppd divider (6 uA) and a five-transistor follower with an
80 uA tail and a 5.4 pF reservoir. The tail is that large because parking a filter that
sits at a rail draws up to 65 uA through the 7 kOhm resistor (see the open points).

| Device | Size | Note |
|---|---|---|
| core NMOS | 2u/1u diode, 8u/1u (4 fingers) | K = 4 |
| Rs | rppd 1u x 32.2u | about 8.4 kOhm at tt |
| core PMOS | 4u/1u | 1:1 mirror |
| outputs | PMOS 16u/1u, 8 fingers; pump PMOS 14u/1u, 7 fingers | 4 x core; 3.5 x core |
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
again. A weak PMOS on `y`, gated by the output, holds `y` high between edges. `up` and `dn`
are one wide inverter behind `y`, and `upb` and `dnb` one more inverter behind them. The pump
reads all four, the true outputs for its sink and the complements for its source.

The reset is the NOR of `upb` and `dnb`, so it starts only once both outputs have crossed
mid-rail. With coincident edges the UP and DN pulses are 240 ps wide at tt (346 ps at ss and
171 ps at ff). The pulse cannot be made much shorter, because the pump's source drive
passes through the complement output, the polarity swap, a NOR and an inverter, and it must
reach the rail before the pulse ends. Reading the flip-flop nodes directly gave 100 to 180 ps
and runt pulses at the source switch (see the failure notes).

The lock flag samples the inputs rather than the outputs. Each input, delayed by two
inverters of 0.25 um length, clocks a true single-phase flip-flop that reads the other input.
A side that finds the other input still low has led by more than the window, and `lock` is
the NOR of both inverted samples and `miss`. Because the window no longer depends on the reset,
it can stay wider than the trim's largest offset (about 90 ps) while the reset is short. A set
`miss` clears the flag, which covers a reference that stops high.

The missing-edge latch is the first two stages of a sampling flip-flop clocked by `fb`,
reading `dnb`, followed by a static latch. A feedback edge that finds DN still high has
seen no reference edge since the previous one. It discharges `mb`, which sets `miss`
through a PMOS, and the latch holds until `rearm` (active high) pulls `miss` low. `rearm`
must stay high for longer than one reference period, because a set that is still active
wins over it. The pump reads `miss` directly and tristates at once.

| Device | Size | Note |
|---|---|---|
| flip-flop devices | NMOS 1u to 2u, PMOS 1u to 3u, L = 0.13u | `y` pull-down 2u, `x` reset 1.5u |
| output hold on `y` | PMOS 0.15u/1u | weak |
| reset NOR | NMOS 0.5u, PMOS 6u (2 fingers), L = 0.13u | |
| output drivers | NMOS 3u, PMOS 6u for `up`, `dn`; NMOS 1u, PMOS 2u for `upb`, `dnb` | wide, so the pump's load does not skew UP against DN |
| lock delay | NMOS 0.5u, PMOS 1u, L = 0.25u | sets the lock window |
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

`pol` exchanges UP and DN in front of the switch drivers through transmission-gate muxes,
the true outputs into the sink's NAND and the complements into the source's NOR. With `pol`
low, UP raises `vctl`. On each side the NAND or NOR drives the dummy switch, and an inverter
after it drives the switch to `vctl`. Both sides therefore pass the same two gates, and each
side's dummy switch turns off one gate before its `vctl` switch turns on. The pump node of a
side (`sp`, `sn`) carries a wide cascode drain and cannot follow the switch edges, so it drifts
through that gap, and the charge reaches `vctl` when the `vctl` switch closes. Because both
sides have the gap in the same place, the two charges cancel. The width of the source NOR's
NMOS sets the end of the source's share of the pulse and trims what is left (0.1 um moves the
net charge by about 0.7 fC). `cp_en` low or `miss` high takes `en` low and steers both
currents to `dum`.

The summed trim current passes the enable switch and a shared cascode, which holds the
unit drains near the input diode's drain voltage. With `pol` high it is sunk from `vctl`.
With `pol` low it is turned around by a PMOS mirror and sourced. The mirror's diode gets
no current with `pol` high, so its output is off. An NMOS (20u) ties `vctl` to `vmid`
while `park` is high. One NMOS is enough because `vmid` sits far below VDD minus a
threshold.

| Device | Size | Note |
|---|---|---|
| input diode and cascode | NMOS 199.8u/2u (333 fingers), NMOS 80u/0.5u | 50 uA from `ib_cp`, 43.75 uA with the seven-finger mirror |
| DN sink and cascode | NMOS 499.8u/2u (833 fingers), NMOS 200u/0.5u | 125 uA, 109 uA with the seven-finger mirror |
| PMOS bias leg | NMOS 49.8u/2u (83 fingers) to PMOS 10u/0.5u, both cascoded | 12.5 uA, 10.9 uA with the seven-finger mirror |
| UP source and cascode | PMOS 100u/0.5u, PMOS 94u/0.5u | ratio 10 to the leg |
| cascode bias | rppd 0.5u x 150u into NMOS 2u/2u and into PMOS 0.3u/2u | |
| steering switches | PMOS 24u, NMOS 12u, L = 0.13u | |
| switch drive | NAND NMOS and PMOS 4u; NOR PMOS 12u, NMOS 1.7u; inverters PMOS 4u, NMOS 2u | NOR NMOS trims the offset |
| polarity swap | transmission gates NMOS 1u, PMOS 2u | |
| dummy follower | pairs NMOS 8u/0.5u and PMOS 16u/0.5u, rppd tails 0.5u x 50u | `dum` holds 1 pF |
| trim units | NMOS 0.6u/2u, 1 to 8 fingers | one cascode NMOS 4u/0.5u |
| code switches | NMOS 1u/0.13u | |
| park switch | NMOS 20u/0.13u | |

## Device counts

The tracking loop simulates the detector and the pump as transistors over hundreds of
reference cycles, so both cells were reduced. The counts are flattened MOS devices.

| Cell | First cut | Reduced | Balanced drive |
|---|---|---|---|
| pfd | 168 | 64 | 70 |
| cp | 128 | 67 | 69 |

The balanced drive added the source NOR, two muxes for the complements and the lock flag's
third input. An uncascoded pump with 59 devices failed the compliance window and the UP and
DN match, as described in the failure notes.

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

For the transient figures the pump, PFD, filter and bias run together, with reference and
feedback from bench sources through 1 kOhm rppd source resistors (50 ps edges). The stop figure
is the change of `vctl`, once settled, after the reference stops at 0.2, 0.45, 0.7 and 0.95 of
a cycle after an edge, with the feedback still running. The spur is the first harmonic of the
`vctl` ripple in a locked-like run with the full trim code, the feedback leading by
T I_off / I_cp so that the net charge is near zero, with the drift removed. It is turned into
a sideband with narrow-band FM and K_vco = 600 MHz/V, the largest gain in the design range.

The offset figures come from two runs with `vctl` held at mid-rail by a bench source, so that
the charge of each cycle is read from that source. The feedback edges first coincide with the
reference edges for four cycles, and then walk away from them by 20 ps a cycle, later in one
run and earlier in the other. `coincident_fc` is the charge of the fourth cycle (it must agree
with the third within 0.2 fC), with trim code 0. `pfd_reset_ps` is the mean width of UP and
DN in that cycle. The lock window is the last offset at which `lock` is still high, plus half
a step. `pfd_gain` is the charge gained over the first 20 ps step against I_cp times the step,
the smaller of the two directions. Two short runs repeat the coincident charge with `pol` high
and with `vctl` 0.25 V above and below mid-rail, which gives the slope.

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
| stop_dv_mv | 13.7 | 17.5 | 11.6 | one period's charge, about 10 |
| spur_dbc | -53.2 | -50.0 | -53.6 | -45 (stretch) |
| coincident_fc | 0.59 | 1.01 | -0.78 | within 2 |
| coincident_pol1_fc | 0.91 | 1.71 | -0.96 | within 2 |
| coincident_slope_fc_per_v | -21.0 | -25.3 | -21.9 | |
| pfd_reset_ps | 237 | 342 | 168 | near 150 |
| lock_late_ps, lock_early_ps | 170, 170 | 230, 230 | 110, 130 | above the trim's 90 |
| pfd_gain | 1.30 | 1.27 | 1.31 | 1 |

These come from the `pump` bench at each corner on the cells of commit c09b1c6 (schematic, run
folders `build/work/pump-tt`, `pump-ss` and `pump-ff`), taking 8.4, 7.4 and 8.2 minutes of CPU.

The full trim moves the feedback edge by 89.3 ps at tt, 88.6 ps at ss and 90.0 ps at ff
(T I_off / I_cp from the same runs). Because the trim units and the sink are fingers of
one device shape, this spread is under 2 ps. UP and DN at mid-rail differ by less than 1.2 %
at every corner. With the kit's resistor corners (7.8 kOhm at ss, 6.2 kOhm at ff), the
crossover I_cp R K_vco / N lies between 1.1 MHz (K_vco = 300 MHz/V, ff) and 3.2 MHz
(K_vco = 600 MHz/V, ss). The loop's own rows are judged by the model with the measured K_vco.

The pump's characterisation is also a function, `characterise(corner, vctl=None, pol=0)`
in `benches/pump.py`, which another bench can import. It runs the static sweep and the two
walking runs at the caller's corner and returns `icp`, `qoff`, `trim_lsb`, `pfd_reset` and
`lock_window` in SI units, as the model's parameter file takes them. Pass the lock point's
V_Ctrl, because the coincident charge moves with it.

To rerun one corner, give the corner and a run folder:

```
RUN=pump CORNER=ss /usr/bin/python3 benches/pump.py
```

A corner takes 7 to 9 minutes on one core, most of it in the ten transients.

## Open points

- The coincident charge moves with V_Ctrl, by -21 fC/V at tt, -25 fC/V at ss and -22 fC/V
  at ff. At 125 uA that is about 170 ps of null a volt, so a trim code found at one V_Ctrl
  no longer holds once V_Ctrl follows the oscillator over temperature and supply. The
  budget of 3 ps of drift would need V_Ctrl to move less than about 18 mV. The cause is the
  gap in each side's steering, whose length depends on where the switch gates cross the
  thresholds set by V_Ctrl. Faster switch edges or smaller pump nodes would shrink it.
- The pump's gain near zero phase error is 1.27 to 1.31 times I_cp, and it falls to about
  0.94 beyond 100 ps (walking runs at tt). The loop's bandwidth in lock is then about 30 %
  above the figure from I_cp alone, so the model should take the gain from these runs.
- The reset pulse is 237 ps at tt and 342 ps at ss, still above the 150 ps aimed at. The
  source's drive path sets the limit, as described under the detector.
- With `pol` high the coincident charge is 1.71 fC at ss, close to the 2 fC aim.
- The stop figure is 11.6 to 17.5 mV, above the charge of one period of DN (about 10 mV at
  tt). In the stop run at tt, `miss` sets on the second feedback edge after the stop, so DN
  runs for one period, and the excess was not traced.
- The detector's flip-flops are dynamic. With the reference or the feedback stopped for
  microseconds the held states can leak away. `miss` and `lock` are held statically, but
  UP and DN are not.
- `rearm` must stay high for longer than one reference period.
- The trim's differential nonlinearity is 0.07 to 0.09 LSB, against 0.03 LSB before, and no
  mismatch sample was run. A trim unit has the same gate area as the earlier stack.
- The compliance window at ss spans 0.135 V to 0.95 V, so its low end meets the aim
  but its high end still misses VDD - 0.15 V (0.99 V). The oscillator's range rows must use
  the measured window.
- `vmid` is not stiff enough for a fast park. Parking a filter that sits at 0.15 V pulls
  `vmid` down by about 90 mV, and V_Ctrl is still about 50 mV from mid-rail 0.55 us later
  (scratch run of `bias` and `lpf` at tt, with the earlier pump). A class-AB follower is
  the next step. The single NMOS park switch was not run in this scratch test.
- The dummy follower can only sink or source its tail currents. When UP or DN is on
  alone for a long time (frequency acquisition), `dum` runs to a rail and the next pulse
  starts with a charge-sharing step. In lock both pulses overlap and `dum` stays on `vctl`.
- The pump has 69 devices, above the aim of 60.
- The PFD's power was not measured after the change.
- The spur run emulates lock with a fixed feedback lead from bench sources. No run closes
  the loop through the oscillator yet.
- At ss the pump current (+12 %) and the resistor (+11 %) both rise, so the crossover
  reaches 3.2 MHz if K_vco is 600 MHz/V at an ss lock point. That would miss the 3 MHz
  edge of the bandwidth row.
