# Trim search decided before the loop settles

## Seen
In the logic bench on the model (nominal set, 200 MHz, logic at commit f78731b), three of the
16 places of the PRC zero over an oscillator period fail. With the zero moved 3/16 and 11/16 of
a period, TRIM ends in `cal_fail`. With it moved 13/16 of a period, the gate opens with
m = -6.7 ps against the limit of 2 ps. The other 13 places give m from -0.6 to +1.7 ps.

## Cause
The loop's phase step response has a slow tail from the filter's zero (R C1 = 420 ns). At 3/16
the zero lies in the I half at code 12.2, 68 ps from the null at the retiming trial's code. The
reading flips half an oscillator period (78 ps) away, so the decision has 10 ps of margin, but
0.44 us after the loop locks the tank was still 10 to 20 ps past its null and read early. The
bit went to the Q half, where the zero lies below code 0, and the search ended at code 0. At
13/16 the retiming trial flipped the bit correctly, but the first code trial settles 0.4 us
after a step of half a period plus 8 codes (120 ps), and the tank was still 16 ps from its null
when sampled, so code 8 read early and the search ended more than a step below the zero.

## Fix
Not made in the model, since the model follows the loop's own dynamics. The trim search in the
logic was reworked instead (commit 305464b): one search over both halves with redundant steps,
a first trial that settles past the acquisition tail, and a first code step of at most 43 ps
(`doc/failures/logic-trim-ringing.md`). The logic bench then ended with `failures = 0`, and the
three cases left the list of misses.
