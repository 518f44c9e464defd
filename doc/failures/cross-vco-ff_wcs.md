# vco_core: 6.400 GHz out of reach at ff with high-capacitance passives

## Seen
At the ff_wcs crossing (ff transistors, wcs passives, 1.26 V, -40 C, qw 12) the highest
frequency in either band was 6.308 GHz, 92 MHz short of the 6.400 GHz that the range row asks
for. The bench found 6.400 GHz in neither band, so it could not measure the gain there, the
gains' ratio or the core power, and it exited with a failure. Band 0 ran from 5.813 to 6.121 GHz
and band 1 from 6.016 to 6.308 GHz, with 104 MHz of overlap, and 6.144 GHz fell in band 1 at
V_Ctrl 0.76 V with 806 MHz/V. The largest Vgd of the core was 1.82 V, 0.17 V above the 1.65 V
limit, as at ff (1.85 V), where the bench reads near a peak of the envelope's ring.

The same bench at the ff corner on the same cells gave 5.985 to 6.573 GHz
(build/work/cross-signoff_ff-vco), so the wcs passives moved the top of band 1 down by 265 MHz
(4.0 %) and the bottom of band 0 by 173 MHz (2.9 %). The run folder is
build/work/cross-ff_wcs-vco (`benches/vco.py`, schematic, cells of commit 9ef58b0).

## Cause
The kit's cap_cmim is 10 % above typical at wcs and 10 % below at bcs, so the MIM capacitance
in the tank and its loads is 22 % higher here than at the ff corner. A 4 % drop in frequency is
an 8 % rise in the total tank capacitance, which fits MIM making up about a third of it. Why
the ss corner, which carries wcs passives as well, still reaches 6.475 GHz (present cells) was
not traced. Its transistors, supply and temperature all differ.

## Fix needed
The bands must keep margin for the MIM spread on fast transistors: more tuning range or a third
band (the V_C DAC), at the cost of a higher K_vco, or less MIM in the tank, with the band plan
then rerun at ff_wcs, ss and ff. The stress miss is the open one at ff.

## With the tail reference
Rerun on the extracted core with the tail reference and the 0.6 pF tail capacitor
(build/work/cross-ff_wcs-vco, `benches/crossings.py vco`): 6.001 to 6.450 GHz, so 6.400 GHz is
now in band 1 (vctl 0.917 V), with 164 MHz of overlap and 0.818 to 0.941 V of amplitude.
