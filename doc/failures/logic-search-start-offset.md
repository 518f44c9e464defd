# Search started at an I code near 15

## Seen
The first version of the search on one line of positions put its first trial in place as the
I code 14.125 while TRIM waited for phase lock. On the model at 192 MHz (nominal parameter set)
neither band held `lock` for 16 cycles within the 120-cycle window, so TRIM ended in `cal_fail`.

## Cause
At the I code 14.125 the trim current offsets the PFD's balance by about 90 ps, which leaves
only some 60 ps of the 150 ps lock window while the loop still slews after its release from
mid-rail. The Q code 0.875 holds the same null with an offset of about 5 ps.

## Fix
The first trial, and the code held while TRIM waits for phase lock, is the Q code (15 - H)/2.
