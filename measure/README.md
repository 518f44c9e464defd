# Waveform measurement

The `measure` program reads a waveform file written by ngspice `wrdata` and prints its figures as `name = number` lines in SI units (`%.9g`). You build it with `make -C measure`, which places it at `build/bin/measure`, and run its tests with `make -C measure test`.

## Usage

```
build/bin/measure COMMAND --level V [options] FILE
```

Every data line holds one time value pair for each vector given to `wrdata`, and `--vec K` picks the pair counting from 0. A deck can write its file like this:

```
wrdata out.txt v(ref) v(fb) v(outp) v(outn)
```

Leave `wr_singlescale` and `wr_vecnames` unset, because the program takes a header line or an unpaired column as garbled.

| Command | Options | Figures |
|---|---|---|
| `freq` | | `freq_hz`, `period_s`, `cycles` |
| `count` | `--ref R`, `--shift T`, `--each` | `count_min`, `count_max`, `ref_cycles`, and `count_K` for each period with `--each` |
| `phase` | `--ref R`, `--last N`, `--each` | `phase_mean_s`, `phase_min_s`, `phase_max_s`, `phase_spread_s`, `ref_cycles`, and `edge_K_s` and `delay_K_s` for each reference edge with `--each` |
| `amp` | `--ref R`, `--ref-level V`, `--after T`, `--span T`, `--each` | `amp_min_v`, `amp_max_v`, `ref_cycles`, and `edge_K_s` and `amp_K_v` for each window with `--each` |
| `tie` | `--ref R`, `--ratio N` | `dj_pp_s`, `tie_pp_s`, `edges`, `ref_cycles` |
| `hilo` | `--runt-pct P`, `--second K`, `--gated` | `hilo_min_pct`, `high_min_pct`, `low_min_pct`, `runts`, `pulses` |
| `iq` | `--ref R` | `iq_err_mean_s`, `iq_err_min_s`, `iq_err_max_s`, `iq_err_worst_s`, `period_s`, `pairs` |
| `shift` | `--base FILE`, or `--anchor T,T` with `--period T` | `shift_mean_s`, `shift_min_s`, `shift_max_s`, `shift_spread_s`, `edges` |
| `slip` | `--ref R`, `--ratio N` | `count`, `expected`, `slip`, `ref_cycles`, `window_from_s`, `window_to_s`, `margin_s` |
| `divide` | `--ref R`, `--ratio N`, `--either` | `periods`, `wrong`, `count_min`, `count_max`, `head`, `tail`, `longest`, `divided_edges`, `first_wrong_s` |
| `isf` | `--base FILE`, `--kicks`, `--charges`, `--read T`, `--fit N`, `--order N` | `kick_K_theta_rad`, `kick_K_dphi_rad`, `kick_K_isf`, `shift_before_s`, `settle_max_rad`, `period_s`, `isf_c0`, `isf_aN`, `isf_bN`, `isf_rms`, `isf_fit_rms` |

| Option | Meaning | Default |
|---|---|---|
| `--level V` | crossing level of the measured vector (V) | required |
| `--vec K` | measured vector | 0 |
| `--minus M` | subtract vector M from the measured vector (differential) | none |
| `--from T`, `--to T` | keep only edges inside this time window (s) | whole file |
| `--ref R` | reference vector, always single-ended | required by every command that takes it |
| `--ref-level V` | crossing level of the reference (V) | `--level` |
| `--last N` | use only the last N reference cycles | all |
| `--after T`, `--span T` | `amp` reads a window from T after each rising reference edge (negative for before it), `--span` long (s) | required by `amp` |
| `--ratio N` | measured edges in one reference period for `tie` and `divide`, reference cycles in one measured period for `slip` | required by `tie`, `slip` and `divide` |
| `--either` | `divide` also counts the measured vector's falling crossings, and calls a stretch wrong only when both counts are | rising crossings only |
| `--runt-pct P` | pulses shorter than P percent of the period count as runts | 45 |
| `--second K` | a second clock that `hilo` measures alike, read at the same level | none |
| `--gated` | judge every pulse of `hilo` against the median period | local period |
| `--base FILE` | run that `shift` and `isf` compare with, read with the same `--vec`, `--minus` and `--level` | required by `isf`; `shift` takes it or `--anchor` |
| `--anchor T,T` | `shift` compares with a lattice through the same trace's rising edges in this window, the earlier time first, each edge one `--period` after the one before (within 10 %, else an error) | none |
| `--period T` | the anchored lattice's period (s), given with `--anchor` | none |
| `--kicks T,T,..` | centres of the charge kicks (s), increasing | required by `isf` |
| `--charges Q,Q,..` | charge of each kick (C) | required by `isf` |
| `--read T` | length of the window read before each kick (s) | required by `isf` |
| `--fit N` | the first N kicks are fitted | every kick |
| `--order N` | highest harmonic of the fit | 3 |

An option that a command does not use is refused. For example, the x32 count of the CML output against the reference is

