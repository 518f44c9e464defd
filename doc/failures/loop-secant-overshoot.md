# Lock-point search stepped out of the band

## Seen
At tt the search for the V_Ctrl where the oscillator runs at 6.4 GHz went from the band's ends to
0.46 V (6.347 GHz) and then to 0.75 V (6.495 GHz), well past the target.

## Cause
The second step extrapolated from the two points nearest the target in frequency, which were
both below it, and the tuning curve is S-shaped.

## Fix
Each step interpolates between the nearest point below the target and the nearest point above
it.
