# inj_pulse: slope just below its budget at ff with high-resistance passives

## Seen
At the ff_wcs crossing (ff transistors, wcs passives, 1.26 V, -40 C, qw 12) the phase response
has one restoring zero, with a slope of 0.675 against 0.7 to 1.3 and 2.67 to 2.99 rad either
side. The sampler's reading flipped 4.0 ps after the zero against 1.5 ps, with the right
polarity. The tank ran at 5.894 GHz with 0.72 V differential peak (band 0, V_Ctrl 0.63 V), below
the 0.8 V that the tail is sized for, and the phase still moved by up to 0.09 rad in the reading
window. The run folder is build/work/cross-ff_wcs-prc (`prc.measure` through
`benches/crossings.py`, schematic, cells of commit 9ef58b0).

## Cause
Not traced. The curve is steep away from the zero and flattens at it (0.28 rad between the two
positions either side of the zero, 10.6 ps apart, against 0.52 rad over the same step near its
retarding peak), and the tank is smaller here than at ff, where the slope was 1.22 on the cells
of commit 13bb3b6.

## Fix needed
The slope is 4 % short and the sampler's error is the miss already open at tt. Recheck both
after the pulse and oscillator changes that the other crossings need.
