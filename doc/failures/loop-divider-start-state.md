# Loop bench: the ten-cycle runs started half a reference period from lock

## Seen
In the clean-clone CI run of commit ae1163e the loop bench's ten-cycle runs at tt had the
feedback edge 2.3 to 2.5 ns after the reference from the first counted cycle, where the model's
equilibrium put it 14 and 63 ps before. The pump moved 100 to 240 fC a cycle, V_Ctrl rose
0.1 V in ten cycles at 200 MHz and the tank ran at 6.47 to 6.50 GHz, so the tracking loop was
acquiring and injection held nothing. At ss the feedback slipped by whole half periods. Only the
ff runs started within a few ps of the equilibrium.

## Cause
The reference is placed from the feedback edges of a free run of the same deck, made at the
lock point with code 8. The feedback stages are TSPC dividers, and at the operating point a
stage whose clock is low has a floating output. ngspice leaves such a node where its iterations
end, so runs that differed only in V_Ctrl and the trim code started the fourth stage in opposite
states. The initial solutions of the bench's free run and early run at tt and 200 MHz (same
commit, by hand) read d4b at 0.225 V and 1.192 V. The feedback then came half its period away
from where the free run had placed the reference.

## Fix
`loop_top.sp` sets the feedback stages' floating nodes at the operating point (`.ic` on d1b to
d4b and each stage's first node, at full logic levels), so every run of the deck divides from the
same tank cycle. With the lines added to both decks of that point by hand, the free run and the
early run started from the same state and their feedback edge near 14.2 ns differed by 23 ps,
which is the free run's V_Ctrl (0.734 V) against the equilibrium's (0.742 V) over 14 ns and one
injection pulse. The bench now moves the free run's edges by the fitted frequency's difference
between the two voltages, logs the feedback on every counted cycle, and judges the run on its
first cycle (doc/loop_bench.md).
