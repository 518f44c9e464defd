# inj_pulse: the short window's PRC is weak and retard-dominated on the present core

## Seen
`benches/prc.py` at the loop's lock points (eight positions, 50 steps a cycle, extracted core
as it stood on this branch, the new split-driver cell, 200 MHz in band 1 unless named):

| Run | Switch | Window (ps) | Peaks, advance and retard (rad) | Beta at the zero | Energy at the zero |
|---|---|---|---|---|---|
| tt, build/work/prc_tt_b1 | 10 um, 2.5 um load on `ref_a` | 49.1 to 50.4 | +0.108, -0.466 | 0.108 | 34.5 % |
| tt, build/work/prc_tt_b1_sw20 | 20 um, 2.75 um load | 39.9 to 41.0 | +0.153, -0.628 | 0.227 (0.135 at the rising crossing) | 38.0 % |
| ss, build/work/prc_ss_b1 | 20 um, 2.75 um load | 45.2 to 47.6 | +0.076, -0.513 | 0.059 | 47.9 % |
| ff, build/work/prc_ff_b1 | 20 um, 2.75 um load | 40.1 to 40.8 | +0.302, -0.537 | 0.230 | 17.8 % |
| tt 192 MHz, build/work/prc_tt_b0 | 20 um, 2.75 um load | 39.6 to 40.5 | +0.024, -0.714 | 0.102 | 28.9 % |
| ss 192 MHz, build/work/prc_ss_b0 | 20 um, 2.75 um load | 44.8 to 46.8 | +0.023, -0.593 | -0.034 | 46.4 % |
| ff 192 MHz, build/work/prc_ff_b0 | 20 um, 2.75 um load | 40.1 to 40.5 | +0.045, -0.750 | 0.182 | 24.8 % |

Beta is far below 0.7 in every run, and the energy taken at the zero is above 30 % except at
ff (both bands) and at tt in band 0. At ss neither side reaches 0.63 rad. Doubling the
switch raised beta from 0.11 to 0.23 and the energy from 34.5 to 38 %. The window with the tank
is 4 to 13 ps longer than on the gate alone, because V_th with the tank swinging (0.467 V at tt)
is lower than with the nodes at rest (0.494 V), so the 10 um switch's window was 0.32 T at tt.

## Cause
The pulse takes energy wherever it sits, and the core turns the amplitude it loses into
frequency, so each pulse leaves a retard of 0.1 to 0.6 rad that the correction does not reach.
The curve is a retard with a small phase-dependent part on top, as the review's scratch runs
with ideal windows found. A stronger switch raises both parts together. The core's
amplitude-to-frequency conversion and its envelope are outside this cell.

## Fix
Not found within the cell. The 20 um switch with the 2.75 um load is kept, since it is closest
to beta and keeps the window inside 0.15 to 0.3 T at tt. Meeting beta and the energy budget
together needs the core's conversion brought down to its budget first, after which the switch
and the window can be sized again with these runs.

## inj_hold with the new core

The inj bench at ss (qw = 12, band 0, mid-rail) in the clean-clone CI run here of commit 2c69e4b,
with this pulse and the tail reference with the 0.6 pF tail capacitor (extracted core), found a
restoring zero with slope 0.173, +0.077 and -0.501 rad either side, 44.1 % of the energy taken
at the zero and 45.1 to 47.3 ps of conduction. No detuning from -17.0 to +2.6 MHz held, so
inj_hold reads 0 MHz. This is the fourth recorded attempt at the row.
