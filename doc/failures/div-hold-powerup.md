# Feedback hold set at power-up

## What was seen
The first hold flop was a static master-slave flop clocked by the reference. In the hold
block run at tt (schematic, `fb_hold` low from the start), its output came up high from the
operating point and held the feedback stages until the first reference edge released them.
In the loop decks, where the reference stays low until the run's first edge, the feedback
would not have run before that edge.

## Cause
With the reference low the slave latch is closed, and its two stable states are both
solutions of the operating point. The solver picked the held one.

## Fix
The hold flop is now a true single-phase flip-flop whose output node floats while the
reference is low, so the node shunts of the decks (rshunt) take it low, and two inverters
drive the held stages from it. The same run now starts with the hold low and the feedback
running.

## Run
`benches/blocks/run_blocks.py tt hold`, before and after the change.
