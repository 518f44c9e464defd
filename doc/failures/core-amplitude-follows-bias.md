# vco_core: amplitude follows the constant-gm bias

## Seen
The tank's differential peak followed the bias: 0.54 V at ss -40 C against the 0.8 V floor and
1.14 to 1.23 V at ff 105 C 1.14 V (design review, row R34, crossings on the schematic core). In
scratch runs of the vco bench's deck on the extracted core (band 1, vctl 0.6 V) it was 0.51 V
at ss_cold, squegging between 0.11 and 0.66 V, and 1.07 V at ff_hot (`scr_ss_cold_b1_0.6_0`,
`scr_ff_hot_b1_0.6_0` under build/work).

## Cause
The core's mirror took the bias cell's `ib_vco` directly, and that constant-gm current runs from
31.7 uA at ss_cold to 75.9 uA at ff_hot (operating points of the schematic bias cell). The tank
itself needs nearly the same current everywhere: over the corners and crossings the settled
amplitude per microampere of tail input was 0.0164 to 0.019 V.

## Fix
A tail reference cell, `tail_ref`, now sits between `ib_vco` and the core's `ib` port
(doc/vco_sizing.md, section "Tail reference"). Its output is Vgs/R of a weak-inversion NMOS plus
3/8 of the constant-gm input, 46 to 63 uA over the corners and crossings against 32 to 76 uA.
Every deck that instantiates the core takes it:

```
xtref ib_vco ib_tail vdd vss tail_ref
xcore pp pn sp sn sct vctl band vmid ib_tail vdd vss vco_core
```

The vco bench on the extracted core (tail capacitor 0.6 pF) gives, over both bands' sweeps:

| Corner | amp_diff_v | amp_max_v | Run |
|---|---|---|---|
| tt | 0.888 | 1.015 | `core_vco_tt` |
| ss | 0.754 | 0.849 | `core_vco_ss` |
| ff | 1.024 | 1.165 | `core_vco_ff` |
| ss_cold | 0.764 | 0.879 | `cross-ss_cold-vco` |
| ff_hot | 0.965 | 1.061 | `cross-ff_hot-vco` |
| ff_wcs | 0.818 | 0.941 | `cross-ff_wcs-vco` |
| ss_bcs | 0.935 | 1.036 | `cross-ss_bcs-vco` |

The crossings ran through `benches/crossings.py vco`.

## Still out
The window is 0.8 to 1.1 V, so ss misses its floor by 0.05 V, ss_cold by 0.04 V, and ff its
ceiling by 0.07 V. The
spread of 1.55 between them has three parts of similar size: the rppd corner (wcs at ss, bcs at
ff) moves Vgs/R by about 10 % each way, the tank gives about 20 % more amplitude per microampere
at ff (cold, 1.26 V) than at ss (hot, 1.14 V), and the amplitude changes by 13 to 14 % over
the two bands' vctl sweeps. An open-loop reference cannot absorb all three. A slow amplitude loop (a peak
detector against a replica, setting the tail mirror) would, and it needs benches that settle for
several of its time constants before they read the amplitude.

A higher class-C gate bias narrows the spread. In scratch runs with the lift resistor at 14 um
instead of 8 um (band 0 at each corner's extreme vctl) the amplitude was 0.80 V at ss and 1.14 V
at ff, against 0.76 and 1.16 V, because the pair starts harder at ss and limits earlier at ff.
It also lifts the gates' peaks, and at ff the gate-drain stress margin is only 0.027 V, so this
was not taken. The stress was not read in those runs.
