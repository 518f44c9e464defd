# Logic: the trim search decides its first trial on the loop's settling tail

## Seen
The clean-clone CI run here of commit 390371d wrote the model's sampler instant as the point
where the sampler's reading flips (the restoring zero's crossing plus the measured error) in
place of its clock edge. At ss and 200 MHz (extracted core) that instant was 52.6 ps after the
pulse start, and `bacrys_model band` stopped: the logic raised `cal_fail` after its trim search
in band 1, so the loop and blocks benches had no lock there. With the clock edge (83.1 ps) the
same parameter file locks in 6.98 us.

The model was then run on that file with `t_smp` swept from 0 to 155 ps in 1 ps steps, locking
and measuring the null's distance from the sampler's instant at each step (model only):

| `t_smp` | Result |
|---|---|
| 46 to 60 ps | no lock, `cal_fail` |
| 130 to 139 ps | lock in 5.6 us, null 2.2 to 11.2 ps from the sampler's instant against 2 ps |
| the rest | lock, null within 2 ps |

## Cause
The search's first trial sits at position 113 (m = 98 ps at this corner), 11 ps from the far
flip of the sampler's square wave when the null is near the bottom of the I half. After the
lock flag rises, the PFD's phase error decays from about 230 ps, the corner's lock window, with
a time constant of about 0.46 us (0.36 us at the nominal set), the filter's R C1. During the
first trial's samples 15 to 20 ps of that tail is left, more than the margin, so all sixteen
read early and the search follows the null's image below position 0, off the line, and ends at
0 (`search_fail`). Where the null lies near the start position the same tail flips the
reading, and the later trials reach only about 1.1 steps back.

## Fix
The search keeps its first trial and its 90-cycle settle, and two branches take over where the
first reading can be wrong. Every figure below is from the loop
model with the Verilated logic, made by a sweep program around the model's rig and by
`bacrys_model lock`, `relock`, `locked` and `logic` on the ss and 200 MHz parameter file that the
blocks bench wrote on commit a9ea8de (the sampler's flip instant there is 52.6 ps, the restoring
zero's crossing at 61.7 ps plus the sampler's error of -9.1 ps). The steps are in eighths of a
code, 0.74 ps each at this corner.

- When the first three trials read the same way, the fourth goes to an end trial 8 eighths inside
  the range end they head for. A reading past the end moves the position a period further in,
  where the null's only code lies, and four trials with steps of 8, 6, 4 and 2 follow the one
  there. Such a wrap slews the PFD the long way by a whole oscillator period (in a trace on the
  nominal set the PFD offset jumped by 73 ps and overshot by 20 ps 0.35 us later), so the trial
  after it settles 80 cycles. A reading back from the end goes on with steps of 14, 8, 4 and 2.
- When the three trials after the first all read against it, the null lies near the start, and
  five trials of 20, 12, 6, 4 and 2 follow in place of four.
- The ordinary steps after the quarter step are 24, 18, 12, 6, 4 and 2 in place of 24, 16, 10, 6,
  4 and 2, which lets the second trial's decision be undone from 20 eighths away instead of 16.
- The search also fails when its readings never turned, and when every reading after a wrap went
  back across the end, since it then found no flip.

| Run | Result |
|---|---|
| sweep of `t_smp` from 0 to 155 ps in 1 ps steps, right band | every step locks, worst null error 1.97 ps, slowest lock 7.06 us |
| the same with the first band wrong (band 0 20 MHz short) | every step locks, worst null error 1.97 ps, slowest lock 7.93 us |
| the same in 0.5 ps steps, right band | every step locks, worst null error 1.97 ps |
| `lock` at the flip instant | 6.57 us right band, 7.93 us wrong band |
| `lock` with the sampler's clock edge (83.1 ps) | 5.62 us and 6.98 us, as before |
| `relock` at the flip instant | 1.13 us |
| `locked` at the flip instant | `locked_offset_mhz` +4.32, `locked_held` 1 |
| `lock` and `relock` on the nominal set | 7.15 us and 1.36 us |
| sweep on the nominal set | 2 steps (22 and 25 ps) at 2.12 to 2.13 ps, as with the old search |
| logic bench | 67 cases, 0 failures, 1 known miss |

The logic bench has three new cases on this file: `ss200_sampler_flip` and
`ss200_sampler_flip_wrong_band` at the flip instant, and `ss200_sampler_135ps` in the second
hole, each checking the null against the sampler's instant. The old search fails all three
(`cal_fail` twice, and 7.08 ps off). With the first trial's settle typed as 9 cycles the bench
reports 9 failures. The logic's own testbench passes in Icarus and Verilator.

The margins are small. The worst null error is 0.03 ps inside the limit, the wrong-band lock at
the flip instant is 0.07 us inside 8 us, and the flip instant locks 4.3 MHz off in LOCKED, the
sampler's own error as in "Loop model: the locked loop walks off 32 f_ref at 200 MHz". A wrap
takes the written half-period as the tank's, and the trials after it reach 20 eighths either way
to allow for a difference. Only this file and the nominal set were swept, and `make logic-bench`,
which first runs the filter cell at tt, was not run with this sweep. With the search mended, the
benches write the sampler's flip instant again.

Attempts on the way, all on the same runs:

| Change | Result |
|---|---|
| line wrapped by a period at both ends, steps 40, 24, 12, 8, 4, 2 | 5 bench failures, 11 sweep steps off by up to 5.4 ps |
| wrap and one more trial of 32 after the quarter step | wrong band at 192 MHz 8.05 us, 8 steps off by up to 6.2 ps near the wrap |
| wrap anywhere, wider steps after a pinned start | 3 bench failures, nulls up to 13 ps off, each wrap a whole-period PFD slew |
| wrap only from a range end, 90-cycle settle after it | holes closed, lock 8.13 us at the flip instant, nominal cases 8.30 us |
| the same with 60 to 86 cycles | steps at 47 to 53 ps off by 2.7 to 2.8 ps, or lock past 8 us |
| end trial, wrap only from it, 112 cycles, three trials after it | holes closed, 7.86 us, the testbench's stuck sampler locked instead of failing |
| the same, failing when every reading after a wrap went back | the testbench's zero at 25.9 codes raised `cal_fail` |
| end trial 4 or 6 eighths in | the end trial or the trial after the wrap read wrong, 2.3 to 2.9 ps off |
| three trials of 6, 4, 2 after the wrap | `cal_fail` at 58 to 60 ps, where the null lay below their reach |
| four trials after the wrap, 80 cycles | one step at 50 ps 2.02 ps off, cured by 18 cycles on the last two |
| ordinary steps 24, 16, 12, 8, 4, 2 | the sweep closed, but the nominal null moved to 2.12 ps at four steps |
