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
