# Injection fit found no locked phase at tt

## Seen
The loop bench's first injection fit ran the oscillator at the V_Ctrl where it runs at exactly
32 f_ref and started the reference at 6 ns. Over six reference cycles the tank's phase at the
reference edge went 0.03, 0.20, 0.08, 0.41, 0.19, 0.48 cycles (modulo a half cycle) and never
settled, so no beta could be fitted.

## Cause
While the switch of the first-cut pulse generator is on, its two 0.79 pF coupling capacitors sit
across the tank, so each pulse retards the tank by a nearly fixed phase (about 1 rad at tt)
besides pulling it toward the zero crossing. The lock range therefore lies well above the
injection-off frequency at tt, which is also why the `inj` bench measures 4.4 MHz of hold range
at ss.

## Fix
Not fixed in the circuit yet. The settling run now closes the tracking loop with injection off,
and injection acts in the ten-cycle transistor run only, whose jitter row shows the retard. The
pulse generator needs a smaller or differently placed switch, and the phase model a retard term,
before the settling run can include injection.
