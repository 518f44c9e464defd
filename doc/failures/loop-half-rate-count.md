# Loop bench: the CMOS I clock loses edges under injection

## Seen
The lock run of the loop bench now counts the CMOS I clock's rising edges in each reference
period (`tr_half_count`, 16 exactly) and the tank's cycles in each feedback period
(`tr_fb_cycles`). At tt over 192 to 200 MHz (`make loop-sweep` on commit 6768d64, extracted core)
the I clock gave 7 to 9 edges in its worst period against 16, and the feedback period held 53 to
60 tank cycles against 32, while the tank itself counted 28 to 33 cycles a reference period.
The bench logs every point as a divider fault, since the tank's count does not explain the I
clock's.

## Cause
The 94 ps gate pulse empties the tank at tt: its differential peak falls from 0.85 V to 0.18 V
within 0.8 ns of each pulse and rings up to 1.30 V before it settles. The CML divide-by-2,
driven by that swing, gains and loses edges, and the TSPC chain and the feedback follow it. With
injection off the same chain counts 16. The phase response and the lock rows of the settling
run do not see this, because the settling run's dividers are a phase-domain model.

## Fix
Not made yet. The pulse generator is to be redesigned for a conduction window of 0.15 to 0.3 of
an oscillator period with at most 30 % of the tank's energy taken, and the core's envelope held
without a ring, with a `divider` bench that counts the I clock through a pulse at 16 positions
about the zero. Until then the row half_rate_count stands in `signoff/pending` with its figure.
