# Oscillator gain too high after the tail was cut

## Seen
With the tail cut from 28 to 16 units, the tank came to 0.90 to 1.00 V differential peak at ss,
and the gain at the lock points rose to -724 MHz/V (6.144 GHz, band 0, vctl 0.570 V) and
648 MHz/V (6.400 GHz, band 1, vctl 0.625 V), against the 300 to 600 MHz/V budget (`vco` bench
at ss, schematic, build/work/inj-vco-ss). Range and overlap still held (6.009 and 6.541 GHz,
115 MHz).

A smaller tuning bank was then tried at ss (9 PMOS and 8 NMOS tuning units a side instead of 12
and 10, fixed capacitor 5.5 um), to cut the gain by a quarter. It moved band 0 up by 140 to
200 MHz (6.48 GHz at vctl 0.15 V, 6.23 GHz at 0.82 V), so its low end no longer reached
6.144 GHz, and the run was stopped (build/work/inj-vco-ssA).

## Cause
The secondary swing spreads the varactors' 0.2 V inversion step over the vctl window. At the
lower amplitude that the injection switch needs, the step is spread less, so the curve is
steeper at its centre, where the lock points sit. Removed tuning units also take their
depletion capacitance with them, which moves a band by far more than their share of the
tuning range.

## Fix
Not found yet. The gain must come down by about a fifth without moving the band ends, for
example by a smaller bank with its off-state capacitance put back as fixed capacitance and the
offset group resized, each step checked at all three corners. The tail stays at 16 units
because the amplitude budget comes first.
