# Gated clock runts and a late Q gate

Seen: behind the real divider and converters, the first gated I pulse after enable was 93 to
99 ps wide at ss with a 6.6 GHz tank, and the first gated Q pulse was 128 ps wide at tt (chain
bench, `benches/blocks/chain.sp`). At ss with a 6.4 GHz tank the Q gate then opened a full
cycle late at some enable phases and gave one pulse more than I (gate sweep of
`benches/blocks/run_blocks.py ss gate`).

Cause: the enable left its latches too late. At ss the synchronising flop needs 180 to 260 ps
from the rising I edge and a latch about 140 ps from its opening edge, which is about one I
period in all. The NAND also had its enable device at the bottom of the stack, so the first
pulse had to discharge the stack's middle node. Feeding the Q latch from the I latch's storage
node, tried on the way, made it worse, because that node is held only by a keeper while I is
high.

Fix: the I latch stores the inverted enable, both NANDs take their clocks through two
inverters, the clock device sits at the bottom of each NAND stack, and the Q latch runs on the
delayed Q clock from a buffered copy of the I enable. The same gate sweep then gave no runt,
equal pulse counts and Q 60 to 65 ps after I at all eight enable phases at ss.
