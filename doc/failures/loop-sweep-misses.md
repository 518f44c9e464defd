# Loop bench over the reference at tt: what misses

## Seen
`make loop-sweep` on commit 6768d64 ran the loop bench at tt at 192, 194, 196, 198 and 200 MHz
on the extracted core (doc/loop_sweep.md). At that commit the model's sampler instant was the
point where the sampler's reading flips, as it is now, but the logic's trim search has since
been changed (doc/failures/logic-search-settle-tail.md), which can move the model's equilibrium
and so the transistor runs' start, and the sweep was not run again after that change. No run stopped. The settling run's "Timestep too
small" at node cp_en, seen once before at a reference inside the range, did not come back at
these five points, whose settling runs started from the model's band. Every run's lock_err is
within 5 ps (0.15 to 4.12 ps). These miss:
- half_rate_count at every point (7 to 9 edges against 16), tr_fb_cycles 53 to 60 against 32,
  and dj 7.0 to 131.3 ps.
- cycle_count at 200 MHz (28).
- The sampler at 192 and 198 MHz. Its readings over the sweep were 1011111111111, so there is
  no single flip, the error is taken from its clock (+84.9 and +19.7 ps) and the polarity check
  reads 0.
- At 198 MHz the settling run had not settled (settle_drift_ps 6.18, lock_err 4.12 ps), since
  the model's equilibrium took the sampler's clock as its instant there.

At 196 MHz the first guess took band 1, the model's logic took band 0, and the bench made the
band's runs again in band 0 before it went on (doc/failures/loop-band-mismatch.md).

## Cause
The counts and dj come from the divider losing edges under the 94 ps pulse
(doc/failures/loop-half-rate-count.md), so the transistor runs measure an unlocked loop: the
pump moves -249 to +200 fC a cycle from the fourth cycle on, against 0.2 fC. The sampler's
reading is the same fault recorded in the open item inj-sampler, whose cause is not found.

## Fix
None in this step. Both wait for the short pulse and the held envelope, after which the sampler
is checked again and, if it still misses by more than 3 ps, read differentially.
