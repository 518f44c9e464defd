# Corner crossings

The three signoff corners pair slow transistors with a hot, low supply and high-resistance,
high-capacitance passives (wcs), and fast transistors with a cold, high supply and
low-resistance, low-capacitance passives (bcs). The specification also asks for the crossings
that its ranges allow (1.14 to 1.26 V, -40 to 105 C, and the kit's passive corners), with each
block's shortest bench run once there, outside CI. A block that stops working or misses a figure
at a crossing has a note under doc/failures/ named `cross-<block>-<crossing>.md`.

| Name | Transistors | Passives | VDD (V) | Temperature (C) | qw | CPU (s): prc, vco, pump, divider |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | 1.14 | -40 | 10 | 1307, 564, 515, 117 (failed) |
| ff_hot | ff | bcs | 1.14 | 105 | 12 | 1263, 571, 440, 135 |
| ff_wcs | ff | wcs | 1.26 | -40 | 12 | 1406, 525 (failed), 436, 123 |
| ss_bcs | ss | bcs | 1.14 | 105 | 10 | 1314, 580, 480, 119 (failed) |

ss_cold is the ss corner taken to the cold end, at its own low supply. ff_hot is the ff corner
taken to the hot end and the low supply. ff_wcs and ss_bcs keep the supply and temperature of
the ff and ss corners and swap their passives, so that only the passives change. Every crossing
runs with fref at 200 MHz and the winding Q of the signoff corner with the same transistors.
The CPU time of a run counts the bench and every ngspice run it made. The pump's times at
ss_cold and ff_hot are those of the earlier runs by hand.

## Running the crossings

`make crossings` runs `benches/crossings.py`, which runs every (crossing, bench) pair that has
no result yet. The pump at ss_cold, ff_hot and ff_wcs counts as recorded, since it was first run
by hand (see Results). You can name crossings and benches on its command line to run only those,
and `--all` reruns pairs that already have a result, which you need after a fix. Two benches run
at once unless `--jobs` says otherwise, and each bench runs one ngspice process at a time, so by
default the driver never has more than two ngspice runs going.

For each pair the driver writes a model header and the bench's cells into its own folder,
`build/work/cross-<crossing>-<bench>`, and runs the bench there with `SIGNOFF_HEADER`,
`SIGNOFF_NETLIST`, `SIGNOFF_DIR` and `SIGNOFF_CORNER`, `_PROCESS`, `_VDD`, `_TEMP`, `_FREF` and
`_QW` pointing at it. The header takes the MOS corner from `cornerMOSlv.lib` and
`cornerMOShv.lib` and the diode corner from `cornerDIO.lib`, both as the transistors, and the
resistor, capacitor and bipolar corners from the `res_*`, `cap_*` and `hbt_*` sections. The
bench's printed output goes to `figures.txt` in that folder, and `result.txt` holds its status,
exit code, CPU time (the bench and every ngspice run it made) and commit. A bench that exits
with an error is reported as failed, and its figures are not taken as results.

| Bench | What runs | Cells |
|---|---|---|
| prc | `prc.measure` at band 0 and V_Ctrl = VDD/2, sixteen one-pulse positions one at a time at 50 steps a cycle (when these crossings were run; the positions now go two to a run), then the sampler's sweep when the curve has a restoring zero | as the `inj` bench |
| vco | `benches/vco.py`, both bands | as the `vco` bench |
| pump | `benches/pump.py` | as the `pump` bench |
| divider | `benches/blocks/run_blocks.py` with the output buffer, then the divider path | `div2_cml` to `clk_gate`, and `cml_buf` |

The divider bench drives the tank nodes from a sine source through kit resistors, with the
drive of the signoff corner that has the same transistors: 6.6 GHz and then 6.0 GHz at 0.8 V
differential peak for ss, and 6.4 GHz at 1.0 V for ff. Its gate and hold runs are not part of
the crossings. Note that it feeds the divider from a fixed 50 uA reference, which does not follow
the bias cell over the crossings.

## Results

Every figure below comes from the schematic. The runs of `benches/crossings.py` used the cells
of commit 9ef58b0, which commit 97f6e3e leaves unchanged, in the folders named above. Some of
them started after the bench scripts had gained the CPU logging of 97f6e3e, which changes no
figure. The pump at ss_cold and ff_hot comes from earlier runs by hand on the cells of commit
c09b1c6, whose folders were not kept, and the pump cells have not changed since. The pump at
ff_wcs was run again with the driver (build/work/cross-ff_wcs-pump), and it repeated the
earlier run to every digit shown here.

### Oscillator

The signoff columns come from the `vco` bench on the same cells. ff is
build/work/cross-signoff_ff-vco. ss is the run `inj-vco-ss2` given in doc/vco_sizing.md, whose
record holds only the figures shown.

| Figure | ss | ss_cold | ss_bcs | ff | ff_hot | ff_wcs |
|---|---|---|---|---|---|---|
| band 0 (GHz) | | 5.911 to 6.239 | 6.103 to 6.434 | 5.985 to 6.344 | 5.968 to 6.268 | 5.813 to 6.121 |
| band 1 (GHz) | | 6.125 to 6.436 | 6.326 to 6.644 | 6.226 to 6.573 | 6.180 to 6.462 | 6.016 to 6.308 |
| fmin_ghz | 5.960 | 5.911 | 6.103 | 5.985 | 5.968 | 5.813 |
| fmax_ghz | 6.475 | 6.436 | 6.644 | 6.573 | 6.462 | 6.308 |
| overlap_mhz | 111 | 114 | 108 | 118 | 89 | 104 |
| 6.144 GHz: band, V_Ctrl (V) | 0, 0.495 | 0, 0.523 | 0, 0.773 | 0, 0.544 | 0, 0.430 | 1, 0.755 |
| kvco_6144_mhz_v | 643 | 871 | 370 | 717 | 518 | 806 |
| 6.400 GHz: band, V_Ctrl (V) | 1, 0.733 | 1, 0.711 | 1, 0.448 | 1, 0.764 | 1, 0.838 | in neither band |
| kvco_6400_mhz_v | 546 | 442 | 460 | 695 | 457 | not measured |
| kvco_ratio | | 1.97 | 1.24 | 1.03 | 1.13 | not measured |
| cvctl_pf | | 0.42 | 0.54 | 0.51 | 0.46 | 0.61 |
| amp_diff_v, amp_max_v | 0.90, 1.00 | 0.54, 0.90 | 1.05, 1.15 | 1.06, 1.33 | 1.14, 1.23 | 0.89, 1.23 |
| vds, vgs, vgd max (V) | | 1.34, 1.38, 1.38 | 1.26, 1.51, 1.51 | 1.51, 1.65, 1.85 | 1.31, 1.56, 1.56 | 1.52, 1.63, 1.82 |
| vmax_margin_v | 0.19 | 0.27 | 0.14 | -0.20 | 0.09 | -0.17 |
| core_mw | | 0.56 | 1.08 | 0.82 | 1.25 | not measured |
| bench result | | passed | passed | passed | passed | failed |

The table above is from the schematic core fed by the bias cell's constant-gm current. The
crossings' vco runs were made again on the extracted core with the tail reference and the 0.6 pF
tail capacitor (`benches/crossings.py vco --all`, folders build/work/cross-*-vco), and again on
commit fd1e916, whose vco bench reads every run from 11.5 ns after its kick where it read from
5.5 ns, with each band's sweep in one run (doc/failures/vco-unsettled-reads.md). The figures of
that last run:

| Figure | ss_cold | ss_bcs | ff_hot | ff_wcs |
|---|---|---|---|---|
| fmin_ghz, fmax_ghz | 6.086, 6.525 | 6.139, 6.572 | 6.051, 6.465 | 6.002, 6.451 |
| overlap_mhz | 153 | 156 | 155 | 164 |
| 6.144 GHz: band, V_Ctrl (V), MHz/V | 0, 0.723, 505 | 0, 0.918, 48 | 0, 0.517, 484 | 1, 0.544, 375 |
| 6.400 GHz: band, V_Ctrl (V), MHz/V | 1, 0.592, 795 | 1, 0.583, 653 | 1, 0.845, 519 | 1, 0.916, 524 |
| amp_diff_v, amp_max_v | 0.76, 0.88 | 0.93, 1.02 | 0.96, 1.06 | 0.81, 0.94 |
| vmax_margin_v | 0.25 | 0.18 | 0.17 | 0.11 |
| ampm_6144, ampm_6400 (MHz per %) | 1.04, 0.40 | 0.30, 0.37 | 0.58, 1.11 | 0.85, 0.15 |
| core_mw | 0.70 | 0.94 | 0.90 | 0.77 |
| CPU (s) | 351 | 348 | 356 | 339 |

Against the runs read from 5.5 ns, the conversion moved by at most 0.13 MHz per % (ss_bcs at
6.400 GHz, 0.24 to 0.37) and the lock points' gains by at most 19 MHz/V (ss_bcs at 6.144 GHz, 67
to 48). The bench logs band 1 as not monotonic at ss_cold (6.5253 GHz at 0.822 V, 6.5243 at 0.990 V)
and band 0 at ff_wcs (6.0018 GHz at 0.918 V, 6.0052 at 1.110 V), both on the flat end of the band.
At ss_bcs this read puts 6.144 GHz 5 MHz above the bottom of band 0, on its flat end, with a gain
of 48 MHz/V there; the read came before the amplitude had settled, and the settled band edge is in
doc/failures/core-ss_bcs-band-edge.md.

