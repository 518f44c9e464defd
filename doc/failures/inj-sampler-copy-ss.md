# inj_pulse: the sampler clocked from the last stage's copy does not read cleanly at ss

## Seen
In `benches/prc.py` at ss (band 1 at 0.6721 V and band 0 at 0.6345 V, extracted core,
build/work/prc_ss_b1 and prc_ss_b0) the coarse sweep read 111001111 and 110011111 from early to
late, two flips 18 to 27 ps apart instead of one, so `sampler_err_ps` could not be measured.
The latch clock fell 405 ps after the pulse start against 268 ps at tt and 161 ps at ff. At tt
and ff the same cell read one flip, at +1.83 ps (tt, band 0, coarse sweep only, since the fine
sweep read no flip), +1.60 ps (tt, band 1, 10 um switch), +1.50 ps (ff, band 1) and -0.23 ps (ff, band 0)
from the zero.
At tt in band 1 with the 20 um switch the chosen zero sits at a falling crossing and the sweep
read 111000011.

## Cause
Not established. On the gate alone the track gate's half-swing fall came 8, 33 and 80 ps after
the middle of the switch's window at ff, tt and ss (build/work/pg_*), because the copy's rise
must first overcome the track gate's three-high PMOS pull-up, which is slowest at ss. A hold that
late, in a window where the tank's nodes move fastest, may be what gives the double flip.

## Fix
None yet. A candidate is a track gate whose pull-up is released one stage before the copy rises,
so that the copy's rise meets no fight, with the pull-down then sized for the hold at the
window's middle at all three corners.

## Attempt: a second hold at the copy's fall (scratch, not in the product)
The restoring zero moves with the window's width, so the sampler's instant should follow the
window's centre. A scratch copy of the cell added a second pair of track-and-hold switches
(8 um, gate on the copy `gs`) that hold at the copy's fall, as the first pair holds at its rise.
A second PMOS input pair sums both held differences in the latch, and the latch clock waits for
the copy to fall (a three-input NOR of track, the delayed `ntr` and `gs`). The dummy on `gs`
shrank to 4 um, so the copy's load stayed near the switch gate's.

The attempt read no flip at ss:
- The sweep at ss (band 0, mid-rail V_Ctrl, extracted core) read 111111111. The present cell
  reads 111011111 there.
- The track gate fell 142 ps after the copy rose (486 against 344 ps after the reference edge).
  On the generator alone the copy reached only 0.80 V at ss (the switch gate 0.91 V), so the
  4 um pull-down on `track` is slow, and the first hold came after the second.
- The four extra switches on `sa` and `sb` lowered the tank from 6.2054 to 6.1602 GHz.

On the generator alone (tank nodes at rest) the copy's swing cleared the hold switches'
threshold only at ff. There the two holds came 4.0 and 9.7 ps after the window's centre, a mean
of +6.9 ps. A 16 um pull-down on `track` brought the track gate's fall to 55, 33 and 20 ps after
the copy's rise at ss, tt and ff (half-swing crossings).

The scheme needs a copy that swings well above the hold switches' threshold at ss, and a first
hold as direct as the second. The weak gate drive of the branch (doc/failures/inj-branch-strength.md)
is the first cause at ss.
