# inj_pulse: the branch across the tank is 18 times its 40 Ohm at ss

## Seen
The phase response's run with a pulse at the restoring zero now prints the switch's resistance
from its conductance (`switch_on_ohm` at its lowest, `switch_mean_ohm` over the conduction
window) and the branch with the two couplers in series (`branch_on_ohm`). The budget is a branch
of at most 40 Ohm at ss. By hand on commit c93e1ef (`prc.measure` at band 0, mid-rail V_Ctrl and
80 steps a tank cycle, extracted core, runs `prcchk_ss`, `prcchk_tt` and `prcchk_ff` under
build/work):

| Corner | branch_on_ohm | switch_mean_ohm | Couplers (Ohm) | Conduction (ps) | Slope | Peaks (rad) | Energy at the zero |
|---|---|---|---|---|---|---|---|
| ss | 727.5 | 1138 | 10.3 | 43.9 to 45.5 | 0.210 | +0.095, -0.514 | 37.7 % |
| tt | 424.2 | 882 | 11.3 | 39.0 to 41.0 | 0.378 | +0.146, -0.612 | 24.3 % |
| ff | 231.0 | 571 | 12.7 | 40.3 to 40.9 | 0.447 | +0.187, -0.802 | 17.0 % |

The couplers cost 10 to 13 Ohm. The switch is the whole gap.

## Cause
At ss the gate reaches only 0.955 V in its window (the generator alone, tank nodes at rest), while
the switch conducts only above vb + V_th, 0.39 + 0.48 V. So the switch barely turns on. With its
gate held at VDD the 20 um switch would still be 170 Ohm at ss (DC, source and drain at 0.4 V).
At 1.45 V on the gate it would be 57 Ohm.

At ss the gate takes 37 ps from nup's fall to reach mid-rail through the series pull-up, most of
the window, so the window and the gate's height trade against each other. A split driver twice as strong reached 1.05 V but
conducted for 73 ps. Loading the reference path to bring that back to 51 ps took the gate back
to 0.98 V.

Width is no way out either. Every 10 um of switch lowers the oscillator by about 52 MHz (6.205
to 6.153 GHz at ss for 20 to 30 um), and range_high keeps 108 to 122 MHz of margin, so the
present core allows about 35 um. Lowering vb is bounded by the switch-side nodes' -0.2 V floor,
and the free run at ss already reaches -0.1 V.

## Attempt: a bootstrapped gate (scratch, not in the product)
A bootstrapped driver was built in scratch copies of the cell. Its reservoir (cap_cmim 37 um
square to ground, kicked through 23 um square) is lifted about 2.5 ns ahead of the pulse and
released on the delayed edge, so the kick's timing is not critical. The last stage is a single
inverter powered from the reservoir, and the NAND that fires it is powered from the reservoir
too, so the pull-up is fully off between pulses. The level comes from the capacitor ratio and
scales with VDD: 1.43 V at ss and 1.56 V at ff. The switch is 30 um. The sampler's copy is built
the same way at half scale.

With the generator alone:

| Corner | Window (ps) | Gate top (V) |
|---|---|---|
| ss | 43.4 | 1.263 |
| tt | 40.9 | 1.399 |
| ff | 40.3 | 1.485 |
| ff_hot | 49.8 | 1.332 |
| ss_cold | no pulse | 0.327 |

The product's cell does not conduct at ss_cold either (doc/crossings.md).

With the tank at ss (`benches/prc.py` on the scratch cell), the branch fell from 727.5 to
110.5 Ohm, still above 40. The phase response became a near reset. Its peaks were +2.32 and
-2.00 rad, with the curve wrapping through pi between positions 81 and 91 ps.

The bench's method failed on that curve. The positions go two to a run, and each second pulse
lands where the first has moved the tank, which here was by up to 2.4 rad (62 ps). That left 58 ps
of the period unsampled around the restoring zero. The zero found between the samples (slope
0.14) is an interpolation. The run with a pulse there read -0.54 rad and 69 % of the energy taken.

The inj bench on the scratch cell at ss with qw = 12 gave a branch of 138.0 Ohm. The curve was
the same, from +2.40 to -1.85 rad, and the pulse at the interpolated zero took 69 % of the energy.
Its hold search is the fifth recorded attempt at inj_hold. From the peaks it predicted 73.5 MHz
above and 56.5 MHz below, and it tried +29.4 to +80.8 MHz and -22.6 to -62.2 MHz. None held. The
last four periods spread by 9.5 ps at -22.6 MHz and by 63 to 123 ps elsewhere, against 3 ps.
The same lock run at four more detunings, by hand, held -10 MHz (1.65 ps of spread) but not
+10 MHz (18.5 ps), +20 MHz (69.2 ps) or -20 MHz (5.1 ps). So the row reads 0 MHz again, and the
positive side, which the advance must hold, is the one that fails. The switch-side nodes fell
to -0.60 V in those runs.

The plan's transformer-tank scan with the measured figures (45 ps, conversion 0.88 MHz per % at
ss, the design note's split with C_p 61.4 fF, envelope gain 0.5) gives:

| R_on (Ohm) | Advance (rad) | Retard (rad) | Slope | Energy at the zero |
|---|---|---|---|---|
| 727 | +0.02 | -0.19 | 0.15 | 23 % |
| 138 | +0.16 | -1.01 | 0.59 | 38 % |
| 110 | +0.20 | -1.29 | 0.68 | 40 % |
| 40 | +2.28 | -2.60 | 1.09 | 42 % |

The transistors at 110 to 138 Ohm gave peaks like the scan's 40 Ohm row. Two differences were
not separated. The printed branch comes from the run at the interpolated zero, which sits off
the true zero, and the scratch window was 46 to 52 ps against the scan's 45 ps.

The scratch cell is not in the product for these reasons:
- The window at ss is steep in the sizes. For example, 7.5 um in place of 6.5 um on the delayed
  edge's last inverter gives 50 ps.
- The window at ss_cold is lost. The reference path and the delayed path move 29 ps apart
  between ss and ss_cold.
- The energy taken at the zero (69 %) is more than twice the 30 % budget, and the divide-by-2
  already stalls at ss after pulses that take 48 % (doc/failures/gate-ss-pulse-stall.md).
- The phase response's positions need one pulse a run, or second pulses placed by the measured
  shift, before the loop can take such a curve.

## Fix needed
The branch needs a gate above VDD and a window that tracks the corners. Both must be built
together with three other changes:
- the core's conversion at its budget, so that the energy a strong pulse takes does not come
  back as retard (doc/failures/core-ampm.md);
- a core with room for a wider switch;
- the phase response's positions placed one pulse to a run where the curve is strong.

The printed figures stand in the open item inj-branch.
