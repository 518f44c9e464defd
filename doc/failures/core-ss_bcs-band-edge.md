# vco_core: band 0 does not reach 6.144 GHz at ss_bcs

## Seen
At the ss_bcs crossing (ss transistors, bcs passives, 1.14 V, 105 C) the oscillator bench read
band 0 from 6.138 to 6.359 GHz, which put 6.144 GHz at V_Ctrl 0.907 V, 6 MHz above the band's
bottom, with 67 MHz/V against the 300 to 600 MHz/V of the plan. The run is
build/work/cross-ss_bcs-vco (`benches/crossings.py vco --all`, extracted core with the tail
reference and the 0.6 pF tail capacitor).

Those figures came from reads 11.5 ns after the kick, before the amplitude had
settled at ss. Near band 0's bottom the frequency rises with the amplitude, so the early read
sits low. Once the tank has settled with every block of the IP loading it, band 0 does not reach
6.144 GHz, with a winding Q of 10 and of 12, so a 192 MHz reference has no lock point at this
crossing.

## Cause
The low-capacitance passives lift both bands, and with the tail reference the amplitude at
ss_bcs is 0.94 to 1.04 V against 0.75 to 0.85 V at ss. Near band 0's bottom the frequency rises
with the amplitude (+0.55 MHz per % at tt, doc/failures/core-ampm.md), which probably lifts the
band's bottom further. The range is missed at this crossing.

## Fix needed
The same move as for the conversion: band 0 lower against V_Ctrl, so that 6.144 GHz sits inside
its steep part at every corner. Not done.
