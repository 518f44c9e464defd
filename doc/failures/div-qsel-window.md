# Clock select in front of the retiming flop lost the Q shift at ss

## What was seen
With `qsel` choosing the second retiming flop's clock through two NAND stages in place of its
two delay inverters, the hold block run moved the feedback by 68.3 ps at tt (half an oscillator
period is 78.1 ps, and the CMOS Q clock trails I by 67 ps there), but by -1.0 ps at ss with a
6.6 GHz tank. Short runs at ss showed the same at 6.4 GHz (15 ps once settled), and the
feedback period drifted by a few picoseconds a cycle.

## Cause
At ss the first flop's output arrived about 120 ps before the sampling edge of the I clock
through the NAND stages, close to the second flop's setup time. The slave's pass gate then
fought the master's small inverter, the slave node hovered near 0.4 V, and the feedback edge
was set by that contest instead of by the chosen clock. A stronger master inverter (4u and 2u)
and a wider master pass gate (3u and 2u) made the master slower to follow, and the flop took
the edge one I period later.

## Fix, not yet enough
The second flop is now built twice, once on the I clock and once on the Q clock, each behind
its own two delay inverters as in the earlier cell, and a NAND mux after them selects the
output. At tt `qsel` now moves the feedback by 59.6 ps. At ss with a 6.4 GHz tank it moves it by
-180 ps, -24 ps modulo an oscillator period, so one copy still samples near its boundary. The
sampling instants of both copies must be placed against the first flop's output over the
corners, for example by retiming the first flop's output on the I clock before the choice.

## Run
`benches/blocks/run_blocks.py tt hold` and `ss hold`, then scratch runs of the chain at ss
with the retiming flop's internal nodes written out.