The knee-bank core of commit f4b7858, since taken back (doc/failures/core-ampm.md, "Knee bank"),
was run at the crossings with its 3 um offset and band-1 units and the 4.22 and 1.772 nH windings
(`benches/crossings.py vco --all` on commit f4b7858, extracted core, folders
build/work/cross-*-vco). That version of the bench also fired one injection pulse after its reads
and failed at ss_cold, where the pulse took under 1 % of the amplitude, so no time constant was
read; the pulse has since been taken out of the bench. The product's core is again the one of the
table above.

| Figure | ss_cold | ss_bcs | ff_hot | ff_wcs |
|---|---|---|---|---|
| band 0, band 1 (GHz) | 6.014 to 6.274, 6.169 to 6.426 | 6.044 to 6.299, 6.212 to 6.464 | 5.927 to 6.174, 6.122 to 6.370 | 5.896 to 6.156, 6.089 to 6.354 |
| overlap_mhz | 105 | 87 | 51 | 68 |
| 6.144 GHz: band, V_Ctrl (V), MHz/V | 0, 0.594, 669 | 0, 0.583, 539 | 1, 0.426, 177 | 1, 0.619, 449 |
| 6.400 GHz: band, V_Ctrl (V), MHz/V | 1, 0.745, 320 | 1, 0.730, 454 | in neither band | in neither band |
| amp_diff_v, amp_max_v | 0.72, 0.82 | 0.88, 0.98 | 0.90, 1.00 | 0.76, 0.87 |
| vmax_margin_v | 0.26 | 0.18 | 0.20 | 0.20 |
| ampm_6144, ampm_6400 (MHz per %) | +0.359, +0.091 | +0.361, -0.322 | +0.286, not measured | +1.052, not measured |
| bench result | failed (no envelope figure) | passed | failed (6.400 GHz in neither band) | failed (the same) |
| CPU (s) | 335 | 331 | 243 | 242 |

