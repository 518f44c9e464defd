# The oscillator bench read its runs before they settled

## Seen
Each band's sweep in the `vco` bench was made one run a value, each started from a kick and read
over 2 ns from 5.5 ns. Stepping a band's six values in one run (to spend one start-up where it
spent six), its first value still read from 5.5 ns, moved the later values at ss by 0.9 to 4.5 MHz
upwards against the one-value runs of the clean-clone CI run of commit 254c7b3, with the amplitude
up to 14 mV lower.

A single run at ss, band 0, V_Ctrl 0.654 V, made by hand to 23.5 ns, read the frequency over 2 ns
windows starting at:

| Window from (ns) | 5.5 | 9.5 | 13.5 | 17.5 | 21.5 |
|---|---|---|---|---|---|
| Frequency (GHz) | 6.14162 | 6.14468 | 6.14484 | 6.14489 | 6.14491 |

The stepped run read 6.1449 GHz there, three steps after its first value. So the one-value runs, not the
stepped one, were off: at ss the tank was still 3.3 MHz below its settled frequency at 5.5 ns.

The amplitude-to-frequency conversion (the tail current stepped by -5 and +5 %, two runs) is the
difference of two runs that settle at different rates, and it moved most. By hand at ss:

| Read from | 6.144 GHz lock point (band 0, 0.657 V) | 6.400 GHz lock point (band 1, 0.654 V) |
|---|---|---|
| 5.5 ns | 1.341 MHz per % | 1.309 MHz per % |
| 11.5 ns | 0.879 MHz per % | 0.402 MHz per % |
| 17.5 ns | not run | 0.398 MHz per % |

## Cause
Every run of the bench was read 5.5 ns after the kick. That was long enough at tt, where the
envelope had settled within 0.5 % by 2.5 ns, and not at ss (105 C, 1.14 V), where the amplitude was
still falling from its start-up (0.763 V at 5.5 ns against 0.750 V settled, band 0 at 0.654 V) and
the frequency still rising. The band overlap is read from each band's end values, so
it carried the same error, and the conversion carried the difference between two start-ups.

## Fix
Every run is read from 11.5 ns (`SETTLE` in `benches/vco.py`), between the runs above's reads from
9.5 ns (0.23 MHz low) and 13.5 ns (0.07 MHz low); the conversion read from 11.5 ns lay 0.004 MHz
per % from the read from 17.5 ns. Each band's sweep is one run: the first value read from
11.5 ns, then V_Ctrl stepped over 0.5 ns to each next value and read from 2 ns after the step. The bench took 5.4 to 5.8 minutes of ngspice CPU a
corner by hand alone and 7.0 to 7.6 in the clean-clone CI run of commit 7f294db, against 7.3 to
7.6 for the one-value runs in the CI run of 254c7b3; the core's configuration, which takes the same
sweep, 3.0 to 3.1 against 4.8 to 5.1 in CI. The CI run of 7f294db printed the figures below to
every digit.

The figures that moved, by hand on the extracted core (the CI run of 254c7b3, then the bench with
the fix):

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz | 6.07748, 6.0778 | 6.0905, 6.09223 | 6.05228, 6.05233 |
| fmax_ghz | 6.52181, 6.52223 | 6.51891, 6.51979 | 6.50725, 6.50757 |
| overlap_mhz | 161.585, 161.455 | 158.71, 156.056 | 164.426, 164.497 |
| kvco_6144_mhz_v | 495.9, 495.1 | 468.1, 446.9 | 533.7, 534.1 |
| kvco_6400_mhz_v | 654.0, 654.0 | 673.1, 669.2 | 615.3, 616.1 |
| amp_diff_v | 0.885, 0.885 | 0.753, 0.742 | 1.021, 1.020 |
| vmax_margin_v | 0.1393, 0.1399 | 0.2459, 0.2471 | 0.0292, 0.0327 |
| ampm_6144_mhz_per_pct | 0.983, 0.991 | 1.168, 0.882 | 0.889, 0.892 |
| ampm_6400_mhz_per_pct | 0.261, 0.259 | 0.554, 0.398 | 0.015, 0.025 |

The conversion stays above the plan's 0.3 MHz per % at 6.144 GHz at every corner and at 6.400 GHz
at ss (open item core-ampm). The loop and blocks benches' curves and refits read from 6 ns over
6 ns; they were not changed here. Over 6 to 12 ns the single run above read 6.14404 GHz, 0.87 MHz
below its 21.5 ns read, so at ss their fits carry a bias of that order (about 2 mV of V_Ctrl),
which the loop's own runs have not measured.
