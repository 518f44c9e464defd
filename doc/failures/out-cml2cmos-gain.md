# cml2cmos stuck at the slow corner

Seen: with one self-biased inverter, one gain stage and a cross-coupled pair, the CMOS clock did
not toggle at ss (scratch divider bench, 0.8 V tank at 6.6 GHz). The first inverter's gain was
about 1.4 at 3.3 GHz.

Cause: an inverter held at its trip point at 1.14 V and 105 C runs near threshold, and the
cross-coupled pair latched the small signal.

Fix: four inverter stages of one P/N ratio before a weak cross-coupled pair, with a ratio that
centres the duty cycle at ss (2.7 here, 2.55 after the gate was revised). The same bench then
gave a rail-to-rail clock at tt, ss and ff.