```
build/bin/measure count --vec 2 --minus 3 --level 0 --ref 0 --ref-level 0.6 out.txt
```

## Edges

Edges are the crossings of the level, placed by linear interpolation between the two samples around them. A hysteresis band of 3% of the swing is held on each side of the level, where the swing is the range of the trace inside the window. A rising edge is counted when the signal passes from below the band to above it, and it is placed at the last rising crossing of the level on the way. Falling edges are found the same way. Simulator ripple smaller than the band therefore adds no edge, and a trace that starts high gives its first rising edge only after it has fallen once.

## Figures

`freq` divides the time from the first to the last rising edge by the number of cycles between them. `count` counts the rising edges of the measured vector in each reference period, from one rising reference edge (included) to the next (excluded). With `--shift T` each boundary is a reference edge plus T, which may be negative. A locked bench places the boundaries half a tank period before the tank's crossings, so that a crossing close to a stepped reference edge is not counted in the wrong period. A shift that puts the last boundary past the end of the data is refused, because that period would be counted short. `phase` gives, for each rising reference edge, the time to the next rising edge of the measured vector, so it always lies between zero and one period. A feedback edge 37 ps ahead of the reference therefore reads as the reference period less 37 ps.

`amp` gives half the peak-to-peak of the measured vector in a window after each rising reference edge, such as a tank's differential amplitude over one tank period after an injection pulse. The window runs from the edge plus `--after` for `--span`, the trace is interpolated at both ends, and a window that runs past either end of the data is left out. `amp` reads no crossing of the measured vector, so it refuses `--level` and needs `--ref-level`. It fails when no window lies inside the data.

`tie` gives the time-interval error of the rising edges against a grid tied to the reference. Each reference period, from rising edge r_k to r_(k+1), is split into N = `--ratio` equal slots with grid points g_j = r_k + j (r_(k+1) - r_k) / N for j = 0 to N - 1. The first N rising edges at or after r_k are compared with these points in turn, and the mean error of the period is removed, because a steady offset to the reference is not jitter. The errors are then averaged position by position over the periods. `dj_pp_s` is the peak-to-peak of that average and `tie_pp_s` is the peak-to-peak of all errors. `ref_cycles` is the number of periods counted and `edges` is N times that.

A clock that runs off frequency reads the ramp of its error across the period. For example, a clock 1 % fast against a 200 MHz reference at `--ratio 32` reads 31/32 x 5 ns x (1 - 1/1.01), which is 48 ps. A slow clock's last edges can lie past r_(k+1), and they still belong to period k. A period is counted when at least one measured edge lies inside it and N edges follow its first reference edge, and the command needs two counted periods. Note that ngspice devices are silent in a transient, so these figures are deterministic jitter and never random jitter.

`shift` compares two runs that are alike up to some event, such as an oscillator with and without one injection pulse. Each rising edge of the measured file inside the window is paired with the nearest rising edge of the base file, taken over the base file's whole length, and the shift is the edge's time less its partner's. A later edge therefore gives a positive shift, and a shift always lies within half a period. An edge more than half a period beyond either end of the base file's edges is an error.

`slip` checks that a divider counts. The reference is the clock being divided (for a tank, its differential voltage written as a vector of its own, at level 0), and the measured vector is the divided clock. The window runs over whole reference cycles, as many as fit in a multiple of `--ratio`, and starts and ends at the same phase of the reference cycle. That phase lies half a cycle away from the mean position of the measured edges within their reference cycles, so a working divider's edges stay clear of both ends. The rising edges inside the window are counted, `expected` is the window's reference cycles divided by `--ratio`, and `slip` is the count less `expected`, so a gained edge gives +1 and a lost one -1. `margin_s` is the distance from the nearest measured edge to a window end, and a value well under half a reference cycle means that an edge has moved towards an end, which makes the count depend on where the window falls. The command needs `--ratio` + 2 rising reference edges.

Note that a divide-by-2 that moves by a single reference cycle moves its edges to the other phase of its own period, and such a slip reads as -1 or 0 by its direction.

`divide` checks a divider against the clock that drives it, period by period. The reference is the divided clock, and the measured vector is the driving clock, such as the tank read differentially at level 0. The window runs from `--from` to `--to`, each limited to the data's first and last time, which also serve where they are not given. The rising reference edges split it into a head before the first edge, whole periods between consecutive edges and a tail after the last edge. Each stretch counts the rising edges of the measured vector from its start (included) to its end (excluded), and the tail also counts an edge at the window's end. A whole period is wrong when its count differs from `--ratio`. The head and the tail are wrong when they hold more than `--ratio`, because part of a period cannot hold more. A divider that starts late or stops early is therefore caught as well. Without a reference edge in the window, the whole window is one head. A divided edge that lands on a rising crossing can put that crossing in either stretch by a picosecond, so with `--either` each stretch is also counted on the falling crossings, half a driving period away, and is wrong only when both counts are. A stall, a gained edge or a wrong ratio is wrong either way.

