# Oscillator band 1 tuned the wrong way

Seen: in the first core, whose bank was sg13_lv_pmos varactors (W = 2 um, L = 0.5 um, ng = 4,
rfmode = 1) with well and S/D on vctl, band 0 tuned down from 7.01 to 6.49 GHz as vctl rose,
but band 1 also fell, from 7.50 to 7.33 GHz, although the 1 GHz C-V predicts a rise
(transient point runs at tt, L_P = L_S = 4 nH, vctl = 0.15, 0.6 and 1.05 V).

Cause: at 6.3 GHz the kit's RF model (PSP with NQS) gives the accumulation branch a Q of about 1
and only 3.6 to 5 fF where the 1 GHz sweep showed 15 fF. Only the inversion branch, fed from the
S/D, tunes at the oscillation frequency. The 0.8 V swing on the secondary also carried the
gates into inversion for part of each cycle in band 1.

Fix: every varactor works in inversion and no well or bulk sits below its gate's DC level. Band
0 is tuned by PMOS with S/D on vctl and well on vdd, band 1 by NMOS with S/D on vctl, and a PMOS
group on vdd sets the band offset. L is 0.18 um, where the inversion Q is 20 to 40 at 6.3 GHz
(AC sweep of the wired groups at tt). L_S was lowered to a quarter of L_P to cut the secondary
swing. The next transient runs gave opposite gain signs in the two bands.
