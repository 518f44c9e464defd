# Half-period measured a quarter step long

## Seen
The first half-period measurement in TRIM searched the zero in the other half with two trials
(steps 0.5 and 0.25). In the self-checking testbench (`make -C rtl check`, behavioural stand-in
with a half-period of 13.3 steps) it stored 13.5 steps.

## Cause
Both searches stop at the grid point below the zero. With a 0.25 step grid in the other half the
two rounding errors add up to almost a quarter step (1.5 ps), which a flip at a range end in
LOCKED would carry as a jump of the null.

## Fix
A third trial of 0.125 steps was added to the measurement, over a window of 12.75 to 13.625
steps. The same case now stores 13.375 steps.
