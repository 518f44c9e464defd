# Lock window too wide after the PFD was reduced

## What was seen
With true single-phase sampling flip-flops clocked through a 0.3 um long
inverter, the lock flag stayed high with the feedback 150 ps late or early at
tt, and dropped only at 1 ns. The sampling clock rose 215 ps after the edge it
was timed from.

## Cause
The sampling clock is taken from `upb` and `dnb`, which were minimum inverters
loaded by the reset NOR, the pump and their wire loads. Their slow edges added
to the long-channel delay.

## Fix
`upb` and `dnb` now come from the larger output inverters, and the delay stage
is a plain inverter. The clock now rises 152 ps after the edge. The window
(about 150 ps each side at tt) is still wider than the earlier design's 125 ps
and was not narrowed further.

## Run
Scratch transients of `pfd` alone at tt with the feedback offset by 0, +-100,
+-120, +-130, +-150 and +-200 ps and by 1 ns.
