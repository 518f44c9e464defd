# vco_core: small amplitude and steep gain at ss and -40 C

## Seen
At the ss_cold crossing (ss transistors, wcs passives, 1.14 V, -40 C, qw 10) the tank's
differential peak fell to 0.54 V in band 0 and 0.56 V in band 1, against the 0.8 to 1.1 V that
the tail is sized for, and it changed along each band (0.80 to 0.54 V in band 0). The gain at
the 6.144 GHz lock point was 871 MHz/V (band 0, V_Ctrl 0.52 V), against 300 to 600 MHz/V and
against 643 MHz/V at the ss corner, and the ratio of the two lock points' gains was 1.97. Both
bands were flagged as not monotonic. The range still held, 5.911 to 6.436 GHz with 114 MHz of
overlap, though only 36 MHz above 6.400 GHz. The core drew 0.56 mW at 6.4 GHz against 0.89 mW at
ss. The run folder is build/work/cross-ss_cold-vco (`benches/vco.py`, schematic, cells of
commit 9ef58b0).

## Cause
The class-C tail is a copy of the bias cell's current, which follows 1/(mu R^2) and is low in the
cold with high-resistance passives (the pump's copy is 81 uA there against 140 uA at ss, see
doc/failures/cross-bias-ss_cold.md). The amplitude follows the tail. The varactors' effective
capacitance depends on the secondary's swing, so where the amplitude falls the frequency falls
faster (band 0 dropped 182 MHz between V_Ctrl 0.49 and 0.65 V while the amplitude went from 0.70
to 0.54 V), which makes the gain steep and the curve uneven.

## Fix needed
A tail current that holds over temperature and the resistor's corner (the bias fix), or an
amplitude loop on the tail. The range and gain must then be rerun at this crossing.

## With the tail reference
Rerun on the extracted core with the tail reference and the 0.6 pF tail capacitor
(build/work/cross-ss_cold-vco, `benches/crossings.py vco`): 0.764 to 0.879 V over both bands,
still 0.04 V under the floor at the low end, with 6.085 to 6.524 GHz and 154 MHz of overlap, and
507 and 789 MHz/V at the lock points. doc/failures/core-amplitude-follows-bias.md covers what is
left.
