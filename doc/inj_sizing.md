# Reference receiver and injection pulse generator

The reference receiver squares up the PHY's reference, and the pulse generator turns each
of its rising edges into a gate pulse on a switch that is coupled to the oscillator tank.
Every figure here comes from the schematic core (drawn since; doc/vco_core_layout.md) and names its run.

## Reference receiver (ref_rx)

The reference enters a self-biased inverter with a 50 kOhm rppd from output to input. The
input is DC-coupled because the PHY drives a full CMOS swing, and a coupling capacitor
would move the trip point for several reference periods whenever the reference returns.
The feedback resistor holds an undriven input at the trip point. The input devices use
twice the minimum length for lower flicker noise. Three inverters with a fan-out of about
three drive `ref`, which feeds one PFD input and the pulse generator.

| Device | Size | Note |
|---|---|---|
| input inverter | PMOS 2u/0.26u, NMOS 1u/0.26u | self-biased by `xrf` (rppd 96u/0.5u) |
| buffers | 2u/1u, 6u/3u, 12u/6u (P/N, L = 0.13u) | output edge about 50 ps into 10 fF |

## Pulse generator (inj_pulse)

Each rising edge of `ref` fires one gate pulse on a switch that is coupled across the tank.
A NAND3 combines `ref`, a delayed and inverted `ref`, and `inj_en` retimed on the falling edge
of `ref`, so enabling or disabling never cuts a pulse short. Both NAND inputs pass two plain
inverters of the same size, so the pulse width is set by the one delay stage, and a three-stage
driver follows.

The delay stage is an inverter whose pull-down is starved from a beta-multiplier inside the
cell. Note that most of its delay comes from the dip that its own falling edge couples into the
bias node `nb` through the starved device's gate, not from the mirrored current. A stiff `nb`
(600 fF) removed the pulse at every corner, and a truly starved 0.6 um device gave 167 to
291 ps from ff to ss (see doc/failures/inj-ss-no-zero.md). You must therefore recheck the pulse
width at all three corners after any change to a device on `nb`.

| Device | Size | Note |
|---|---|---|
| bias core | NMOS diode 0.5u/0.5u, K = 4, rppd 8u/0.5u, PMOS mirror 4u/1u, 54 fF on `nb` | start-up leg off once `nb` rises |
| delay stage | starved NMOS 4u/0.5u (2 fingers), switch NMOS 2u, PMOS 1u | sets the pulse width, 92 to 120 ps |
| matching inverters | 1u/2u then 2u/4u (N/P) on both NAND inputs | |
| pulse NAND3 | NMOS 4u, PMOS 2u | third input is the retimed `inj_en` |
| driver | 2u/4u, 5u/10u, 12u/24u (N/P) | |

## Injection branch

While the switch is on, the branch across the primary is R_on in series with C_c/2, and it must
act as a conductance. The couplers are 4.5 pF a side (cap_cmim 55u x 55u), so C_c/2 is
11 Ohm at 6.3 GHz, and the 20 um switch stays well above that while it is on. The switch side
swings with the tank's full single-ended swing about its bias, so the bias sets both the
trough, where the off switch must stay off, and the overdrive at the crossing.

The switch side is fed from a replica of the on switch, an NMOS with its gate and drain at VDD
and a beta-multiplier current pulling its source down. vb then sits one on-state Vgs below VDD.
The replica's gm follows the bias resistor rather than the corner, and so does the switch's
R_on once its gate reaches the rail. The 21 kOhm feeds load the tank with 42 kOhm differential.

| Device | Size | Note |
|---|---|---|
| couplers | two cap_cmim 55u x 55u (4.5 pF) | omega R_on C_c/2 at least 3 |
| switch | NMOS 20u/0.13u, 10 fingers | |
| replica | NMOS 0.7u/0.13u, gate and drain at VDD, 43 uA at tt from a 0.5u/0.5u mirror on `nb` | vb 0.39, 0.43 and 0.48 V (ss, tt, ff) |
| vb decoupling | cap_cmim 20u x 20u (0.6 pF) | |
| feeds | rppd 40u/0.5u (21 kOhm) to each switch node | |

## Timing sampler

