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
| `count` | `--ref R` | `count_min`, `count_max`, `ref_cycles` |
| `phase` | `--ref R`, `--last N` | `phase_mean_s`, `phase_min_s`, `phase_max_s`, `phase_spread_s`, `ref_cycles` |
| `tie` | `--ratio N`, `--ref R` | `dj_pp_s`, `tie_pp_s`, `edges` |
| `hilo` | `--runt-pct P`, `--second K`, `--gated` | `hilo_min_pct`, `high_min_pct`, `low_min_pct`, `runts`, `pulses` |
| `iq` | `--ref R` | `iq_err_mean_s`, `iq_err_min_s`, `iq_err_max_s`, `iq_err_worst_s`, `period_s`, `pairs` |
| `shift` | `--base FILE` | `shift_mean_s`, `shift_min_s`, `shift_max_s`, `shift_spread_s`, `edges` |
| `slip` | `--ref R`, `--ratio N` | `count`, `expected`, `slip`, `ref_cycles`, `window_from_s`, `window_to_s`, `margin_s` |

| Option | Meaning | Default |
|---|---|---|
| `--level V` | crossing level of the measured vector (V) | required |
| `--vec K` | measured vector | 0 |
| `--minus M` | subtract vector M from the measured vector (differential) | none |
| `--from T`, `--to T` | keep only edges inside this time window (s) | whole file |
| `--ref R` | reference vector, always single-ended | none |
| `--ref-level V` | crossing level of the reference (V) | `--level` |
| `--last N` | use only the last N reference cycles | all |
| `--ratio N` | measured edges in one reference period for `tie`, reference cycles in one measured period for `slip` | required by `tie` and `slip` |
| `--runt-pct P` | pulses shorter than P percent of the period count as runts | 45 |
| `--second K` | a second clock that `hilo` measures alike, read at the same level | none |
| `--gated` | judge every pulse of `hilo` against the median period | local period |
| `--base FILE` | run that `shift` compares with, read with the same `--vec`, `--minus` and `--level` | required by `shift` |

An option that a command does not use is refused. For example, the x32 count of the CML output against the reference is

```
build/bin/measure count --vec 2 --minus 3 --level 0 --ref 0 --ref-level 0.6 out.txt
```

## Edges

Edges are the crossings of the level, placed by linear interpolation between the two samples around them. A hysteresis band of 3% of the swing is held on each side of the level, where the swing is the range of the trace inside the window. A rising edge is counted when the signal passes from below the band to above it, and it is placed at the last rising crossing of the level on the way. Falling edges are found the same way. Simulator ripple smaller than the band therefore adds no edge, and a trace that starts high gives its first rising edge only after it has fallen once.

## Figures

`freq` divides the time from the first to the last rising edge by the number of cycles between them. `count` counts the rising edges of the measured vector in each reference period, from one rising reference edge (included) to the next (excluded). `phase` gives, for each rising reference edge, the time to the next rising edge of the measured vector, so it always lies between zero and one period. A feedback edge that leads the reference by 37 ps therefore reads as the reference period less 37 ps.

`tie` drops the edges before the first reference edge when `--ref` is given, keeps whole reference periods of `--ratio` edges, and fits a straight line to edge time against edge number. The residuals are averaged position by position over the periods. `dj_pp_s` is the peak-to-peak of that average and `tie_pp_s` is the peak-to-peak of all residuals. `edges` is the number of edges used. Note that ngspice devices are silent in a transient, so these figures are deterministic jitter and never random jitter.

`shift` compares two runs that are alike up to some event, such as an oscillator with and without one injection pulse. Each rising edge of the measured file inside the window is paired with the nearest rising edge of the base file, taken over the base file's whole length, and the shift is the edge's time less its partner's. A later edge therefore gives a positive shift, and a shift always lies within half a period. An edge more than half a period beyond either end of the base file's edges is an error.

`slip` checks that a divider counts. The reference is the clock being divided (for a tank, its differential voltage written as a vector of its own, at level 0), and the measured vector is the divided clock. The window runs over whole reference cycles, as many as fit in a multiple of `--ratio`, and starts and ends at the same phase of the reference cycle. That phase lies half a cycle away from the mean position of the measured edges within their reference cycles, so a working divider's edges stay clear of both ends. The rising edges inside the window are counted, `expected` is the window's reference cycles divided by `--ratio`, and `slip` is the count less `expected`, so a gained edge gives +1 and a lost one -1. `margin_s` is the distance from the nearest measured edge to a window end, and a value well under half a reference cycle means that an edge has moved towards an end, which makes the count depend on where the window falls. The command needs `--ratio` + 2 rising reference edges.

Note that a divide-by-2 that moves by a single reference cycle moves its edges to the other phase of its own period, and such a slip reads as -1 or 0 by its direction.

`hilo` takes each high and low pulse as a share of its local period, which runs from the pulse's first edge to the next edge of the same direction. Runts are judged against the median period instead, because a runt also shortens the local periods around it. A gated clock needs `--gated`, which takes every pulse against the median period, because the last pulse before a shut gate has a local period as long as the gap. With `--second`, the figures are the worse of the two clocks, and `runts` and `pulses` are their sums.

`iq` measures the quadrature error of two half-rate clocks, with the I clock as `--ref` and the Q clock as `--vec`. Each rising I edge is paired with the next rising Q edge, and a pair more than one I period apart (a shut gate) is left out. The error is the delay less a quarter of the I clock's median period, so a late Q clock gives a positive error. `iq_err_worst_s` is the largest error in magnitude.

## Errors

The program prints a message on stderr, prints no figure and exits with status 1 when any of these holds:

- the file is missing or unreadable, or holds fewer than two data lines
- a line holds anything other than numbers (blank lines are skipped), an odd number of columns, a different number of columns from the first line, or a time that goes backwards
- a vector index is out of range
- the measured vector or the reference has too few edges for the command, or `--last` asks for more cycles than there are
- an option is unknown, repeated, malformed or missing

## Tests

`make -C measure test` runs the known-answer cases in `measure/test_measure.cpp`. Each case generates its signal in `build/measure/scratch`, runs the program on it and compares the figures with the known answer. The inputs that must fail are in `tests/cases/measure`. A case that fails today is listed with its reason in `tests/measure_known_misses.txt`, and it is then reported as a known miss that does not fail the run. The program ends with the line `N passed, N failed` and exits non-zero on any unlisted failure.
