# Noise bench

The `noise` bench gives the random jitter of the locked oscillator at the slow corner, integrated
from 10 kHz to 100 MHz, for the specification's random-jitter rows. ngspice has no periodic noise
analysis and its devices are silent in a transient, so the figure is an estimate. It is built from
the oscillator's impulse sensitivity function (ISF), measured with small charge kicks in one
transient, and from each device's noise, taken with `.noise` at points of the oscillation cycle.
Injection then suppresses the free-running phase noise at low offsets, by the phase response that
the bench measures at the same point. You run it with
`signoff sim signoff/bacrys.toml noise --corner ss`, or by hand with
`RUN=<folder> CORNER=ss /usr/bin/python3 benches/noise.py`.

## Lock point

The bench holds the injection bench's circuit (`benches/inj_top.sp`): the extracted core with its
windings, tail reference and bias, the receiver and pulse generator, and the divider with its
converters and the output buffer into the PHY load. It runs in band 1, as the divider bench does,
and tunes V_Ctrl by secant over three 7 ns free runs with injection off until the free-running
frequency is 32 f_ref.

## Sensitivity

One free run carries 24 kicks of 2 fC into `pp`, 2 ns apart. Each kick lands 1/24 of a cycle later
in the oscillation than the one before, so together they step once through the cycle. A 25th kick
of 4 fC repeats the first one's phase and checks that the kicks are small enough to stay linear.
A kick is a trapezoidal current pulse 12 ps long. The run without kicks has the same source at zero
charge, so both runs take the same time points.

`measure isf` compares the rising crossings of `pp - pn` in the two runs. It reads the mean shift
over 0.8 ns before each kick, stopping half a period short of it, and takes each kick's phase change
from the difference of two such reads. The ISF at the kick's phase is that change over the kick's
charge (rad/C, advance positive), and a Fourier series up to the fifth harmonic is fitted to the 24
single kicks. The bench stops when the 4 fC kick's sensitivity differs by more than 10 % from the
fit at its own phase. The sensitivity of `pn` is that of `pp` half a cycle later. The secondary's nodes take
the primary's sensitivity scaled by the secondary's differential swing against the primary's and
shifted by its lag, which is what a single-mode tank gives, since a charge changes the phase in
proportion to its own node's slope.

## Sources

At 12 points over one cycle of the run without kicks, before the first kick, the tank's voltages
are imposed as DC (`benches/noise_top.sp`). Voltage sources hold `pp`, `pn`, `sp` and `sn`, and
each carries its port's short-circuit noise current. The core's gates and tail are held through
100 H feeds, which are open at every offset from 10 kHz, so these nodes keep their own impedance
in the noise analysis. The output sums the four port currents, each weighted by its port's
sensitivity at that point, so every device's output density is its noise already weighted by the
ISF, with the correlation between ports kept. The deck has no KLU, because KLU breaks `.noise`.

The bench refuses a netlist with a high-voltage device and any device whose density is negative or
not finite, since the kit gives fully-on high-voltage switches negative thermal noise. The bench's
cells hold low-voltage devices only.

Each source's free-running phase spectrum has two parts over (2 pi f)^2:

- the mean of its weighted density over the 12 points, at the sweep's point nearest the carrier
  (6.31 GHz), for the white noise
- for each device, the square of the mean of its signed flicker amplitude over the points, which is
  the flicker that the ISF's DC part turns into phase noise

The sign of a device's weighted transfer at each point comes from an AC test current at 1 MHz
along its path: each device of the pair on its own channel, the tail device's channel for the tail
and the core's mirror, and the tail reference's output for the tail reference and the bias. Other
devices take their flicker with one sign over the cycle, which bounds it from above.

| Source | Instances | Counted |
|---|---|---|
| core | `xcore`: pair, tail and mirror, gate feeds, V_C driver, varactors, wiring resistors | yes |
| tail_ref | `xtref` | yes |
| bias | `xbias`, pump diode load `xicp` | yes |
| windings | `xwind`: both windings' series loss and substrate resistors | yes |
| pulse | `xinj` with the switch held off, its bias resistors and sampler | yes |
| loads | divider, converters, output buffer and their loads | yes |
| control | V_Ctrl, band and enable feed resistors | as a current into the tank only |
| reference | `xrs`, `xrx` and the PFD input load, static between edges | as a current into the tank only |

