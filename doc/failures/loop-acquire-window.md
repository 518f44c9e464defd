# The first settling run kept too few cycles

## Seen
In a whole `.ci/run`, the loop bench at tt and ss with 192 MHz stopped after the first settling
run with "too few edges for phase: 9 reference cycles, --last asks for 10". The runs at 200 MHz,
the only ones made by hand before, went through.

## Cause
The first settling run saved its last ten reference cycles. At 192 MHz it ended with the feedback
about 5.04 ns after the reference edge (165 ps before the next one), so the feedback edge that
belongs to the last reference edge fell after the end of the run, and ten saved cycles held nine
pairs.

## Fix
The first run saves its last twenty cycles, as the second does, and the phase is read over the
last ten of them.
