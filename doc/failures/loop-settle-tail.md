# The settling run ended on its slow tail

## Seen
After 0.5 us the settling runs printed spreads of 3 to 4 ps over the last ten cycles at tt and ss
(200 MHz), against 5 ps, with a drift of the same size between the last two groups of ten cycles.
Settling runs made here from the last whole run's fits (schematic, 1 us, every cycle saved) show
the phase at the PFD starting near -195 ps (tt) and -280 ps (ss), overshooting to +106 and
+222 ps after 70 cycles, then falling by 2 to 4 ps each ten cycles toward about +70 and +180 ps.

## Cause
The start is far from where the loop settles: the reference reaches the PFD through the receiver,
and the pump's imbalance sets a settled offset of 70 to 250 ps. The filter's zero (7 kOhm and
60 pF, about 380 kHz) leaves a slow tail after the overshoot with a time constant near 0.5 us, and
the spread over ten cycles measured that tail's drift.

## Fix
The settling run lasts 1 us. In the same runs the spread after 1 us was 1.0 ps (tt) and 1.5 ps
(ss). The pump's imbalance is listed as an open item (pump-offset).