With `smp_en` high the cell samples the switch nodes (`sa`, `sb`), which carry the tank's
differential signal at the bias level. Two NMOS track switches (12u) follow the nodes onto
1.5 fF holding capacitors and the latch's input gates while a track pulse is high, and the pulse's fall is the sampling
instant. A StrongARM latch with a PMOS input pair then compares the held voltages, a NOR latch
holds the decision and a flop retimes it on the I clock (`ip`). `late` is high when `pp` is
below `pn` at the sampling instant, which for a rising crossing of `pp - pn` means that the
crossing comes after the instant and the tank is late. Set `inj_en` low while you sample, or
the switch will short the tank at the sampling instant.

The track pulse is formed like the gate pulse. A NAND3 of `ref` (through its own two
inverters), `ref` delayed by a second starved stage (6.4u/0.5u, 4 fingers) and the retimed
`smp_en` drives three inverters (2u/4u, 3u/6u, 5u/10u). The path has as many gates as the
switch's, so the instant follows the pulse across corners. The latch is clocked four inverters
after the hold.

The latch once sampled the switch nodes directly and decided about 50 ps after its clock, a
gate delay that follows the corner (doc/failures/inj-sampler-latch-delay.md).

## Phase response

`benches/prc.py` measures the PRC on transistors and is shared by the `inj` and `loop` benches,
each calling it at its own corner (`prc.measure(corner, band, vctl, positions=16, workers=4)`).
It runs `benches/inj_top.sp`, which loads the tank with the divider and both converters and with
the output buffer into the PHY load, as the loop's decks do. One run without a pulse is the base.
In it, the reference is high from the start and falls at 1.5 ns, which loads `inj_en` into the
pulse generator, and the tank settles for 7 ns. Each of 16 runs then adds one rising reference
edge, placed so that the pulse starts at 16 positions over one oscillator period. Up to that edge
every run is the base run, so one base serves all of them.

The phase change is read 4 to 5 ns after the pulse start, about one reference period later,
which is what the next pulse sees, with `measure shift` against the base. A crossing that comes
earlier is an advance (dphi > 0). The position is the pulse start (gate at half swing) after the
tank's last rising differential crossing before it. The bench also prints how far the phase
still moved between the two halves of that window.

A restoring zero is where dphi falls through zero as the position grows. Its slope, taken from
a line through two points either side, gives beta as -d(dphi)/d(omega t), the slope of the
short-pulse map. `prc_zero_ps` is the time from the pulse start to the tank's first crossing after
it, when the pulse sits on the restoring zero, and the bench names that crossing's polarity. The
peaks are the largest advance and the largest retard on the curve.

The sampler is checked in one more run with the switch off and `smp_en` high. Thirteen reference
edges 0.8 ns apart place the zero's crossing from 12 ps before to 12 ps after the sampler's
nominal instant (the zero after the pulse start). The latch's decision (`dq`) is read before each
next edge, against the crossing's measured offset. `sampler_err_ps` is the offset where the
reading flips, so a positive error means that the effective instant comes after the zero. The
polarity check passes when a late tank (positive offset) reads late, which is the fixed
convention that a higher trim code advances the tank (R26).

## PRC results