The reference's own noise lies outside the IP and is not counted. The receiver's and the pulse
generator's timing jitter, which moves the injection instant, is not counted, and neither is the
pulse switch's noise while it conducts (about 45 ps in each reference period). V_Ctrl's noise acts
on the varactors' capacitance rather than as a current into the tank, so the bias points miss it,
and the loop filter's and pump's noise is not counted for that reason. The estimate does not count
the tail's and the bias's noise that the core's amplitude-to-frequency conversion turns into phase
noise. White noise at low offsets enters only through the white level at the carrier.

## Locking

The phase response comes from the functions of `benches/prc.py`: a free run and eight pulse
positions at the lock point, two to a run (doc/inj_sizing.md), made by this bench, and the slope S at the restoring zero. Each reference
cycle cuts a phase error by S, so the locked spectrum is the free-running one times
|1 - z^-1|^2 / |1 - (1 - S) z^-1|^2 at z = exp(j 2 pi f / f_ref). This is a high-pass whose corner
(`lock_corner_mhz`, the offset of half power) is about S f_ref / (2 pi). The locked spectrum is
integrated from 10 kHz to 100 MHz to `rj_ps`.

## Results

The figures below are an estimate from the kicks' sensitivity and `.noise` at bias points. They
come from the extracted core (the drawn core with the other blocks' schematics), in the run
`signoff sim signoff/bacrys.toml noise --corner ss` on commit c9d0901 (ss, 1.14 V, 105 C,
f_ref 200 MHz, qw 10).

| Figure | Value | Meaning |
|---|---|---|
| `rj_ps` | 0.222 ps | random jitter, 10 kHz to 100 MHz, locked (the specification's limit is 1.5 ps, its stretch row 1.0 ps) |
| `pn_1mhz_free_dbc` | -102.8 dBc/Hz | phase noise at 1 MHz, free-running |
| `pn_1mhz_locked_dbc` | -111.7 dBc/Hz | phase noise at 1 MHz, locked |
| `lock_corner_mhz` | 2.51 MHz | injection's corner |
| `prc_beta` | 0.082 | slope of the phase response at its restoring zero |
| `isf_rms_rad_per_pc` | 3.09 rad/pC | rms of the fitted ISF of `pp` |
| `kick_linearity` | 1.011 | the 4 fC kick against the 2 fC kicks' fit at its phase |
| `kick_settle_mrad` | 0.13 mrad | largest phase change within a read, against kicks of 0.1 to 10 mrad |
| `cpu_min` | 12.5 min | ngspice CPU over 26 runs, at most three at once |

The same command on commit 9d8635e, which only adds the kicks' linearity stop, gave the same
figures in 13.7 min of CPU, so the CPU time moves by about 10 % with the machine's load.

The lock point was V_Ctrl = 0.648 V, 6.4004 GHz free-running with 0.775 V differential peak, and
the secondary swung 0.609 of the primary's swing, 0.017 rad after it.

| Source | `share_<source>_pct` |
|---|---|
| core | 41.5 |
| bias | 36.2 |
| tail_ref | 13.6 |
| windings | 6.8 |
| loads | 1.35 |
| pulse | 0.39 |
| control | 0.04 |
| reference | under 0.001 |

Below the corner the locked spectrum is led by the flicker of the bias, the tail reference and the
core's tail and mirror, which the ISF's DC part turns into phase noise, and above it the core's
and the windings' white noise lead. Of the locked variance, 33 % lies from 10 to 100 kHz, 36 % from
100 kHz to 1 MHz, 27 % from 1 to 10 MHz and 4 % above. Note that the corner is low because the
phase response's slope at ss is far below the 0.7 to 1.3 that the plan asks for, so injection
leaves most of the flicker in.

The CPU time was spent in these runs:

| Runs | Count | CPU (min) |
|---|---|---|
| tuning | 3 | 1.04 |
| phase response: free run and one-pulse runs (before the positions went two to a run) | 1 and 8 | 0.69 and 4.43 |
| run without kicks, run with kicks | 1 and 1 | 2.26 and 2.27 |
| `.noise` points with their AC sign runs | 12 | 1.82 |

`build/work/<run>/phase_noise.csv` (or the run folder of `signoff sim`) holds the phase noise of
each source against offset, free-running and locked, in dBc/Hz. `doc/plots/phase_noise.py` runs
the bench in `build/work/phase_noise_plot` and draws it into `doc/phase_noise.png`, or draws a
CSV that you give it. The plot in this folder was drawn from the CSV of the run above.

![Phase noise by source](phase_noise.png)
