# Divider bench started late

Seen: with `uic` and a ramped supply, the CMOS I clock appeared only after 7 to 9 ns at ss
(chain bench), because the divider sat in its symmetric state until numerical noise grew.

Cause: with the tails off at time zero, both latch outputs rose to VDD and the imbalance set by
the initial condition was lost. The coupling capacitors also started far from their bias.

Fix: the bench now solves the operating point with the initial conditions held (a 10 Gohm shunt
on every node was needed for it to converge), and the clocks run from about 2 ns.
