# Mid-rail sagging when the filter is parked

## What was seen
With the first mid-rail follower (30 uA tail), parking a filter charged to
0.15 V pulled `vmid` down to 0.27 V, and V_Ctrl was still 0.2 V short of
mid-rail 0.55 us after park.

## Cause
The filter draws up to 65 uA through its 7 kOhm resistor at the start of a park.
The five-transistor follower can deliver no more than its tail current, so it
slewed.

## Fix
The tail was raised to 80 uA (the core was halved to 12.5 uA a branch to keep
the power near 0.38 mW). `vmid` now dips by 90 mV and V_Ctrl reaches 50 mV of
mid-rail 0.55 us after park at tt. That still misses a tight settling figure.
A class-AB output stage is the next step, and the remaining error is listed as
an open point in the sizing note.

## Run
Scratch transient of `bias` with `lpf`, a 2 pF stand-in for the varactors and
a park switch of kit devices, at tt, ss and ff.
