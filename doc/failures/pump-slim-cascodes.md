# Uncascoded pump mirrors in the reduced pump

## What was seen
The first reduced pump dropped every cascode and ran the mirrors on 2 um long
fingers instead. In the static run of the `pump` bench at tt the compliance
window shrank to 0.35 V to 1.07 V, UP and DN came out at 165 uA and 148 uA
(10.7 % apart), and the trim step was 175 nA. Once the mirrors were cascoded
again, the trim units, which still had no cascode, gave a step of 186 nA.

## Cause
The kit's lv NMOS in weak inversion loses about 3.5 % of its current for every
100 mV less drain voltage, even at L = 2 um (a DC sweep of one 0.6u/2u finger at
tt). A longer channel does not replace the cascode. The trim units sat at about
0.6 V while the cascoded input diode sat near 0.15 V, which put the step 20 %
high.

## Fix
The input diode, the sink, the PMOS bias leg and the source are cascoded as
before, with the cascode gates fed from rppd resistors into diodes. The trim
units share one cascode (NMOS 4u/0.5u) between the enable switch and the
direction switches. The window is 0.105 V to 1.03 V and the step 153 nA at tt.

## Run
Static part of the `pump` bench at tt, before and after each change, and a DC
sweep of one NMOS finger at tt (scratch deck).
