# inj_pulse: each pulse retards the oscillator at tt

## Seen
The `inj` bench sets the reference to (f_free + delta)/32, so a positive delta leaves the
free-running oscillator behind the reference. At tt with qw = 12 no run near zero detuning
locked. The oscillator's crossing moved later every reference period by far more than the
detuning alone explains (4.3 ps a period at 5 MHz). Each run used an earlier version of
inj_pulse (0.45 to 0.55 T gate pulse, peak 1.21 to 1.23 V) and the oscillator cells as they
stood at the time (schematic).

| Coupling capacitor | delta | Result over 14 reference periods |
|---|---|---|
| 0.38 pF | +5 MHz | crossing 30 to 38 ps later every period |
| 0.38 pF | +40 MHz | 31 or 32 cycles a period, not locked |
| 0.79 pF | 0 MHz | crossing 23 to 32 ps later every period |
| 0.79 pF | +30 MHz | one cycle slipped every three periods |
| 1.5 pF | +5 MHz | crossing 20 to 61 ps later every period, amplitude down to 0.1 to 0.3 V after each pulse |
| 1.5 pF | +30 MHz | one cycle slipped every two periods |

A one-pulse scan over the oscillator phase gave a step of -0.76 to -0.95 rad a pulse with
0.38 pF and -0.92 to -1.77 rad with 1.5 pF. The step never changed sign.

## Cause
While the switch is on, the two coupling capacitors in series sit across a tank whose
effective differential capacitance at the primary is of the same order (about 0.8 pF,
estimated from the step). The tank runs slow for the whole pulse, which is nearly half a
period, so each pulse retards the phase by about 1 rad, the same as the oscillator running
about 35 MHz slow. The phase-dependent part of the step, which is what locks, is smaller.
With 1.5 pF the switch comes close to a true short, but it then also empties the tank.

## Fix
None yet. At ss, with the present cell (81 ps pulse peaking at 0.99 V), the oscillator
does lock at zero detuning, so the offset depends on the corner and the gate drive. The
lock range is not centred on the injection-off frequency, and the hold row, which is
measured from that frequency, cannot be met by sizing the switch alone. Options are a
shorter pulse (the offset grows with the width), a hold range measured about the
injection's own centre (the tracking loop removes the static part in the product), or a
different injection point.

## Runs
`benches/inj.py` lock runs at tt, qw = 12, in build/work/inj_tt, inj_tt2, inj_tt3,
inj_tt4 and inj_tt5 (0.38, 1.5, 1.5, 0.79 and 0.79 pF), and the one-pulse scans in
build/work/inj_prc1 and inj_prc2.