The figures below come from the schematic, from the `inj` bench run by hand with qw = 12 at each
corner (`RUN=inj-tt1`, `inj-ss2` and `inj-ff1`, band 0, vctl = VDD/2), on the cell of commit
13bb3b6, which had 2 um track switches on 9 fF. The PRC's runs keep `smp_en` low, but the
present 12 um track switches add a few femtofarads to each switch node, so the tank and the
curve move slightly and these figures must be remade.

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| free-running frequency (GHz) | 6.1667 | 6.1661 | 6.1346 | |
| tank amplitude, 7 to 13 ns (V differential peak) | 0.98 | 0.98 | 0.92 | 0.8 to 1.1 |
| gate pulse, width at half swing (ps) and peak (V) | 105, 1.26 to 1.28 | 119, 1.16 to 1.19 | 92, 1.33 to 1.35 | |
| reference source edge to pulse start, `prc_t_pulse_ps` | 427 | 609 | 311 | |
| switch side, `sw_bias_v` (V) | 0.424 | 0.387 | 0.475 | 0.3 to 0.45 |
| R_on at that bias, gate at VDD (Ohm) | 116 | 152 | 92 | |
| omega R_on C_c/2 at 6.15 GHz | 10 | 13 | 8 | at least 3 |
| restoring zeros, `prc_zeros` | 1 | 0 | 1 | 1 |
| `prc_zero_ps` and the crossing there | 70.5, rising | none | 60.1, rising | |
| `prc_beta` | 1.17 | none | 1.22 | 0.7 to 1.3 |
| `prc_peak_lo_rad` (largest advance) | 3.00 | -0.16 | 2.20 | at least 0.8 |
| `prc_peak_hi_rad` (largest retard) | 2.54 | 2.08 | 3.05 | at least 0.8 |
| phase still moving 4 to 5 ns after the pulse (rad) | up to 0.09 | up to 0.02 | up to 0.07 | |
| switch side minimum without a pulse (V) | -0.197 | -0.224 | -0.112 | above -0.2 |
| switch side minimum in the pulse runs, `sw_node_prc_min_v` (V) | -0.352 | -0.320 | -0.297 | above -0.2 |
| off switch's current at the trough, `sw_off_ua` (uA) | 0.27 | 0.92 | 0.006 | negligible at ff cold |
| `sampler_err_ps`, `prc_polarity_ok` | not resolved, 0 | not run | not resolved, 0 | within 1.5 ps, 1 |

R_on comes from the switch table (`make tables`, build/tables/switch_ron.txt) at each corner's
bias. At tt and ff the curve has one restoring zero, at a rising crossing of the tank, with a
slope inside the budget and more than 2 rad of correction on both sides. At ss it has none. Every
position there retards the tank, by 0.16 to 2.08 rad, so no positive detuning can be held
(doc/failures/inj-ss-no-zero.md). With those track switches the sampler read `late` on every
edge, so neither its error nor its polarity could be measured. With the present 12 um switches
a late tank reads late and an early one reads early at tt, but the reading flips 17 to 48 ps
before the zero, so `sampler_err_ps` is not met (doc/failures/inj-sampler-latch-delay.md). The
12 um switches also moved the free-running frequency at tt from 6.1667 to 6.1145 GHz
(build/work/inj-smp/tt-fresh).

The pulses drive the switch side below its budget. One pulse takes it 0.1 to 0.15 V below the
trough that it has without a pulse, and in the hold runs at ss, which did not lock, it reached
-0.63 V.

## Hold range

After the PRC, the bench holds the oscillator at detunings of each sign, with the reference at
(f_free + delta)/32, so a positive delta leaves the free-running tank behind the reference and
needs the curve's advance. The largest correction of a sign predicts the hold as
peak f_free / (64 pi). The first round runs 0.8 and 1.1 times that prediction for each sign
(1 and 1.375 MHz when the curve has no correction of that sign), and the second round places two
more runs inside each open bracket, or at a half and three quarters of a failed first point, so
the search takes two rounds of at most four runs. A run is locked when each of the last four of
its 20 reference periods holds exactly 32 cycles and the phase spread over them is below 3 ps.
It prints `hold_pos_mhz`, `hold_neg_mhz` and `hold_mhz`, the smaller of the two.

At ss with qw = 12 (`RUN=inj-ss2`) neither +1.0 nor +1.375 MHz locked, so `hold_pos_mhz` and
`hold_mhz` are 0, against at least 20 MHz. On the negative side -51 and -70 MHz failed in the
first round and -25.5 and -38.3 MHz in the second, so `hold_neg_mhz` is 0 as well, because the
bench does not search below half of a failed first point. The whole run took 59 minutes on two
ngspice runs at a time and 99 minutes of ngspice CPU (PRC 39, hold runs about 12.5 each), so
it fits in about 35 minutes on four.

## Load on the tank

With the switch off, the cell's couplers are large enough that each tank node sees the switch
side's own capacitance almost in full: the switch's junctions, the track switches, the sampler's
input gates and the 21 kOhm feeds, which load the primary with 42 kOhm differential. This load
has not been measured by an AC run since the branch was changed.