Band 1 of that core topped out 100 MHz lower than on commit fd1e916, because 6.400 GHz was
moved to the foot of its step at the signoff corners, so ff_hot and ff_wcs lost 6.400 GHz. Its
conversion was within 0.3 MHz per % only at 6.400 GHz at ss_cold.

### Phase response

The signoff columns come from the `inj` bench run by hand at ss and ff with qw = 12 (`inj-ss2`
and `inj-ff1` in doc/inj_sizing.md), on the cells of commit 13bb3b6, before the sampler's track
switches grew. They show the trend only.

| Figure | ss | ss_cold | ss_bcs | ff | ff_hot | ff_wcs |
|---|---|---|---|---|---|---|
| free-running frequency (GHz) | 6.1661 | 6.1060 | 6.2557 | 6.1346 | 6.0662 | 5.8942 |
| tank amplitude (V differential peak) | 0.98 | 0.50 | 1.04 | 0.92 | 1.14 | 0.72 |
| gate pulse width (ps) | 119 | 38 to 41 | 114 to 116 | 92 | 101 to 103 | 108 to 109 |
| gate pulse peak (V) | 1.16 to 1.19 | 0.67 to 0.70 | 1.15 to 1.19 | 1.33 to 1.35 | 1.18 to 1.20 | 1.34 to 1.35 |
| prc_t_pulse_ps | 609 | 601 | 597 | 311 | 401 | 319 |
| sw_bias_v | 0.387 | 0.322 | 0.383 | 0.475 | 0.455 | 0.504 |
| restoring zeros | 0 | 1 | 0 | 1 | 1 | 1 |
| prc_zero_ps and its crossing | none | 66.9, falling | none | 60.1, rising | 58.5, rising | 37.0, rising |
| prc_beta | none | 0.019 | none | 1.22 | 0.42 | 0.67 |
| prc_peak_lo_rad (largest advance) | -0.16 | 0.011 | -0.064 | 2.20 | 0.39 | 2.99 |
| prc_peak_hi_rad (largest retard) | 2.08 | 0.031 | 1.61 | 3.05 | 2.06 | 2.67 |
| phase still moving in the window (rad) | 0.02 | 0.004 | 0.005 | 0.07 | 0.001 | 0.09 |
| sw_node_prc_min_v | -0.320 | -0.033 | -0.318 | -0.297 | -0.256 | -0.069 |
| sw_off_ua | 0.92 | 0.000 | 2.49 | 0.006 | 14.7 | 0.000 |
| sampler_err_ps, prc_polarity_ok | not run | no flip, 0 | not run | not resolved, 0 | -9.0, 1 | +4.0, 1 |

