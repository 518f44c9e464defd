# Logic: TRIM's phase-lock window expired in the right band

## Seen
With a pump offset of -48 ps at 192 MHz (nominal parameter set, filter from its cell), the loop
model's TRIM raised `cal_fail`. The 120-cycle phase-lock window expired while the PFD's lock flag
had just come up in the right band, so the logic switched to the other band, where the window
expired again. A 135-cycle window locked in 6.44 us, but the cases with the first band wrong at
192 MHz then took 7.91 us against 8 us, and a 145-cycle window 8.01 us.

## Cause
The window ended on its count alone. A large offset slows the first phase lock, and the flag
was high but had not yet held the 16 cycles that TRIM asks for when the count ran out.

## Fix
A window that ends while the lock flag is high stays open until the flag has held for 16
cycles or falls, which adds 16 cycles at most, and only to a lock that is already coming. The
window itself stays at 120 cycles, so a wrong band still times out as before. The logic bench's
case `offset_-48ps_at_192mhz` now locks in 6.44 us, and the wrong-band cases at 192 MHz take
7.74 to 7.76 us (model, nominal parameter set).
