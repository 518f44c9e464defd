# Half-period trials across a whole oscillator period

## Seen
With the search on one line of positions, the half-period measurement still flipped to the other
half whenever the result lay within 1.375 steps of either end. With the zero moved 11.5/16 of a
period at 192 MHz and band 0 short by 10 MHz, a run on the model lost phase lock in LOCKED after
the gate opened and restarted at BAND, and m was -65 ps after the second lock.

## Cause
A higher code and the Q retiming both move the null earlier, so the I code c and the Q code
c + H hold nulls a whole oscillator period apart. From I codes near 0 the three trials and the
return each moved the loop by about 157 ps, and with ACQ counting `lock` from TRIM the injection
came on while the loop still slewed. The behavioural stand-in of `make -C rtl check` moved its
null the other way for `qsel`, so it showed those two codes as the same null and passed.

## Fix
The half-period is measured only from I codes of 13.625 and more, where the bottom of the Q half
holds the same null, and not after a band switch, which leaves no time for it. The stand-in now
moves its null earlier for `qsel` as the model does, and its case of a measured half-period puts
the zero at 12.3 codes.
