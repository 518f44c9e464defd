# Oscillator gain too high at the lock points

Seen: with the real loads, the gain at the lock points was -847 MHz/V (6.144 GHz, band 0) and
766 MHz/V (6.4 GHz, band 1), above the 600 MHz/V limit, while the ends of both bands were almost
flat (`vco` bench at tt, L_S = 1.55 nH, tail 0.83 mA).

Cause: the inversion step of the varactors is about 0.2 V wide, and the 0.26 V secondary swing
smoothed it too little. Body effect and channel length move the step by less than 0.1 V, so
groups of unlike threshold could not spread it.

Fix: the secondary swing was raised to about 0.43 V by a larger L_S (2.03 nH, bank scaled to
keep the tank frequency) and a tail of about 1 mA. The step is then spread over most of the
window, and the next `vco` run at tt gave -542 and 598 MHz/V.
