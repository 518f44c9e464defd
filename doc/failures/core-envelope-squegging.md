# vco_core: envelope ring after start-up and after a hit

## Seen
After a hard hit the tank envelope overshot to 1.2 to 1.3 times its settled value and rang with
a period of about 3.5 ns, which the phase response turned into retard (design review, rows R43
and R44). The same ring followed start-up. In scratch runs of the vco bench's deck on the
extracted core (band 1, vctl 0.6 V, 12 ns, tail fed from the bias cell's 50 uA), the envelope
swung between 0.60 and 1.01 V at tt and between 0.11 and 0.66 V at ss_cold, and was still
swinging at 12 ns (runs `scr_tt_b1_0.6_0` and `scr_ss_cold_b1_0.6_0` under build/work).

## Cause
The 2.4 pF tail capacitor and the gate bias feeds store charge over many cycles. When the
amplitude rises the pair's gates are pumped below their bias and the tail node holds, so the pair
cuts off for several cycles and the tank decays before the current comes back. This is
squegging, and it is strongest where the tail current is low, which is why ss_cold collapsed
first. A larger tail current hid it (40 uA more at ss_cold gave a settled 1.2 V), but the
amplitude then rose out of its window.

## Fix
The tail capacitor is cut to 0.6 pF (20 by 20 um, drawn at the top of the old capacitor's
place, with the vss strap lengthened to its top plate), and the tail current now comes from the
tail reference (doc/failures/core-amplitude-follows-bias.md). In the same scratch deck with both
changes the start-up envelope falls monotonically from its initial 1.8 V and settles within 2 %
by about 2 ns at tt, ss_cold and ff_hot, with no ring. These were scratch runs whose folders
were reused by the later ones, so they are not kept. The vco bench runs of the tables in
doc/failures/core-amplitude-follows-bias.md read the same settled amplitude.

A hit was tried in that scratch deck with a kit NMOS switch (40 um) across pp and pn, driven by a
120 ps pulse from an ideal source (scratch, not a committed bench). At tt the envelope dropped from 0.95 to 0.87 V and was back at
0.93 V (within 2 %) 0.7 ns after the pulse, without overshoot. This switch is not the injection
path, so the recovery after a real injection pulse still has to be read from the phase response
runs, which were not run with this core.
