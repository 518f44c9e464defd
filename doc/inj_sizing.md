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

Each rising edge of `ref` fires one gate pulse on a switch that is coupled across the tank. The
pulse is formed at the switch's gate by its last stage, a split driver. Its pull-up is two PMOS
in series: one is turned on by `nup`, the NAND of the buffered reference and `inj_en` retimed on
the falling edge of `ref`, and the other is turned off by the delayed reference `refd_x`. Its
pull-down is an NMOS on `refd_x`, with a small NMOS on `nup` that holds the gate low between
pulses and while injection is disabled. The gate therefore rises on the reference edge and
falls on the delayed edge, and no inverter after the pulse can shrink it. Enabling or disabling
never cuts a pulse short, because `inj_en` is retimed.

What conducts is the time that the gate spends above V_b + V_th, where V_b is the switch side's
bias (`vb`) and V_th the switch's own threshold there. That time must be 0.15 to 0.3 of an
oscillator period at every corner. The reference path has two stages more than the delayed one,
because a window of 0.2 T is shorter than the delay stage alone, and the NMOS of its second
inverter (2.5 to 2.75 um, a load on `ref_a`) sets the window.

The delay stage is an inverter whose pull-down is starved from a beta-multiplier inside the
cell. Note that most of its delay comes from the dip that its own falling edge couples into the
bias node `nb` through the starved device's gate, not from the mirrored current, so a wider
starved device is slower. A stiff `nb` (600 fF) removed the pulse at every corner, and a truly
starved 0.6 um device gave 167 to 291 ps from ff to ss (see doc/failures/inj-ss-no-zero.md).
You must therefore recheck the window at all three corners after any change to a device on `nb`.

| Device | Size | Note |
|---|---|---|
| bias core | NMOS diode 0.5u/0.5u, K = 4, rppd 8u/0.5u, PMOS mirror 4u/1u, 54 fF on `nb` | start-up leg off once `nb` rises |
| delay stage | starved NMOS 6u/0.5u (4 fingers), switch NMOS 2u, PMOS 1u | near its shortest delay |
| delayed buffers | 1u/2u, 4u/8u, 16u/32u (N/P) | `refd_x` rises and drives both last stages |
| reference buffers | 1u/2u, 2.5u/2u, 3u/6u, 10u/20u (N/P) | the second sets the window |
| pull-up NAND (`nup`) | NMOS 16u stack, PMOS 8u | fast enough that the gate reaches 0.98 V at ss |
| last stage | PMOS 32u + 32u in series, NMOS 12u, hold NMOS 2u | gate rise about 20 ps |

On the pulse generator alone (tank nodes held at VDD) the window was 37, 41 and 37 ps at tt, ss
and ff with a 2.5 um load and the 10 um switch (build/work/pg_tt, pg_ss, pg_ff). The PRC runs
below give the window with the tank.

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
differential signal at the bias level. The sampler is clocked from a copy of the switch's last
stage (`gs`), with the same NAND and driver sizes and a dummy switch of the switch's size as its
load, enabled by `smp_en` retimed, so it runs while `inj_en` is low and follows the switch's
window over corners. Two NMOS track switches (12u) follow the nodes onto 1.5 fF holding
capacitors and the latch's input gates while the track gate is high, and the track gate's fall
is the sampling instant. The track gate rises two stages after `ref`, ahead of the copy, and the
copy's rise pulls it down through a 4u NMOS, which sets where in the window the hold falls. A
StrongARM latch with a PMOS input pair compares the held voltages while `nsclk` is low, from
the hold until `ref` falls, a NOR latch holds the decision and a flop retimes it on the I clock
(`ip`). `late` is high when `pp` is below `pn` at the sampling instant, which for a rising
crossing of `pp - pn` means that the crossing comes after the instant and the tank is late. Set
`inj_en` low while you sample, or the switch will short the tank at the sampling instant.

The latch once sampled the switch nodes directly and decided about 50 ps after its clock, a
gate delay that follows the corner (doc/failures/inj-sampler-latch-delay.md).

## Phase response

`benches/prc.py` measures the PRC on transistors and is shared by the `inj` and `loop` benches,
each calling it at its own corner (`prc.measure(corner, band, vctl, positions=16, workers=4)`).
It runs `benches/inj_top.sp`, which loads the tank with the divider and both converters and with
the output buffer into the PHY load, as the loop's decks do. One run without a pulse is the base.
In it, the reference is high from the start and falls at 1.5 ns, which loads `inj_en` into the
pulse generator, and the tank settles for 7 ns; it gives the free-running period. The positions
then go two to a run: each run adds two rising reference edges 6.5 ns apart, the first placed so
that its pulse starts at one of the positions over one oscillator period, the second a whole number
of free-running periods later at the position half the set further on.

