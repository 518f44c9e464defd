# Measurement: dj passed a tank that was not locked

## Seen
In the clean-clone CI run of commit ae1163e the loop bench printed dj 1.073 ps at tt and
200 MHz from a ten-cycle run whose tank ran at 6.47 to 6.50 GHz, 32 or 33 cycles a reference
period, with its first crossing after the reference walking from 15 to 133 ps.

## Cause
`measure tie` fitted its own period to the tank's crossings by least squares and folded the
error over 32 edges. A tank off frequency is a straight line to that fit, so its ramp against
the reference read as zero. On a train 1 % fast over ten reference periods the old fit read
1.5e-23 s against 48 ps.

## Fix
`measure tie` takes its grid from the reference: T_ref/32 tied to each reference edge, each
period's mean removed, folded over the counted periods. A train 1 % fast reads 47.96 ps and one
of 32.5 cycles a period reads 74.5 ps, half an oscillator period less one slot, in its
known-answer tests, and it fails without a reference.
