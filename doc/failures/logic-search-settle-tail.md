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
Not made. A first-trial settle of 200 clock cycles in place of 90 closed both holes over the
whole sweep (worst null error 1.64 ps, slowest lock 7.59 us on this file), but it adds 1.1 us to
every lock and takes the nominal set's cases past 8 us. A settle of 150 cycles left the no-lock
hole at 46 ps and gave three failures in the logic bench. Larger steps after the first trial
with the line wrapped by a period, or a second search from the other end after a failure, are
the next candidates, each with the step and settle tables tuned again against the whole bench.
Until then the parameter files carry the sampler's clock edge as its instant.
