# div2_cml rests balanced at ff, 1.26 V and 105 C

## Seen
The whole IP at ff transistors, 1.26 V and 105 C with low-resistance passives and a winding Q of
12, from a 1 ns supply ramp with injection and the pump off and the feedback held, did not divide
in band 1 at V_Ctrl 0.42 V (a study run by hand on the extracted core, 80 ns). The CML outputs
`ip` and `in` stayed within 0.1 mV of each other from start-up to the end, settling near 0.95 V
with the tails at 0.22 V. From 31 ns `cki` toggled at the tank rate on the outputs' common mode,
and the logic clock's periods held 46 to 217 tank cycles. With mismatch seed 1, band 0 at 0.57 V
from power-up and band 1 from 40 ns, the I clock gave 3 edges in 110 ns.

The count bench (doc/divider_count_bench.md) shows it too: 432 wrong periods at ff and 105 C
(by hand on the extracted core with the old divide-by-2 of commit 6ea6078, run folder
`build/work/count_ffhot_old`), 205 without mismatch and 227 with seed 1. The balanced CML
outputs crossed zero at the tank rate on the tank's feedthrough, and the I clock gave no whole
period from 36 to 54 ns in either run.

## Cause
The latches' regeneration was marginal. With the clock frozen at its peak, the hold loop's gain
at balance was 1.25 to 1.57 over the corners and crossings, with 8u hold pairs against 12u data
pairs on 560 ohm. At ff and 105 C the bias cell's divider reference is 80 uA, 1.6 times its
typical value, and the clock's trough no longer turns the hold pair off: its gain in the track
phase was 0.19, against 0.00 to 0.03 elsewhere. Together they leave the balanced state too little
growth over a clock cycle, and the runs show it stable. Driven by a sine through 20 ohm, the old
latches divided at ff, 1.26 V and 105 C only from 1.1 V differential peak, at 1.14 V from 0.9 V,
and at ss with low-resistance passives from 0.7 V, with the I clock from 0.9 V. These figures come
from the latch study (`make study-divider`, doc/divider_study.md), which runs `div2_cml` alone with
ideal sources at the bias cell's own reference for each condition.

## Fix
The hold pairs are 12u, as wide as the data pairs, and the loads are 700 ohm on 15 tail units,
which keeps the swing of 560 ohm on 19 and draws 21 % less current (1.67 mW at tt with its
reference, against 2.02 mW, doc/out_sizing.md). The hold loop's gain is 1.64 to 1.93. In the same
study the latches and the I clock divide from 0.3 V, the lowest drive tried, at 5.9, 6.2 and
6.6 GHz at every corner and crossing, and with five mismatch seeds at ff, 1.26 V, 105 C and at ss
with low-resistance passives. At ss and -40 C the latches divide, but the converter gives no CMOS
clock there (doc/failures/cross-cml2cmos-ss_cold.md).

In the whole IP from power-up (count bench, full sweep of both bands, `make count-sweep`,
doc/divider_count.md) the CML outputs held 2 tank cycles in every period at the three corners and
five crossings, without mismatch and with three seeds. The clocks after them still lose edges at
ss and ss with low-resistance passives under mismatch, and at ss and -40 C (open item
count-sweep-cmos). The row divider_count holds ff at 105 C in CI.

An earlier scratch study, not kept, tried 840 ohm loads on 13 tail units with 12u hold pairs. They
divided at ff and 105 C from 0.2 V, but at ss and -40 C, where the reference falls to 32 uA, those
slower latches did not divide at 6.5 GHz with any drive up to 1.1 V. A swing held constant by a
replica loop was not needed once the latches had the gain.
