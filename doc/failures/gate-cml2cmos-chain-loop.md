# cml2cmos: an offset loop around the whole chain rings or freezes the duty cycle

## Seen
The converter kept its first self-biased inverter (23 kohm rppd) and took a second DC path
from the driver's input side `dr`, five inversions after `ap`, through a 120 kohm rhigh to a
cap_cmim to ground and a second 120 kohm rhigh into `ap`. It ran on a scratch deck that is not
kept: one converter at ss (schematic, fixed-seed mismatch draws 1 to 10 and one run without),
fed by ideal 3.2 GHz sine sources through 560 ohm with 20 fF on each input, and 25 fF on `out`.

| Filter capacitor | Result at 0.15 V peak a side | Result at 0.18 V peak a side |
|---|---|---|
| 15u square (about 340 fF) | every run, the one without mismatch too, gave 2 to 15 rising edges from 4 to 12 ns where 26 is a running clock | not run |
| 30u square (about 1.35 pF) | not run | 10 of 11 runs gave 26 rising edges and one gave 19, with high times of 27 to 90 % |

With 340 fF the output stopped for about 2 ns at a time in a cycle of about 5 ns, while `ap`
kept its 0.24 V input swing.

## Cause
Without a signal the loop holds five inverters at their trip points, and its gain there is in
the hundreds. With the filter's pole at a few MHz and the inverters' poles near 1 GHz, the loop
crossed unity close to the inverters' poles and rang. With 1.35 pF it stayed stable, but once
the 3.2 GHz signal is present the loop's gain falls to a few, so it hardly moves within the run
and holds the bias it found without a signal. The fourth stage and the drivers then set the
duty cycle, and they are not centred on it.

## Fix
Not kept. The next attempt, with the loop around the first three stages only and the drivers
coupled through capacitors (doc/failures/gate-cml2cmos-offset-loop.md), also failed.