At ss_cold the sampler read `late` at every offset, so the bench took its error (-56 ps) from
its clock, which is not a flip.

### Phase response with the split-driver pulse

These runs are of the present cells on commit c93e1ef (extracted core). `benches/crossings.py prc
--all` made the crossings, in build/work/cross-<crossing>-prc, at 50 steps a tank cycle. The
signoff corners were run by hand with `prc.measure` at its own 80 steps a cycle and each corner's
own qw (`prcchk_ss`, `prcchk_tt` and `prcchk_ff`). Every column is band 0 at V_Ctrl = VDD/2, with
the sixteen positions two to a run.

| Figure | ss | ss_cold | ss_bcs | tt | ff | ff_hot | ff_wcs |
|---|---|---|---|---|---|---|---|
| free-running frequency (GHz) | 6.2054 | 6.2492 | 6.2565 | 6.1814 | 6.1406 | 6.1195 | 6.0691 |
| tank amplitude (V differential peak) | 0.743 | 0.788 | 0.927 | 0.890 | 1.032 | 0.943 | 0.813 |
| conduction_min_ps to conduction_max_ps | 43.9 to 45.5 | none | 42.7 to 44.8 | 39.0 to 41.0 | 40.3 to 40.9 | 51.3 to 53.2 | 48.3 to 49.4 |
| branch_on_ohm | 727.5 | none | 742.3 | 424.2 | 231.0 | 231.0 | 148.8 |
| switch_mean_ohm | 1138 | none | 1081 | 882 | 571 | 496 | 334 |
| prc_beta | 0.210 | none | 0.218 | 0.378 | 0.447 | 0.343 | 0.463 |
| prc_peak_lo_rad, prc_peak_hi_rad | 0.095, 0.514 | none | 0.089, 0.430 | 0.146, 0.612 | 0.187, 0.802 | 0.193, 0.820 | 0.294, 1.162 |
| pulse_energy_pct | 37.7 | none | 45.8 | 24.3 | 17.0 | 41.3 | 24.2 |
| envelope_ring_pct | -5.5 | none | -5.0 | -3.5 | -2.8 | -6.0 | -4.9 |
| prc_ampm_rad | 0.082 | none | 0.075 | 0.064 | 0.067 | 0.144 | 0.107 |
| sampler_err_ps | no flip | none | no flip | +14.4 | -0.02 | -10.9 | -14.0 |

At ss_cold the switch's gate never rose through vb + V_th (0.32 V and V_th from the free run), so
the bench stopped on its first pulse run. The branch misses its 40 Ohm at every corner and
crossing by a factor of 4 to 19. At ff_hot the window is over 0.3 of a period (49.0 ps at
6.12 GHz), and at ff_wcs it reaches 0.3 of a period. doc/failures/inj-branch-strength.md gives the cause.

