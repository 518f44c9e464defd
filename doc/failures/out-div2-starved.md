# div2_cml did not divide

Seen: with 6u data pairs, 4u hold pairs and the clock gates biased from the mirror, the I and Q
outputs stayed within a few millivolts of each other at tt (scratch divider bench, tank 1.0 V at
6.4 GHz).

Cause: the tail sat at 0.15 V, in triode, and the small pairs needed about 0.2 V of overdrive,
so the clock did not steer the current and the hold pair's loop gain was below one.

Fix: clock gates biased at 0.78 VDD from a rppd divider, 12u data and clock pairs, 8u hold
pairs and 560 ohm loads. The same bench then divided at tt and at ss with 0.8 V at 6.6 GHz.
