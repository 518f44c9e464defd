# Corner crossings

The three signoff corners pair slow transistors with a hot, low supply and high-resistance
passives, and fast transistors with a cold, high supply and low-resistance passives. The
specification also asks for the crossings that its ranges allow, each block's shortest bench run
once outside CI. This note holds the crossings of the pump bench. Every figure comes from the
schematic of commit c09b1c6 (cells `pfd`, `cp`, `lpf`, `bias`), with fref at 200 MHz.

## Runs

Each crossing ran `benches/pump.py` with its own model header, because the passives' corner is
not one of the settings that `signoff sim --at` moves. The header takes the transistor corner
from `cornerMOSlv.lib`, and the resistor, capacitor and bipolar corners from the kit's `res_*`,
`cap_*` and `hbt_*` sections. The run folders are `build/work/pump-cross-<name>`, and you repeat
one by pointing `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR` at such a folder, with
`SIGNOFF_CORNER`, `_PROCESS`, `_VDD`, `_TEMP`, `_FREF` and `_QW` set as in the table.

| Name | Transistors | Passives | VDD (V) | Temperature (C) | qw | CPU (s) |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | 1.14 | -40 | 10 | 515 |
| ff_hot | ff | bcs | 1.14 | 105 | 12 | 440 |
| ff_wcs | ff | wcs | 1.26 | -40 | 12 | 444 |

## Results

The signoff corners from the same commit are given beside them for comparison (`pump` bench,
`build/work/pump-ss` and `pump-ff`).

| Figure | ss | ss_cold | ff | ff_hot | ff_wcs |
|---|---|---|---|---|---|
| iup_ua | 139.7 | 80.9 | 124.6 | 204.8 | 95.5 |
| idn_ua | 139.6 | 80.9 | 123.2 | 202.8 | 94.4 |
| comp_lo_v (V) | 0.135 | 0.080 | 0.085 | 0.145 | 0.080 |
| comp_hi_v (V) | 0.950 | 0.995 | 1.085 | 0.935 | 1.095 |
| trim_lsb_na | 165.0 | 95.9 | 147.8 | 240.7 | 113.5 |
| leak_na | 0.68 | 0.006 | 0.074 | 3.04 | 0.072 |
| stop_dv_mv | 17.5 | 8.7 | 11.6 | 20.1 | 10.0 |
| spur_dbc | -50.0 | -54.4 | -53.6 | -49.5 | -57.6 |
| coincident_fc | 1.01 | -0.08 | -0.78 | -0.26 | -0.50 |
| coincident_pol1_fc | 1.71 | 0.18 | -0.96 | -0.46 | -0.78 |
| coincident_slope_fc_per_v | -25.3 | -18.0 | -21.9 | -31.5 | -22.0 |
| pfd_reset_ps | 342 | 327 | 168 | 215 | 174 |
| lock_late_ps, lock_early_ps | 230, 230 | 190, 210 | 110, 130 | 170, 170 | 0.080CK |
| pfd_gain | 1.27 | 1.33 | 1.31 | 1.29 | 1.29 |

## Findings

The pump current follows the constant-gm bias, so it moves with temperature and with the
resistor far more than at the signoff corners. It falls to 81 uA at ss and -40 C and to 95 uA
at ff with high-resistance passives, and rises to 204 uA at ff and 105 C, against 125 uA
nominal and the +-15 % that the bandwidth budget holds.
The trim step follows it in proportion, so the trim's span in time stays near 90 ps, but the
loop's bandwidth does not. The bias needs a temperature and resistor trim, or the budget must be
widened before these crossings can pass.

The coincident charge stays within 2 fC at every crossing. Its drift is the figure that matters
for the lock point, because the trim is found once at one temperature and supply. Taken as a
time offset (charge over pump current), it moves from 7.2 ps at ss and 105 C to -1.0 ps at ss
and -40 C, and from -6.3 ps at ff, 1.26 V and -40 C to -1.3 ps at ff, 1.14 V and 105 C. Both
changes exceed the 3 ps allowed for the whole feedback path over supply and temperature, before
the slope against V_Ctrl is added. The injection path's own drift was not part of these runs.

## Not run

The crossing with slow transistors and low-resistance passives (ss with bcs) was not run in
time. The oscillator (`vco` bench) was not run at any crossing. No other block's bench was run
at the crossings. There is no `make crossings` target yet.
