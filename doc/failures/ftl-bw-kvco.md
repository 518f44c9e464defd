# Tracking loop: bandwidth above 3 MHz where the oscillator is steepest

## Seen
In the clean-clone CI run of commit 4e91cdc the blocks bench (the C++ model at the bench's own
block runs, schematic) read the tracking loop's bandwidth as 3.02 MHz at tt and 192 MHz and
3.19 MHz at ss and 192 MHz, against at most 3 MHz; the other four points read 2.77 to 2.94 MHz,
with phase margins of 59.0 to 64.5 degrees.

## Cause
The pump and filter were sized for an oscillator gain of 300 to 600 MHz/V; the core gives 575 to
821 MHz/V at the lock points. The product of pump current and zero resistor also moves with the
corner: the beta-multiplier's current rises at ss while the rppd resistor is 12 % higher there
(I_cp times R is 1.09 V at ss, 0.90 V at tt and 0.77 V at ff), so ss at 192 MHz, where band 0 is
steep, is the worst point.

## First attempt: a smaller zero resistor
The zero resistor drawn 2u x 46.9u (6.1 kOhm at tt) instead of 2u x 53.9u. The model's
`loopgain` on the six loop points' parameter files of that CI run, with R scaled by 0.87, read
2.49 to 2.88 MHz and 62.4 to 65.4 degrees, and the blocks bench at ss and 192 MHz read 2.885 MHz
(run here by hand with `signoff sim`). It was dropped because the logic bench, which takes the
filter from the cell and keeps its nominal oscillator gain of 345 MHz/V (a loop of 1.45 MHz),
then ended one case (first band wrong by 20 MHz at 192 MHz) 2.04 ps from the null against 2 ps:
the trim search's last trial read 15 of 16 samples late at a position that read 0 of 16 with
7 kOhm. At 6.2 kOhm and above the logic bench had no failure; at 5.8 kOhm three cases failed.

## Fix
The bias cell's pump mirror has seven fingers instead of eight (43.75 uA, about 110 uA of I_cp at
tt), and the filter keeps 7 kOhm. The trim units are fingers of the pump's input diode, so the
trim step stays the same share of I_cp and the trim search's steps do not move. The model's
`loopgain`, `lock` and `relock` on the six loop parameter files of the CI run of 4e91cdc with
I_cp, the trim unit and the coincident charge scaled by 7/8 read 2.47 to 2.85 MHz, 60.7 to 65.1
degrees, 7.16 to 7.83 us and 1.06 to 1.43 us. The figures of the runs after the change are in the
README: the clean-clone CI run of commit 41b00ea read 2.47 to 2.85 MHz, 60.7 to 65.1 degrees,
7.17 to 7.83 us and 1.06 to 1.40 us (blocks bench, schematic), and I_cp of 113, 123 and 109 uA at
tt, ss and ff (pump bench).

## Not held
The pump delivers more charge than I_cp for a small phase error. A walk run here by hand at tt
(feedback stepped by 20 ps a cycle from coincident edges, V_Ctrl held at mid-rail, eight mirror
fingers) gave 1.44 times I_cp for the first 20 ps late and 1.30 times for the first 20 ps early,
falling to 0.93 to 0.95 times beyond 150 ps. The blocks bench now prints the same gain from its
own walks at the lock point (`pfd_gain`) and the linear loop with I_cp scaled by it: in the
clean-clone CI run of commit 3586a32 the gain is 1.18 to 1.39 and that loop crosses over at 2.98
to 3.48 MHz with 58.4 to 63.5 degrees (schematic, model at the bench's block runs). The model's
pump delivers I_cp at every width, so ftl_bw is met for the model's pump and not for the
transistors' small-signal gain at five of the six points. This stands as an open item
(pump-gain); holding the gain in the model's pump and sizing the loop for it is the next step.

## With the tail reference

In the clean-clone CI run here of commit 2c69e4b (extracted core with the tail reference), the
blocks bench read ftl_bw 3.1406 MHz at ss 200 MHz against 3 MHz, and 1.89 to 2.59 MHz at the
other points. The vco bench of that run gave 673 MHz/V at 6.400 GHz at ss. The row stands in
signoff/pending. The pump's mirror was not changed again, because a smaller I_cp lowers the
bandwidth at every other point as well, and those points have 0.4 to 1.1 MHz of margin to the 1 MHz floor.
