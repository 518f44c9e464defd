# Reference receiver and injection pulse generator

The reference receiver squares up the PHY's reference, and the pulse generator turns each
of its rising edges into a gate pulse on a switch that is coupled to the oscillator tank.
Every figure here comes from the schematic (no layout exists yet) and names its run.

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

Each rising edge of `ref` fires one gate pulse on the injection switch. A NAND3 combines
`ref`, a delayed and inverted `ref`, and `inj_en` retimed on the falling edge of `ref`, so
enabling or disabling never cuts a pulse short. Both NAND inputs pass two plain inverters
of the same size, so the pulse width is set by the one delay stage. A three-stage driver
follows.

The delay stage is an inverter whose pull-down is starved from a beta-multiplier inside
the cell. Plain inverter delays change by a factor of 1.9 between ss and ff, and the
pulse must stay within a factor of 1.31. The beta-multiplier current goes as
1/(mu R^2), which rises at 105 C and cancels the slower gates around the stage. The
starving is heavier than the usual advice for jitter because nothing else tracks.

The switch reaches the tank through two cap_cmim. Its source and drain sit at 0.3 V on
rppd feeds, which gives about 0.85 V of gate drive at the tank's zero crossing and keeps
the off switch below threshold on the negative swing. The on-resistance table
(`make tables`, build/tables/switch_ron.txt) shows why the coupling is needed: the same
switch has 33 Ohm at a 0 V source and 2.5 GOhm at 1.14 V (tt), where a switch tied
straight across the tank would sit.

| Device | Size | Note |
|---|---|---|
| bias core | NMOS diode 0.5u/0.5u, K = 4, rppd 8u/0.5u, PMOS mirror 4u/1u | start-up leg off once `nb` rises |
| delay stage | starved NMOS 5u/0.5u, switch NMOS 2u, PMOS 1u | sets the pulse width |
| matching inverters | 1u/2u then 2u/4u (N/P) on both NAND inputs | |
| pulse NAND3 | NMOS 4u, PMOS 2u | third input is the retimed `inj_en` |
| driver | 2u/4u, 5u/10u, 12u/24u (N/P) | |
| switch | NMOS 20u/0.13u, 10 fingers | 33, 44 and 28 Ohm at a 0 V source (tt, ss, ff) |
| coupling | two cap_cmim 23u x 23u (0.79 pF at tt) | |
| switch bias | 0.3 V from an rppd divider, 21 kOhm feeds | |

## Timing sampler

With `smp_en` high the pulse generator also clocks a StrongARM latch on the two switch
nodes (`sa`, `sb`), which carry the tank's differential signal at a 0.3 V common mode.
The latch has a PMOS input pair for that common mode. Its clock comes from a second
starved stage with twice the current, so it falls half a pulse width after the switch
gate rises and follows the pulse centre across corners. A NOR latch holds the decision
and a flop retimes it on the I clock (`ip`). `late` is high when `pp` is below `pn` at the
sampling instant, which for a rising crossing of `pp - pn` means the crossing comes after
the pulse centre. Set `inj_en` low while you sample, or the switch will short the tank at
the sampling instant.

| Corner | Pulse centre after `ref` | Sampler clock after `ref` | Offset |
|---|---|---|---|
| tt | 274.6 ps | 279.7 ps | +5 ps |
| ss | 374.5 ps | 386.9 ps | +12 ps |
| ff | 208.1 ps | 211.8 ps | +4 ps |

These come from a scratch transient of ref_rx and inj_pulse with `pp` and `pn` held at
VDD (schematic). The latch's own aperture is not included, and the sampler has not yet
been run against a live tank.

## Pulse width

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| gate pulse at half swing | 98 ps | 90 ps | 90 ps | scratch transient of ref_rx and inj_pulse, `pp` and `pn` at VDD |
| gate pulse peak | 1.26 V | 1.01 V | 1.34 V | same |
| gate pulse at half swing, on the live tank | not run | 81 ps | not run | `inj` bench, qw = 12 |
| supply, ref_rx and inj_pulse together | 274 uW | 221 uW | 330 uW | scratch transient, injection on |

The window is 62 to 81 ps (0.4 to 0.5 of the oscillator period). On the live tank at ss
the pulse just meets it, and with the tank nodes held at VDD it misses by 9 to 17 ps.
Below about 90 ps the pulse no longer reaches full swing at ss, because the gates after
the delay stage are too slow there, and at ss it peaks at 1.0 V of 1.14 V already.

## Injection and the hold range

The `inj` bench (`benches/inj.py`, row inj_hold at ss with qw = 12) measures the
free-running frequency with injection off, then drives the reference at
(f_free + delta)/32, so a positive delta leaves the oscillator behind the reference. A
run is locked when each of the last four of its 20 reference periods holds exactly 32
cycles and the phase spread over them is below 3 ps. The bench locks at zero and at
+-5 MHz (three runs at once), takes beta from the change of the locked phase between two
locked detunings, and bisects each sign to 1 MHz, the two signs on two threads. It prints hold_mhz, hold_pos_mhz, hold_neg_mhz, beta and
pulse_ps.

| Figure | ss, qw = 12 | Limit |
|---|---|---|
| hold_mhz | 4.375 MHz | at least 20 MHz (unmet) |
| hold_pos_mhz | 7 MHz (8 MHz not held) | |
| hold_neg_mhz | 4.375 MHz (5 MHz not held) | |
| beta | 0.30 (locked phase at 0 and +5 MHz) | at least 0.7 (unmet) |
| pulse_ps | 80.7 ps, peak 0.99 V | 62 to 81 ps |
| free-running frequency | 6.1229 GHz, band 0, vctl 0.57 V | |

These come from one run of `benches/inj.py` at ss with qw = 12 (build/work/inj_ss3,
schematic, about 38 minutes on two ngspice runs at a time). The bench was not run at tt
or ff with the present cell.

The lock range is not centred on the injection-off frequency. Each pulse of nearly half a
period puts the series coupling capacitors across the tank, which shifts the phase by a
fixed amount on top of the locking correction (see doc/failures/inj-static-retard.md).
At tt, with earlier versions of the cell, the shift was a retard of about 1 rad a pulse
and no run near zero detuning locked. The hold row is therefore unmet, and sizing the switch alone will not meet
it.

## Load on the tank

With the switch off the cell loads each tank node with 26.7 fF at tt (27.7 fF at ss,
25.8 fF at ff), from an AC run of the cell alone at 6.3 GHz with `pp` and `pn` in
antiphase (scratch deck, schematic). That is most of the 40 fF a side that the oscillator
was designed with for all its loads.

The cell draws 99 uA of static current at tt (91 uA at ss, 182 uA at ff), almost all of it
in the bias core and the 0.3 V divider.