### Pump, PFD and filter

The signoff columns come from the `pump` bench on the cells of commit c09b1c6 (build/work/pump-ss
and pump-ff, which were not kept).

| Figure | ss | ss_cold | ss_bcs | ff | ff_hot | ff_wcs |
|---|---|---|---|---|---|---|
| iup_ua | 139.7 | 80.9 | 182.9 | 124.6 | 204.8 | 95.5 |
| idn_ua | 139.6 | 80.9 | 183.5 | 123.2 | 202.8 | 94.4 |
| comp_lo_v (V) | 0.135 | 0.080 | 0.145 | 0.085 | 0.145 | 0.080 |
| comp_hi_v (V) | 0.950 | 0.995 | 0.930 | 1.085 | 0.935 | 1.095 |
| trim_lsb_na | 165.0 | 95.9 | 215.9 | 147.8 | 240.7 | 113.5 |
| leak_na | 0.68 | 0.006 | 0.68 | 0.074 | 3.04 | 0.072 |
| stop_dv_mv | 17.5 | 8.7 | 19.8 | 11.6 | 20.1 | 10.0 |
| spur_dbc | -50.0 | -54.4 | -46.4 | -53.6 | -49.5 | -57.6 |
| coincident_fc | 1.01 | -0.08 | 1.02 | -0.78 | -0.26 | -0.50 |
| coincident_pol1_fc | 1.71 | 0.18 | 2.17 | -0.96 | -0.46 | -0.78 |
| coincident_slope_fc_per_v | -25.3 | -18.0 | -30.3 | -21.9 | -31.5 | -22.0 |
| pfd_reset_ps | 342 | 327 | 329 | 168 | 215 | 174 |
| lock_late_ps, lock_early_ps | 230, 230 | 190, 210 | 230, 230 | 110, 130 | 170, 170 | 130, 130 |
| pfd_gain | 1.27 | 1.33 | 1.28 | 1.31 | 1.29 | 1.29 |

### Divider path and output buffer

The signoff columns come from the same bench on the same cells, in
build/work/cross-signoff_tt-divider, `ss-divider` and `ff-divider` (95, 219 and 118 s of CPU).
The clock figures are those at the first drive frequency.

| Figure | tt | ss | ss_cold | ss_bcs | ff | ff_hot | ff_wcs |
|---|---|---|---|---|---|---|---|
| drive | 6.4 GHz, 1.0 V | 6.6 GHz, 0.8 V | 6.6 GHz, 0.8 V | 6.6 GHz, 0.8 V | 6.4 GHz, 1.0 V | 6.4 GHz, 1.0 V | 6.4 GHz, 1.0 V |
| divides by 2, 32 and 64 | yes | yes | no CMOS clock | no divided clock | yes | yes | yes |
| cki, ckq high or low time (%) | 48.3, 49.6 | 41.9, 43.9 | | | 47.8, 48.9 | 47.7, 48.9 | 48.2, 49.3 |
| gki, gkq high or low time (%) | 49.6, 49.7 | 42.0, 43.2 | | | 49.8, 49.7 | 49.5, 49.1 | 49.8, 49.6 |
| gated clock runts | 0 | 26 on each | | | 0 | 0 | 0 |
| fb to cki spread (ps) | 0.4 | 21.0 | | | 0.9 | 0.4 | 0.2 |
| div2_cml, cml2cmos power (mW) | 2.02, 1.84 | 1.69, 1.34 | | | 2.28, 2.21 | 1.97, 1.84 | 2.26, 2.26 |
| cml_buf swing (V peak to peak differential) | 0.47 | 0.41 | 0.43 | 0.37 | 0.49 | 0.44 | 0.53 |
| cml_buf power (mW) | 3.23 | 2.85 | 2.77 | 2.88 | 3.58 | 3.19 | 3.55 |

At ss the second drive, 6.0 GHz, gave 46.5 and 49.2 % on cki and ckq, no runts and 3.5 ps of
spread. At ss_cold and ss_bcs the bench stopped at the first drive, so it made no 6.0 GHz run.

## Findings

