# Feedback released 680 ps early

## What was seen
With the held stages preset to 6 (qb4 qb3 qb2 = 1 1 0), the first rising feedback edge after
release came 682 ps before the next reference edge in the hold block run at tt (schematic).

## Cause
The stage next to the free-running first stage was held with qb low. A release while the
first stage's output is high lets that qb rise at once, which counts as an edge, so the chain
was two first-stage periods (1.25 ns) ahead of the count that had been intended, less the
retiming latency.

## Fix
The preset is now 5 (1 0 1), with the second stage held with qb high, so no edge is counted
on release. The feedback then came 568 ps and 255 ps after the next reference edge at two
phases of the reference half a first-stage period apart. With the retiming flop's Q copy and
its output mux it comes 640 ps and 327 ps after it at tt and 782 ps to 1095 ps at ss, so the
start is still late rather than centred.

## Run
`benches/blocks/run_blocks.py tt hold`, before and after the change.
