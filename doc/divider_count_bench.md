# Count bench

The count bench (`benches/count.py`, deck `benches/count_top.sp`) checks that the divide-by-2 and
the stages after it divide from power-up, whatever the oscillator's band and V_Ctrl. It runs the
whole IP (`bacrys_top`, the extracted core and every other block as its schematic) from a 1 ns
supply ramp, with the logic's outputs held as in the band count: injection, the sampler, the pump
and park off, the feedback held and the gates open. The 200 MHz reference runs from 1 ns through
its source resistor with 50 ps edges, V_Ctrl is held by a source, and the PHY and logic loads are
those of the loop bench.

A small imbalance on the tank at the start stands in for the noise that starts the oscillator in
silicon, and the divider gets none. Band 0 is parked at mid-rail from power-up. At 42 ns band 1 is
selected, and V_Ctrl steps to 0.2, 0.35, 0.5 and 0.65 V, 3 ns a step. The bench makes the run
twice side by side, once with the corner's models and once with the kit's mismatch models at seed
1, which it writes from the corner's header (`header_seed1.spice` in the run folder).

From 36 ns to the end, `measure divide --either` counts the tank's cycles in every period of the
divide-by-2's CML outputs (`ip - in`, `qp - qn`), the I and Q clocks (`cki`, `ckq`), the gated
clocks (`gki`, `gkq`) and the logic clock (`lclk`). A period is wrong when it does not hold 2 (64
for the logic clock), and a stall at the start or the end of the window is wrong too. The bench
prints each run's count as `wrong_nominal` and `wrong_seed1`, and their sum as `wrong`. The count
starts at 36 ns because at ss the tank reached half a volt only 30 to 32 ns after the supply ramp,
while the bias cell came up (the full sweep at ss by hand on the extracted core, run folder
`build/work/count_ss_new`), and the logic holds BIAS for 20 logic cycles after reset anyway.

| Row | Figure | Limit | Where |
|---|---|---|---|
| divider_count | `count.wrong` | at most 0 | ff at 105 C (1.26 V, low-resistance passives, winding Q of 12) |

The row holds the fast and hot crossing at the high supply, because no signoff corner reaches it
and the divide-by-2 once rested balanced there (doc/failures/div2-balanced-ff-hot.md). You can
run the bench by hand at any corner, for example
`RUN=count_ff_hot CORNER=ff TEMP=105 /usr/bin/python3 benches/count.py`.

## Full sweep

`make count-sweep` (outside CI) runs the bench with `COUNT_SWEEP=full` and `COUNT_SEEDS=1,2,3` at
the three signoff corners and at five crossings: ss at -40 C, ff at 105 C at 1.14 and 1.26 V, ff
with high-resistance passives and ss with low-resistance passives. After band 0 at mid-rail, band
1 and then band 0 step over V_Ctrl from 0 to VDD and back in eighths of VDD, 3 ns a step, and
each condition runs without mismatch and with the three seeds. Its table is
doc/divider_count.md.

## CPU

The row's two runs took 6.8 and 8.6 minutes of ngspice CPU in the clean-clone CI runs here of
commits 6ba7ce6 and 3e72d1f, and 5.3 minutes by hand on an idle machine. The full sweep took 19.3
to 21.1 minutes for the four runs of each condition (doc/divider_count.md gives each).
