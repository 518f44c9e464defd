# Ideal branch: neither core holds +-10 or +-20 MHz

## Seen
The ideal-branch study (doc/ideal_branch_study.md, `make study-ideal-branch`, outside CI) runs
the inj bench's hold runs at ss with qw = 12 and band 0, with the product's switch replaced by an
ideal 40 Ohm switch closed for a flat 36 ps once a reference period. No run held, on either core:

| Core, V_Ctrl | +20 MHz | +10 MHz | -10 MHz | -20 MHz |
|---|---|---|---|---|
| commit d852025, 0.570 V | slips in period 10, +5.71 ps a period | slips in period 13, +1.33 | still moving -0.37 after 60 periods | -1.29, not slowing |
| knee bank (f4b7858), 0.570 V | slips in period 15, +10.84 | slips in period 19, +4.07 | -0.67, not slowing | -1.39, slowing too little |
| knee bank (f4b7858), 0.511 V | slips in period 10, +5.88 | +1.91, not slowing | -3.29, not slowing | -1.73, not slowing |

0.511 V is where the vco bench at ss put 6.144 GHz in band 0, with a conversion of +0.349 MHz
per %. At mid-rail (0.570 V) band 0's conversion is about +0.65 MHz per % at ss, since it rises
by about 5 MHz per % per volt past the lock point (doc/failures/core-ampm.md).

## By how much +20 MHz is missed
+20 MHz asks for 0.64 rad of advance each reference period (2 pi x 20 MHz / 195.4 MHz). The
knee-bank core at its lock point walked +5.88 ps a period toward the slip, 0.23 rad a period
at 6.25 GHz, so the branch gave about 0.41 rad of the 0.64. The transformer-tank scan of the
plan, at 40 Ohm and 36 ps, gives +0.72 rad at 0.3 MHz per % and +0.54 rad at 0.6 MHz per %, so
about +0.69 rad at the measured +0.35 MHz per %, more than +20 MHz needs. The transistor runs
therefore fall short of the scan by about 0.28 rad a period at this conversion.

## Cause
Not found. The retard side fails as well (-10 and -20 MHz walk without slowing at 0.511 V). The
conversion alone does not explain that, because with a positive conversion the energy that a
pulse takes already retards the tank, which should make that side the easier one. The runs start from the kicked tank and count from their ninth
period, so a slow pull-in over 20 periods is one candidate; the 40 Ohm branch across the primary
at ss with the knee bank's added secondary capacitance is another.

## Fix needed
Run the study's hold runs from the lock point that the ideal branch's own phase response
predicts, as the inj bench now does for the product's branch, and for 60 periods, before the
branch is built to this budget. Not done.
