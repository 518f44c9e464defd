# Loop bench: the ten-cycle runs' reference came 25 ps late

## Seen
With the feedback stages started in one state (loop-divider-start-state.md), the early run at ss
and 200 MHz (by hand on commit 508e380) had its first counted feedback edge 30.8 ps before the
offset that the bench aimed at, although the edge itself came within 5 ps of where the free run
had put it.

## Cause
The bench's reference source began each edge at the edge's time, so its mid-swing came half an
edge (25 ps) later. The edges run reads the receiver's delay from the source's mid-swing, so the
reference reached the PFD 25 ps after the time that the bench had placed. The edges run also
left out the divider's hold flop, which the receiver drives in the IP; with it the delay grew by
2.0 ps at ss.

## Fix
The reference source centres each edge on its time, and the edges run loads the receiver with
the hold flop as in the IP.
