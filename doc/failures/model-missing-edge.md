# Missing-edge latch set at balance

## Seen
In the logic bench case with the PRC zero near code 15 and the feedback path 8 ps slower in
LOCKED, the model's tracker never stepped over 600 us. Its window counter restarted every 30 us,
because the sequencer left LOCKED on a loss each time.

## Cause
The model set `miss` on a second feedback edge counted since the last reference edge at the PFD.
At balance the two edges swap order from cycle to cycle by a few ps under the pulses, so a feedback
edge just after one reference edge and the next just before the following one were counted as two
with no reference edge between. A tri-state PFD sees no fault there, since the reference edge
has already reset DN.

## Fix
The latch is set only by a feedback edge that finds DN still on from the last one, with no reset
pending. The case then tracks back to m = -0.4 ps, and the known-answer test of the latch (DN on
for one feedback period after the reference stops, -628 fC against the -625 fC of one period)
holds.