The phase change is read 4.8 ns after the pulse start, about one reference period later,
which is what the next pulse sees, with `measure shift --anchor` over one tank period centred
there: the shift of the crossings there from a lattice through the run's own crossings in the
0.95 ns before the pulse's reference edge, extended at the base run's period. A crossing that
comes earlier is an advance (dphi > 0). That window opens 5.05 ns after the first pulse started,
when its envelope has recovered, so the first pulse's shift does not count in the second's; the
second pulse lands where the first has moved the tank, up to about 12 ps from its aim. Up to commit
c0fd1fb each position had a run of its own, read against the base run at the same time; at tt and 200 MHz the first pulses of the pair runs read the same phase as those
runs to 0.001 rad, and the restoring zero (33.4 ps) and its slope (0.207) came out the same (runs
by hand, extracted core). Four pulses to a run saved more, but their shifts added up to 13 ps and
left the curve's peak unsampled (0.21 rad read against 0.28 rad). The position is the pulse
start (gate at half swing) after the tank's last rising differential crossing before it. The
bench also prints how far the phase still moved between 4 and 4.5 ns and 4.5 and 5 ns.

Each run also gives the switch's conduction window, the time from the gate's rise through
V_b + V_th to its fall through it, with V_b the node `vb` in the run and V_th the switch's own
threshold as the model reports it, averaged over the base run, where the switch is off with its
source swinging about `vb`. `conduction_ps` is the mean over the positions, and
`conduction_min_ps` and `conduction_max_ps` bound it.

Once the restoring zero is found, one more run places the pulse on it and gives:

| Figure | Definition | Budget |
|---|---|---|
| `pulse_energy_pct` | 1 - (A_after / A_settled)^2, in %, with A_after the half peak-to-peak of the differential voltage over the tank period after the switch opens and A_settled the base run's, a mean of 16 periods from 7 ns | at most 30 |
| `envelope_ring_pct` | the largest departure of the per-period amplitude from A_settled, from 1 ns after the pulse start to the next reference edge, signed, in % of A_settled | within 10 |
| `prc_ampm_rad` | the phase 0.2 ns after the pulse start minus the phase 4.8 ns after it, so a positive value is retard that the recovery takes back | at most 0.1 |
| `switch_on_ohm` | 1 / the switch's largest gds (the model's drain conductance, the channel's own while source and drain sit near each other at the zero crossing) from the reference edge to half a tank period after the switch opens | |
| `switch_mean_ohm` | the conduction window over the integral of gds over the same span | |
| `branch_on_ohm` | `switch_on_ohm` in quadrature with the reactance of the two couplers in series at the tank's frequency, their capacitance as the kit's model gives it in the run | at most 40 at ss |

A figure whose measure fails stops the bench with an error, and without a restoring zero the
three figures of the zero run are not printed.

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

## Branch resistance

The zero run at band 0 and mid-rail V_Ctrl (`prc.measure` by hand on commit c93e1ef at 80 steps
a tank cycle, runs `prcchk_ss`, `prcchk_tt` and `prcchk_ff`, extracted core) gives the table
below. The `inj` bench at ss takes 50 steps a cycle and qw = 12, and printed 648.2 Ohm in the
clean-clone CI run here of commit 148b1e0.

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| `branch_on_ohm` | 424.2 | 727.5 | 231.0 | at most 40 at ss |
| `switch_mean_ohm` | 882 | 1138 | 571 | |
| couplers in series (Ohm) | 11.3 | 10.3 | 12.7 | |
| `conduction_min_ps` to `conduction_max_ps` | 39.0 to 41.0 | 43.9 to 45.5 | 40.3 to 40.9 | 0.2 to 0.3 T |
| `prc_beta` | 0.378 | 0.210 | 0.447 | 0.7 to 1.3 |
| `pulse_energy_pct` | 24.3 | 37.7 | 17.0 | at most 30 |

The switch is ten to twenty times weaker than the budget. Its gate reaches 0.955 V at ss inside
the window, only 0.09 V above the point where it conducts. doc/failures/inj-branch-strength.md
gives the cause and a bootstrapped gate tried on a scratch copy of the cell.

## Short-window PRC results

The figures below come from `prc.measure(corner, band, vctl, positions=8, steps=50,
ref_period=1/fref)` at the loop's lock points, run by hand one corner at a time, on the extracted
core of this branch (`make extracted`) with the 20 um switch and the 2.75 um load that sets the
window. Runs are in build/work/prc_<corner>_b<band>. The 192 MHz points ran with FREF = 192 MHz.

