# Loop bench over the reference at tt: what misses

## Seen
`make loop-sweep` on commit 0fd8e4d ran the loop bench at tt at 192, 194, 196, 198 and 200 MHz
on the extracted core (doc/loop_sweep.md), with the sampler's sweep run at the reference's own
rate (doc/failures/inj-sampler-rate.md). It shared the 8 cores with a clean-clone CI run, so its
wall times (68 to 85 minutes a point) say little; its CPU times are each run's own. No run
stopped. The settling run's "Timestep too small" at node cp_en, seen once before at a reference
inside the range, did not come back. Every run's lock_err is within 5 ps (0.31 to 0.99 ps) and
every settling run settled (drift 0.003 to 1.45 ps). These miss:
- half_rate_count at every point (7 to 9 edges against 16), tr_fb_cycles 53 to 60 against 32,
  and dj 9.3 to 179.3 ps against 4 ps.
- cycle_count at 192 MHz (29) and 200 MHz (27).
- The sampler's error, +2.4 to +14.0 ps at 194, 196 and 200 MHz and -4.7 ps at 192 MHz, against the
  plan's 1.5 ps (open item inj-sampler).
- At 198 MHz the sampler's first sweep read 001111110, so the bench found no single flip, took
  the error from its clock (+28.4 ps), reported the polarity check as 0 and wrote the clock into
  the model as its instant.

At 196 MHz the first guess took band 1, the model's logic took band 0, and the bench made the
band's runs again in band 0 before it went on (doc/failures/loop-band-mismatch.md). The band 1
sampler sweep there read 001111110 as well and was dropped with the other band 1 runs.

## Cause
The counts and dj come from the divider losing edges under the 94 ps pulse
(doc/failures/loop-half-rate-count.md), so the transistor runs measure an unlocked loop: the
pump moves -284 to +194 fC a cycle on average from the fourth cycle on, against 0.2 fC.

The sampler reads the sign of the tank's differential voltage, which turns every half period
(79 ps at 198 MHz). Past the end of the free run that placed them, the tank's crossings
slipped by about 4.5 ps a read from its extrapolation, so the first sweep's nine reads spanned 108 ps rather
than 72 ps, more than half a period, and caught the sign change after the sampler's flip as well
as the flip itself (at -5.9 ps and +74.4 ps from the zero, 80 ps apart).

## Fix
The bench now takes the flip nearest the zero where a sweep flips twice half a period apart, and
calls flips spaced otherwise no flip (commit 73c79f6). The 198 MHz run's first sweep, read
again from its own log with the mended code, gives -5.9 ps with the polarity check 1; its
second sweep was not run and the sweep was not run again after the mend, so doc/loop_sweep.md
still shows the bench's figure of that run. Read the same way, every other first and second
sweep of the sweep and of the CI run of commit 0fd8e4d gives the figure that its bench printed,
to within 0.02 ps. The counts and dj wait for the short pulse and the divider that counts
through it.
