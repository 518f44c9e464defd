# Loop bench: the settling run smeared the phase response and started injection late

## Seen
The clean-clone CI run of commit 936afa1 failed rows lock_tt and lock: `lock_err_ps` read
61.286 at tt and 192 MHz against at most 5 ps (extracted core). The loop bench at that point,
run here through `signoff sim` on the same commit, read the same 61.286 ps. Its settling deck,
run on to 1.6 us, showed a relaxation cycle: the feedback sat near -90 ps from the reference
while V_Ctrl climbed from 0.5908 to 0.6026 V over cycles 64 to 144, then slipped by one
oscillator cycle to +64 ps near cycle 150, after which V_Ctrl fell from 0.5868 to 0.5704 V by
cycle 304 with the feedback creeping from +64 to +37 ps.

## Cause
Two faults of the deck's phase-domain oscillator, not of the circuits:
- The table was read at the tank's moving phase while the switch gate was on. The gate is
  96.5 ps wide, 0.59 of a cycle at 6.144 GHz, so over one pulse the read ran over +-0.3 of a
  cycle about the start position, across the jump of the curve from -2.085 to +2.384 rad
  between 43.5 and 63.5 ps. The averaged curve's peaks were far lower: the first slip above came
  with V_Ctrl 7.6 mV from the lock point (about 5 MHz at -676 MHz/V), where the measured curve
  holds about 70 MHz.
- Injection came on ten reference cycles after the start, while the run starts at the model's
  injection-on equilibrium. At tt and 192 MHz that equilibrium has V_Ctrl at 0.5525 V, about
  29 MHz above 32 f_ref, held there by injection; over the 52 ns without it the tank drifted by
  about one and a half cycles, and injection caught it in another slot, where the pump's charge
  does not balance. With the first fault mended alone, the run at this point held the feedback
  near -230 ps and V_Ctrl climbed 0.4 mV a cycle, to 0.70 V at 1.6 us (spread 10.6 ps over the
  ten cycles ending at 0.8 us).

## Fix
The table is read at the pulse's start position, held over the pulse (node `xhold`, which
follows the phase with a 0.25 ns lag while the gate is off), and injection is on before the
first reference edge. The settling decks that the loop bench wrote at the six points (tt from
`signoff sim`, ss and ff from the bench run by hand; extracted core), with these lines put in and
run here for 0.8 us, read a spread of 0.958, 0.606, 0.156, 1.462, 0.188 and 0.415 ps at tt, ss
and ff at 192 and 200 MHz, and 1.03, 0.56, 0.20, 1.62, 0.30 and 0.38 ps of change in the mean
from the ten cycles before. The loop is still moving slowly at 0.8 us, and its feedback ends at
-81, -70, -8, 0, -65 and +16 ps, where the model's equilibria put it at -6.8, -90.6, -25.8,
-37.5 and -68.2 ps (none at ff and 200 MHz): the model and the transistor pump path do not
agree on the equilibrium, as the model rows already show. Run on to 1.6 us at tt and 192 MHz,
the mended deck did not slip: the feedback reached -69 ps with V_Ctrl at 0.616 V, 0.833 ps of
spread and 0.648 ps of change over the last ten cycles. No bound changed.

## In CI
The clean-clone CI run of commit 2390845 read `lock_err_ps` of 0.936, 0.418, 0.170, 1.144, 0.186
and 0.375 ps at tt, ss and ff, 192 and 200 MHz (extracted core), and rows lock_tt and lock passed.
