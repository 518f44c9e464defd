# TSPC retiming flops withdrawn

Seen: with `retime_ff` built of two TSPC flops (22 transistors), the feedback `fb` rose only to
0.76 V, fell back and rose again one I period later at ss with a 6.6 GHz tank, so the chain
bench counted a feedback period of 1 to 16 I cycles (`benches/blocks/run_blocks.py ss`, chain
part). After a fix, the same run still counted 14 to 16 I cycles.

Cause: the second flop's output stage charges `fb` only while its dynamic node is low, that is
for the part of the clock's high phase left after evaluation. The two small inverters that delay
its clock gave slow edges and about 127 ps of delay, and the 3u output device could not charge
the PFD load in the 60 ps that were left. The remaining failure came from start-up. The TSPC
flops hold no defined state until their clocks run, and at ss with a 6.6 GHz tank the first
divider stage toggles only from about 5.3 ns. The first `fb` edge (5.9 ns) then fell inside
the bench's window, which starts at 5 ns, while the static flops keep a defined state from the
operating point.

Fix: enlarging the delay inverters, the middle stage and the output PMOS gave clean steady-state
edges (a scratch copy of the chain deck at ss and 6.6 GHz). The start-up edge was not fixed in
the time available, so the static master-slave `retime_ff` was restored unchanged.
