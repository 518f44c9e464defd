# Gate of TSPC flops and clocked latches too slow at ss

Seen: a `clk_gate` built only from TSPC flops and single-stage clocked-inverter latches, with
both NANDs on the undelayed clocks (44 transistors), gave a first gated Q pulse 41 % wide at ss
with a 6.4 GHz tank (scratch copy of the chain bench, enable at 10.05 ns). The Q enable settled
only 53 ps before the Q clock rose. With two-stage TSPC latches the same deck already gave a Q
runt and one extra Q pulse on disable at tt.

Cause: the Q enable must pass the I latch and then the Q latch between I's falling edge and Q's
next rising edge, three quarters of a period. At ss with loaded clock edges of about 50 ps, the
two latch delays took about 180 ps of the 216 ps available. Delaying the NAND clocks would add
slack, but a single-stage latch can then change its output while the delayed clock is still high.

A second attempt kept the static I latch and fed it straight from the TSPC flop. The gate never
opened at ss, because the TSPC output floats while cki is low, just when the I latch's pass gate
and keeper load it.

Fix: the static latches, delayed NAND clocks and NANDs of the earlier design were kept, the two
static synchronising flops were replaced by TSPC flops, and a static inverter drives the I latch
from the second flop. The gate sweep of `benches/blocks/run_blocks.py` then passed at tt and ss.
