# Reset taken from the flip-flop nodes left runt pulses

## What was seen
With the PFD reset made from a NOR of the two flip-flop nodes (`yu`, `yd`) instead of `upb`
and `dnb`, the reset pulse fell to 100 to 180 ps at tt, but UP and DN stopped short of the rail
and the source's NOR output in the pump reached 0.30 V to 0.95 V. The source then delivered
almost nothing, and the net charge with coincident edges went from near zero to -9.3 fC at tt
and -16.6 fC at ss, a dead zone on the source side.

## Cause
The source's switch drive passes through the complement output and the polarity swap before
its NOR and inverter, about five gate delays after the flip-flop. The reset loop through the
flip-flop nodes is only three gates long, so the pulse ended before the drive had settled.

## Fix
The reset is taken from `upb` and `dnb` again, behind PFD drivers three times wider and a
faster reset NOR. The pulse is 240 ps at tt, 346 ps at ss and 171 ps at ff, against 390 ps to
540 ps before, and every switch gate reaches its rail.

## Run
Scratch probe decks of `pfd`, `cp` and `bias` with V_Ctrl held by a source, at tt and ss.