The oscillator covers 6.144 to 6.400 GHz with at least 89 MHz of band overlap at ss_cold and
ff_hot. At ff_wcs and ss_bcs it does not. At ff_wcs the high-capacitance passives move its bands
down by 3 to 4 % against the ff corner, so band 1 ends at 6.308 GHz, 92 MHz short of 6.400 GHz
(doc/failures/cross-vco-ff_wcs.md). At ss_bcs band 0 does not reach 6.144 GHz
(doc/failures/core-ss_bcs-band-edge.md). Both are misses of the range row, which the
specification asks for at every corner. The tank's amplitude follows the bias cell's current. It
falls to 0.54 V at ss_cold, where the gain at 6.144 GHz rises to 871 MHz/V and the curves turn uneven
(doc/failures/cross-vco-ss_cold.md), and it rises to 1.14 to 1.23 V at ff_hot
(doc/failures/cross-vco-ff_hot.md). The stress margin stays positive except at ff_wcs
(-0.17 V), which repeats the open miss at ff.

Injection is the block that the crossings hurt most. At ss_cold the gate pulse is 40 ps wide and
reaches 0.7 V, so the switch never turns on and the phase response is flat within 0.03 rad
(doc/failures/cross-inj-ss_cold.md). At ss_bcs it has no restoring zero, as at ss
(doc/failures/cross-inj-ss_bcs.md). At ff_hot its zero has a slope of 0.42 and only 0.39 rad of
advance (doc/failures/cross-inj-ff_hot.md). At ff_wcs the slope is 0.67, just short of 0.7
(doc/failures/cross-inj-ff_wcs.md). The switch side goes below -0.2 V at ss_bcs and ff_hot, as
it does at the signoff corners.

The pump current follows the constant-gm bias, so it moves with temperature and with the
resistor far more than at the signoff corners. It is 81 uA at ss_cold, 95 uA at ff_wcs, 183 uA
at ss_bcs and 204 uA at ff_hot, against 125 uA within 15 % (doc/failures/cross-bias-*.md). The
trim step follows it in proportion, so the trim's span in time stays near 90 ps, but the loop's
bandwidth does not. The coincident charge stays within 2.2 fC everywhere. As a time (charge
over pump current) it moves from 7.2 ps at ss to -1.0 ps at ss_cold and 5.6 ps at ss_bcs, and
from -6.3 ps at ff to -1.3 ps at ff_hot and -5.2 ps at ff_wcs. The changes over temperature and
supply exceed the 3 ps allowed for the whole feedback path, before the slope against V_Ctrl is
added. The PFD's reset pulse is 327 to 329 ps on slow transistors and 174 to 215 ps on fast
ones, against about 150 ps, which is the open miss at the signoff corners. The lock window is 130
to 230 ps either side, and the reference spur stays below -45 dBc, at worst -46.4 dBc at
ss_bcs.

The divider path works at ff_hot and ff_wcs with figures close to ff. At ss_cold `div2_cml`
divides but `cml2cmos` gives no CMOS clock, because its self-biased inverters have almost no gain
in the cold (doc/failures/cross-cml2cmos-ss_cold.md). These block runs feed the divider an ideal
50 uA reference and were made on the divide-by-2 before its present sizing, which at ss_bcs did
not divide a 0.8 V drive and gave too small an output for the converter at 1.0 V
(doc/failures/cross-div2_cml-ss_bcs.md). Runs by hand of the same deck at 6.4 and 6.0 GHz failed
in the same way at both slow crossings (build/work/cross-diag-ss_cold and cross-diag-ss_bcs).
The count bench's full sweep (doc/divider_count.md) runs the whole IP from power-up on the bias
cell's own reference at the four crossings and at ff, 1.26 V and 105 C. There the present
divide-by-2's CML outputs hold 2 tank cycles in every period, without mismatch and with three
seeds, while the converter gives almost no clock at ss_cold and loses one Q edge at the band
switch at ss_bcs with seed 1. The output buffer runs at every crossing,
with 0.37 to 0.53 V peak to peak.

## Not run

The gate and hold runs of the divider bench, the injection hold-range search and the closed
loop were not run at any crossing. The divider's block runs take an ideal reference, and only the
count bench runs it on the bias cell's. For comparison the divider path was rerun at tt, ss and
ff and the oscillator at ff, on the cells of those runs. The oscillator at ss and tt, the phase
response and the pump were not rerun at the signoff corners, so their signoff columns come from
the records named above.