| Figure | tt, 200 MHz | ss, 200 MHz | ff, 200 MHz | tt, 192 MHz | ss, 192 MHz | ff, 192 MHz | Budget |
|---|---|---|---|---|---|---|---|
| band, V_Ctrl (V) | 1, 0.757 | 1, 0.6721 | 1, 0.8714 | 0, 0.595 | 0, 0.6345 | 0, 0.5415 | |
| free-running frequency (GHz) | 6.4078 | 6.4083 | 6.4071 | 6.1536 | 6.1514 | 6.1531 | |
| `conduction_ps`, range over positions | 40.3, 39.9 to 41.0 | 45.9, 45.2 to 47.6 | 40.3, 40.1 to 40.8 | 40.0, 39.6 to 40.5 | 45.6, 44.8 to 46.8 | 40.3, 40.1 to 40.5 | 0.15 to 0.3 T (23 to 47 ps at 6.4 GHz, 24 to 49 ps at 6.15 GHz) |
| V_b and V_th (V) | 0.424, 0.467 | 0.388, 0.481 | 0.475, 0.441 | 0.424, 0.469 | 0.388, 0.483 | 0.475, 0.443 | |
| `prc_peak_lo_rad`, `prc_peak_hi_rad` | 0.153, 0.628 | 0.076, 0.513 | 0.302, 0.537 | 0.024, 0.714 | 0.023, 0.593 | 0.045, 0.750 | at ss at least 0.63 each |
| `prc_beta` at the chosen zero | 0.227 | 0.059 | 0.230 | 0.102 | -0.034 | 0.182 | 0.7 to 1.3 |
| `pulse_energy_pct` | 38.0 | 47.9 | 17.8 | 28.9 | 46.4 | 24.8 | at most 30 |
| `envelope_ring_pct` | -15.4 | -16.2 | -9.4 | +8.0 | -14.9 | -8.7 | within 10 |
| `prc_ampm_rad` | 0.026 | 0.086 | 0.016 | 0.085 | 0.168 | 0.073 | at most 0.1 |
| `sampler_err_ps` | not resolved (111000011) | not resolved (111001111) | +1.50 | +1.83 (coarse) | not resolved (110011111) | -0.23 | within 1.5 |

Every curve is a retard with a small phase-dependent part, as the review's scratch runs with
ideal windows found, and no corner reaches beta 0.7. The tt run at 192 MHz took its settled
amplitude over windows of 1/6.3 GHz, 4 ps shorter than its tank period, before the bench moved
to 1/6.1 GHz, so its `envelope_ring_pct` and `pulse_energy_pct` may read slightly high. A first
tt run at 200 MHz with a 10 um switch and a 2.5 um load gave a window of 49.1 to 50.4 ps (0.32 T),
beta 0.108, 34.5 % of the energy and a sampler error of +1.60 ps (build/work/prc_tt_b1). At ss in band 0 the zero that the bench
finds has a negative slope, so injection has no restoring point there. The causes and what was
tried are in doc/failures/inj-short-window-prc.md and doc/failures/inj-sampler-copy-ss.md.

## PRC results of the long pulse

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
the search takes two rounds of at most four runs. It prints `hold_pos_mhz`, `hold_neg_mhz` and
`hold_mhz`, the smaller of the two.

Each detuning starts at the lock point that the PRC predicts. The hold point is where the curve's
advance equals the phase that the detuning loses each reference period, 2 pi delta / f_ref, on a
falling stretch of the curve next to the restoring zero. Where the curve never reaches it, the run
starts at the peak and is expected to walk. The curve is read from one pulse on a settled tank,
while in lock each pulse finds the tank below its settled amplitude, so the predicted point only
places the start and the run itself gives the verdict. The first reference edge is placed so that its pulse
lands at that position on the free run's own crossings, which the PRC's free run gives, with the
same deck, start and time step. A run lasts 12 reference periods and prints, for every period, the
phase (the receiver's rising edge to the tank's next rising crossing), the tank cycles counted, and
the differential amplitude over one tank period 10 ps after the switch's window and 10 ps before it
(`measure amp`).

A detuning is held when every period holds exactly 32 tank cycles and the run has stopped moving,
at most 0.2 ps a period over its last four periods, with its last four phases within 3 ps. A weak
restoring slope cuts the phase error by only (1 - slope) a period, so a run that is still moving is
never judged on a looser spread. When its walk over the last four periods is slower than over the
four before, and slowing at that rate would bring it under 0.2 ps a period within 36 periods, the
run is made again from the same start for 36 periods. A run that slips a cycle, or whose walk does
not slow that fast, is not held and stops there, so a failing detuning costs one run of 12 periods.
Each run prints its verdict with the reason.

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
