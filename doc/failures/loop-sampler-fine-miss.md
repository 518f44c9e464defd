# Loop bench: the sampler's fine sweep misses the flip at tt 192 MHz

## Seen
In the clean-clone CI run here of commit 6ba7ce6, lock_time read 8.348 us at tt 192 MHz against
8 us, where the run of commit d3b98d3 read 7.754 us. The loop bench's coarse sampler sweep at tt
192 MHz put the flip 7.5 ps after the restoring zero (000111111), and the fine sweep about it read
000000000, so the coarse flip stood and the sampler's error read +7.48 ps, against +13.91 ps in the
earlier run. The model's sampler instant moved from about 41 to 35.1 ps after the pulse start.

The model's lock from reset takes the slower of two cases, and the second has band 0 topping out
20 MHz below 32 f_ref, so that the logic must try band 1. On that run's parameters (the model by
hand) that case gave 7.754 us with the sampler instant at 25 ps or below and at 40 ps or above,
and 8.348 us from 30 to 35 ps. There the trim search first stepped the code down from 8 to 2 and
then up to 13, and injection was enabled 0.6 us later (8.10 against 7.50 us).

## Cause
The fine sweep is placed by the coarse run's own crossings, but two runs place the tank a few
picoseconds apart. At tt 192 MHz the fine run read early 15.5 ps after the zero, where the coarse
run had read late at 12 ps, so the fine window held no flip, and the bench fell back on the coarse
flip, about 8 ps early. The divide-by-2's new sizing moved the tank slightly and so moved where
the fine window fell.

## Fix
A fine sweep that reads one value throughout is stepped once by its width toward the flip, and
the two sweeps are judged together, the earlier window first. At tt 192 MHz the stepped sweep read
111111111 (by hand on the same deck, run folder `build/work/prc_tt192`), which puts the flip at
the edge the two windows share, 15.54 ps after the zero, and the model's sampler instant at 43.2
ps, where its lock from reset takes 7.754 us. The step costs one more sampler run where the fine
sweep misses (about 1.7 minutes of ngspice CPU by hand at tt).
