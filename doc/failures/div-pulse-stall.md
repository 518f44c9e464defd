# Divider bench: the CML divide-by-2 stops after each pulse

## Seen
The divider bench at tt (`signoff sim signoff/bacrys.toml divider --corner tt`, extracted core,
every other cell its schematic) gave `lost_edges` 107 against at most 0. The tank ran free at
6.3995 GHz (band 1, V_Ctrl 0.7451 V), the gate pulse was 104.7 to 106.8 ps wide at half supply,
and the restoring zero sat 105.2 ps after the tank's rising crossing. Each of the 16 positions
within a quarter period of the zero lost 5 to 8 edges of the CMOS I clock, and the 8 positions
beyond lost 5 to 8 each (`lost_edges_outside` 53). No position gained an edge. The run without a
pulse counted 20 I clock edges over 40 tank cycles, a slip of 0.

At ss (the same command with `--corner ss`) the figure was 185. The tank ran free at 6.3994 GHz
(V_Ctrl 0.6591 V), the gate pulse was 121.0 to 123.0 ps wide, and the zero sat 87.3 ps after the
rising crossing. Each position within the quarter period lost 10 to 13 of the 20 edges that the
count expected, and each beyond lost 10 to 13 (`lost_edges_outside` 84). In the run nearest the
zero the I clock sat high from 14.6 to 17.4 ns after a pulse at 14.24 ns, ran for two cycles,
then sat low from 18.0 to 18.7 ns, and the count's window ended at 18.9 ns. That window is
shorter than the divider's recovery at ss, so 185 is a lower bound.

One pulse at the zero was run again with the divider's outputs written (the bench's first
version, with the pulse 6 ns after the tank's kick, deck `build/work/div_diag/diag_pulse.sp`,
a slip of -6). The pulse started at 6.31 ns. The tank's differential peak fell from 0.71 V to
0.16 V within 0.2 ns, came back to 0.3 V by 7.2 ns and 0.8 V by 7.9 ns, and overshot to 1.20 V
at 8.5 ns. The divider's I output, 0.31 V differential before the pulse, decayed to 4 mV by
7.2 ns and stayed at 1 mV from 7.4 to 7.8 ns while the tank swung 0.4 to 0.8 V. From 8.0 ns it
grew by about a factor of two every 0.1 ns and was back to full swing at 8.7 ns. The I clock sat
high from 6.9 to 8.6 ns, and the Q output and clock behaved alike.

## Cause
The 94 ps pulse of the present generator (about 105 ps at the gate in these runs) empties the
tank, as in the whole-IP runs of the loop bench. With the clock swing gone, both latches of the
divide-by-2 fall to their balanced point, and once the tank is back they must regenerate from a
millivolt, which takes about 0.7 ns after the tank has passed 0.8 V. The divider is therefore
silent for about 1.7 ns after every pulse wherever the pulse sits.

## Fix
Not made. The short pulse of the pulse generator's redesign takes at most 30 % of the tank's
energy, so the divider's clock no longer collapses. The divider's own recovery from a collapsed
clock has not been looked into. Until then the row divider_through_pulse fails at tt with 107 and at ss with 185. The ff corner
was not run.

## With the split-driver pulse and the tail reference

The bench was run again by hand on the merged design (commit 20e42df with the split-driver pulse
of about 40 ps of conduction, the tail reference and the 0.6 pF tail capacitor, extracted core,
200 MHz, band 1). It lost no edge at the 16 positions at tt, 48 at ss (2 to 4 at every
position) and 2 at ff (one position, 44 ps after the zero), and 6, 38 and 8 over the 8 positions
beyond. The pulse at ss still takes about 48 % of the energy at the zero (PRC runs by hand,
doc/inj_sizing.md), and a weaker pulse at ss is the next fix. With the tank settled 2.5 ns
after the kick, the bench now starts its pulses at 7 ns, and a corner takes 16 to 19 minutes of
ngspice CPU over 36 runs.
