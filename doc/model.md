# Loop model

The loop model is a C++ program (`model/`, built as `build/bin/bacrys_model`) that runs the
Verilated control logic against the analog loop written as its equations. It serves the rows
that the specification leaves to the model: the tracking loop's bandwidth and phase margin,
lock and relock times, and the logic's self-checking bench. It also gives the loop bench the
injection-on equilibrium where the ten-cycle transistor run starts, and the cycle-by-cycle step
responses that the transistor runs are compared with. `model/README.md` is the reference for
its commands, its parameter file and its assumptions.

## How it works

Between two events every quantity has a closed form. With a constant pump current I, the
difference x between V_Ctrl and C1's voltage relaxes as x(t) = x_end + (x0 - x_end) exp(-t/tau),
with tau = R C1 C2 / (C1 + C2) and x_end = I R C1 / (C1 + C2), while the total charge grows as
I t. The oscillator's phase is the integral of the band's parabola over that V_Ctrl, which is a
sum of polynomial and exponential terms. The next event is the earliest of the scheduled edges
(reference, pulse, sampler, feedback at the PFD, PFD reset), the phase reaching a feedback or
logic clock crossing (solved by Newton steps inside a bracket), and V_Ctrl reaching the edge of
its window. The logic sees `clk` at every 32nd tank crossing and `ref_clk` after the receiver,
and its outputs act on the analog part at once.

Each injection pulse steps the tank's phase by the PRC, read at the pulse's place after the
last rising crossing. The sampler compares the tank with its own instant, so the logic's
search aims the loop's null at the sampler, and m, the distance from that null to the PRC's
restoring zero, measures what the search leaves.

## Figures at the nominal parameter set

The nominal set (`tests/cases/model/nominal.params`) is typed from the first loop at tt: bands
6.034 to 6.345 GHz and 6.253 to 6.563 GHz (92 MHz of overlap), -445 MHz/V at the 192 MHz lock
point in band 0 and +389 MHz/V at the 200 MHz lock point in band 1, I_cp 125 uA, 7 kOhm, 60 pF
and 3 pF, and a PRC with one restoring zero of slope 0.95. At that zero the tank's crossing
comes 0.75 ps after the sampler's instant, half the search's last step, so that the search
rounds to the nearest step. Every figure below comes from the model, with the logic at commit
305464b, and you can make each again with the command beside it.

| Figure | Value | Command |
|---|---|---|
| ftl_bw_mhz, ftl_pm_deg | 1.62 MHz, 65.3 deg (band 1, 389 MHz/V) | `loopgain` |
| lock_us | 7.15 us, 7.12 us with band 0 wrong first | `lock` |
| relock_us | 0.84 us over the return phase, 1.36 us with a second dropout | `relock` |
| equilibrium | band 1, qsel 1, code 4 (mean 4.15), V_Ctrl 0.7036 V, C1 0.7029 V, feedback 16.6 ps before the reference at the PFD, net charge 0.08 fC a cycle | `equilibrium` |
| one lock from reset | 13 695 events, 6 ms of CPU | `make benchmark` |

At 200 MHz the band count takes band 0 first even in the nominal set. Band 0 at mid-rail
counts 62.3 against the split at 63, and a count of 128 reference cycles can read one count
(100 MHz) either way, so here it read 63. TRIM then times out after 1.2 us and switches to
band 1, as the sequencer intends, so both runs of `lock` take the longer path.

## Logic bench

You run the logic bench with `make -C model logic`. Its 64 cases take 7.9 million events and
2.8 s of CPU, and it ends with `failures = 0`, `known_misses = 1` and `cal_fail_flagged = 1`
(run here on the nominal parameter set). Every case outside the bands ends in `cal_fail` with
injection off and the gate shut. Every other lock case opens the gate within 8 us, the case with
a pump offset of -48 ps at 192 MHz among them, and every drift case, including both crossings
of a range end, tracks back to within 1.4 ps in 600 us. The `locked_50us_*` cases hold LOCKED
for 50 us and check that the free-running offset stays within 3 MHz. A case that fails is
listed with its reason in `tests/cases/model/logic_known_misses.txt`. It still runs and is
printed, and it counts in `known_misses` instead of `failures`; a listed case that passes or is
not run counts in `failures`. The list holds one case now, `locked_50us_sampler_+1.5ps`
(doc/failures/model-locked-drift.md). The three trim cases that it held before the trim search
was reworked are described in `doc/failures/model-trim-settle.md`.

## Limits of the model

The model holds no noise, so it gives no random jitter. It takes the pulse's effect from the
PRC alone, without the tank's amplitude, and the sampler without offset. The pump's compliance
is a hard edge at `vmin` and `vmax`. A fault of the model's own missing-edge latch, found and
mended while the bench was built, is kept in `doc/failures/model-missing-edge.md`.
