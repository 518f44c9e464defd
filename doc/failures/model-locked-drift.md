# Loop model: the locked loop walks off 32 f_ref at 200 MHz

## Seen
The model was run on the parameter files that the blocks bench (ff) and the loop bench (tt)
wrote at 200 MHz from the extracted core, both with the phase response of band 1, the band that
`bacrys_model band` gives there. A small program around the model's rig printed V_Ctrl, the trim
code, the PFD offset, the free-running offset and the tank's place at each pulse against the PRC
zero once a reference cycle, and `bacrys_model locked` gave the figures below.

At ff the loop locked in 6.11 us with the free-running frequency 3.2 MHz below 32 f_ref. In
LOCKED, V_Ctrl fell from 0.867 to 0.829 V, the offset reached -25.0 MHz 9 us after gate open and
up to -34.0 MHz within the 50 us, and the feedback lay 17 to 66 ps after the reference at the
PFD. The trim code stayed within one eighth of 2.25. The pulse after each skipped one landed
about 27 ps from the zero, in the PRC's strong retard. The tank slipped there and the logic left
LOCKED 9.1 us after gate open with the model's PRC as it was, and 36 us after it with the PRC
mended and the tracker as it was (both below). With both mends LOCKED held over the 50 us. At tt
the offset swung between -33 and +45 MHz with cycle slips inside the lock window. At ff the walk
matched the one recorded on the files written before the bench took the model's band (-24.8 MHz
9 us after gate open), so the other band's PRC was not its cause.

| Parameter set | `t_smp` (ps) | `m_start_ps` | `locked_offset_mhz` | `locked_held` |
|---|---|---|---|---|
| nominal | 64.0 | 0.13 | +1.36 | 1 |
| ff, as written | 65.7 | -26.08 | -33.96 | 1 |
| tt, as written | 80.9 | -29.85 | +45.37 | 1 |
| ff, `t_smp` on the zero's crossing (39.45 ps) | 39.45 | -0.72 | +0.61 | 1 |
| tt, `t_smp` on the zero's crossing (51.19 ps) | 51.19 | -0.79 | +0.75 | 1 |
| ff, 3.7 ps before the zero's crossing | 35.75 | 3.76 | +3.87 | 1 |
| tt, 6.1 ps before the zero's crossing | 45.09 | 5.16 | +4.67 | 1 |

## Cause
The trim search and the tracker put the loop's null on the sampler's instant. In both files
`t_smp` is the sampler's clock edge after the pulse start, 26 ps (ff) and 30 ps (tt) after the
tank's crossing when the pulse sits on the PRC zero, while the model takes `t_smp` as the
instant where the reading flips. On transistors the reading flipped 3.7 ps (ff) and 6.1 ps (tt)
before the zero's crossing in the loop bench's runs on the extracted core at commit 2390845, about
30 ps before the clock. The failure note "inj_pulse: the sampler decides about 50 ps after its
clock" follows that lead, whose cause is not found.
With injection on, the pump holds the tank's crossing on its null, so injection must make up
the distance from the zero every reference cycle, and V_Ctrl walks with the pump and injection's
time constant of 5 to 10 us to the free-running offset that the PRC needs there.

The same mechanism comes back whenever the sampler's instant is off the zero, by 0.9 to 1.3 MHz a
picosecond in these runs. The logic does not correct it, since the sampler is its only view of
the tank in LOCKED. With those sampler errors the offset is 3.9 MHz at ff and 4.7 MHz at tt,
against the plan's 3 MHz.

The trim's step rate in LOCKED is not the cause, because the walk is over before the first
step can come. It added about 0.6 MHz, though, since the first window after LOCKED and each
window after a step counted readings from before the tank had settled on the new null.

## Fix
The model and the logic were mended where the runs showed them wrong.
- The model's PRC interpolated straight across the phase's wrap through pi, which both core
  tables have, and could take such a wrap for a restoring zero. It now takes the shorter way
  round and skips the wrap when it looks for the zero.
- The tracker now counts only the second half of the first window after LOCKED and of each
  window after a step. The largest offset over 50 us at the nominal set fell from 1.97 to
  1.36 MHz.
- `bacrys_model locked` and the logic bench's cases `locked_50us_*` check the offset and LOCKED
  over 50 us. With the sampler 1.5 ps after the zero's crossing the offset reaches -3.20 MHz, a
  listed miss.
- The parameter file carries the tank's period where the table was taken (`prc_period`), and
  the model scales the table by that. It had scaled it onto 1/(32 f_ref) from a span estimated
  from the points' mean spacing, and the eight positions of the core's table are not evenly
  spaced (one gap of 30 ps among gaps of 20 ps), so at ff the zero moved by 3.9 ps from where the
  bench found it.

With the effective instant written as `t_smp` and the table scaled by its period, the same files
read +3.79 MHz at ff and +4.78 MHz at tt, with the null 3.0 and 4.8 ps from the zero, which is
the sampler's own error (open item inj-sampler). The benches wrote that instant in the
clean-clone CI run here of commit 390371d, and the logic's trim search then failed to calibrate
at ss and 200 MHz (doc/failures/logic-search-settle-tail.md). The benches wrote the sampler's
clock edge again in the clean-clone CI run here of commit a9ea8de, where `locked_offset_mhz` read
38.8 and 44.9 MHz at tt, 6.8 and 42.6 MHz at ss and -19.6 and -319 MHz at ff (192 and 200 MHz), and
the logic left LOCKED at ff and 200 MHz. The search was then mended (an end trial and wider steps,
in the same note), and the benches write the flip instant again. On the ss and 200 MHz file of
that run the model then read +4.32 MHz, with LOCKED held. The blocks bench prints
`locked_offset_mhz` and `locked_held` at every CI point.

## In the CI runs after the mends
In the clean-clone CI run here of commit d1ab006 (flip instant, search mended), LOCKED held at
every point and `locked_offset_mhz` read 38.8 and 4.69 MHz at tt, 6.90 and 4.32 MHz at ss and
5.92 and 3.68 MHz at ff (192 and 200 MHz). At tt and 192 MHz the sampler's sweep found no single
flip, so the bench wrote its clock, 85 ps from the zero. That was a fault of the sweep, which ran
the reference at 1.25 GHz (doc/failures/inj-sampler-rate.md). With the sweep mended, the
clean-clone CI run here of commit 0fd8e4d read, with LOCKED held at every point:

| Point | Sampler error (ps) | `locked_offset_mhz` |
|---|---|---|
| tt, 192 MHz | -4.75 | +3.72 |
| tt, 200 MHz | +5.49 | -3.71 |
| ss, 192 MHz | -22.99 | +7.22 |
| ss, 200 MHz | -18.85 | +6.20 |
| ff, 192 MHz | -3.34 | +3.41 |
| ff, 200 MHz | +13.21 | -10.97 |

The offset has the opposite sign of the sampler's error at every point, about 0.7 to 0.8 MHz a
picosecond at tt and ff and 0.3 MHz a picosecond at ss, where the phase response is shallow. What
is left of the walk is the sampler's own error (open item inj-sampler), which the model reproduces
and which the logic cannot see; it stays as open item loop-locked-drift until the sampler is
within the plan's 1.5 ps.
