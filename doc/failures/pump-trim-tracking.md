# Trim step drifting with temperature

## What was seen
With one 0.15u/5.5u device a unit, the trim step was 146 nA at tt, 114 nA at
ss and 230 nA at ff, so the full trim moved the feedback edge by 61 ps at ss
and 153 ps at ff instead of about 90 ps. At ss the range no longer spanned
half an oscillator period.

## Cause
The unit's gate sits on the same `ib` as the 0.5 um pump mirrors, but a 5.5 um
device has a different threshold from a 0.5 um one. In weak inversion the
current ratio goes as the exponential of that difference over the thermal
voltage, so it changes with temperature.

## Fix
A unit is now eight 0.3u/0.5u devices in series, which behaves like the
mirrors. The step is 146 nA, 153 nA and 170 nA at tt, ss and ff, and the full
trim moves the feedback edge by 86 ps, 85 ps and 105 ps.

## Run
The `pump` bench at tt, ss and ff, before and after the change.
