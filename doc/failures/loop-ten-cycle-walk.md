# Ten-cycle runs that pass the first-cycle test and walk off

## Seen
In the clean-clone CI run here of commit 254c7b3 (extracted core), every lock run's first counted
cycle lay within 5 ps of the model's equilibrium, so the bench printed its lock figures. Read cycle
by cycle (the bench's log of the feedback against the nearest reference edge), three of the six
runs did not hold:

| Point | Feedback after the reference, cycles 0 to 9 (ps) |
|---|---|
| tt 192 MHz | -34.2 ... -29.0 (the 20 ps step relaxing) |
| tt 200 MHz | -26.8, -39.3, -54.9, -66.8, -74.2, -83.8, -89.3, -95.4, -102.7, -111.5 |
| ss 192 MHz | -56.8 ... -126.5, about 7 ps a cycle away |
| ss 200 MHz | -27.8, 292.9, 909.9, ... the divider slips |
| ff 192 MHz | -35.4 ... -17.8 (relaxing) |
| ff 200 MHz | -8.1 ... +10.1 (relaxing) |

The tank counted 32 cycles in each period at tt 200 MHz, and the pump's charge stayed between
-4.2 and +3.9 fC a cycle, but the feedback walked 85 ps away in ten cycles. dj (9.5 ps), the
counts, the sign and the power printed from that run are therefore not locked figures.

## Cause
Not traced. The bench judges "in lock" by the first counted cycle alone, which a run starting at
the equilibrium passes whether or not the loop then holds it. At tt 200 MHz the equilibrium moved
by about 4.9 ps when the loop bench's phase response went to sixteen positions two to a run.

## Fix
None yet. The in-lock judgement must also hold the feedback near the equilibrium (or relaxing
toward it) over the counted cycles; until then the figures of the tt 200 MHz and both ss runs stand
as unlocked (pending loop-ten-cycle-walk).