`wrong` is the number of wrong stretches, and `first_wrong_s` is the start of the first one. `longest` is the largest count of any stretch, which gives the length of a stall. `count_min` and `count_max` cover the whole periods only. `count_min`, `count_max` and `first_wrong_s` are not printed when there is no whole period or no wrong stretch. The command fails when the measured vector has no rising edge in the window, because then the divider cannot be judged. For example, a divide-by-2 on vector 2 against the tank is checked with

```
build/bin/measure divide --vec 0 --minus 1 --level 0 --ref 2 --ref-level 0.6 --ratio 2 out.txt
```

`isf` reads a run with small charge kicks against the same run without them. Before each kick, and after the last one by the kicks' mean spacing, it takes the mean shift of the rising edges in a window of `--read` that ends half a period short of the kick, since a kick's pulse begins before its centre. The phase change of kick K is `kick_K_dphi_rad`, the change of that shift scaled by -2 pi / period, so an advance is positive, and `kick_K_isf` divides it by the kick's charge (rad/C). `kick_K_theta_rad` is the kick's centre after the base run's last rising edge, as a phase. `settle_max_rad` is the largest change between the two halves of a window. The first `--fit` kicks are fitted with a Fourier series up to `--order` (`isf_c0`, then `isf_aN` for cos N theta and `isf_bN` for sin N theta), and `isf_rms` is its rms over the cycle.

`hilo` takes each high and low pulse as a share of its local period, which runs from the pulse's first edge to the next edge of the same direction. Runts are judged against the median period instead, because a runt also shortens the local periods around it. A gated clock needs `--gated`, which takes every pulse against the median period, because the last pulse before a shut gate has a local period as long as the gap. With `--second`, the figures are the worse of the two clocks, and `runts` and `pulses` are their sums.

`iq` measures the quadrature error of two half-rate clocks, with the I clock as `--ref` and the Q clock as `--vec`. Each rising I edge is paired with the next rising Q edge, and a pair more than one I period apart (a shut gate) is left out. The error is the delay less a quarter of the I clock's median period, so a late Q clock gives a positive error. `iq_err_worst_s` is the largest error in magnitude.

## Spectra

Two commands read no waveform. `jitter --carrier F [--from F] [--to F] FILE` reads lines of offset (Hz) and single-sideband phase noise L (dBc/Hz), and integrates 2 L over the range (10 kHz to 100 MHz unless given) as a power law between points, which is exact for flat and 1/f^n spectra. It prints `rj_rad` and `rj_ps`, the rms jitter at the carrier.

`pnoise --carrier F --fref F --slope S [--from F] [--to F] [--csv OUT] FILE` forms the phase noise of each source from a table of lines of two kinds:

| Line | Meaning |
|---|---|
| `white SOURCE POINT DENSITY` | the source's ISF-weighted noise at the carrier at one bias point (rad^2 s^-2 Hz^-1) |
| `flicker SOURCE DEVICE POINT FREQUENCY DENSITY SIGN` | one device's ISF-weighted flicker noise at one offset and bias point, and the sign of its weighted transfer there |

The free-running phase spectrum of a source is the mean of its white densities over the points, plus, for each of its devices, the square of the mean of the signed flicker amplitude, all over (2 pi f)^2. The locked spectrum multiplies it by |1 - z^-1|^2 / |1 - (1 - S) z^-1|^2 at z = exp(j 2 pi f / f_ref), since injection cuts a phase error by the slope S each reference cycle. The command prints `rj_ps` from the locked total, `share_SOURCE_pct` for each source, `lock_corner_mhz` where the locked gain is one half, and `pn_1mhz_free_dbc` and `pn_1mhz_locked_dbc`. With `--csv` it writes each source's phase noise in dBc/Hz, free and locked, with their totals. A slope outside 0 to 2 is refused.

## Errors

The program prints a message on stderr, prints no figure and exits with status 1 when any of these holds:

- the file is missing or unreadable, or holds fewer than two data lines
- a line holds anything other than numbers (blank lines are skipped), an odd number of columns, a different number of columns from the first line, or a time that goes backwards
- a vector index is out of range
- the measured vector or the reference has too few edges for the command, or `--last` asks for more cycles than there are
- for `amp`, no window lies inside the data
- an option is unknown, repeated, malformed or missing
- for `isf`, the kick times and charges differ in number, a charge is zero, two kicks are closer than `--read`, or a window holds no edge
- for `jitter` and `pnoise`, a line does not have its kind's fields, a density is negative, a source or device lacks a bias point or an offset, or the range lies outside the spectrum

## Tests

`make -C measure test` runs the known-answer cases in `measure/test_measure.cpp`. Each case generates its signal in `build/measure/scratch`, runs the program on it and compares the figures with the known answer. The inputs that must fail are in `tests/cases/measure`. A case that fails today is listed with its reason in `tests/measure_known_misses.txt`, and it is then reported as a known miss that does not fail the run. The program ends with the line `N passed, N failed` and exits non-zero on any unlisted failure.
