# Oscillator design note

The Bacrys oscillator is a class-C LC VCO whose tank is a transformer. The NMOS cross-coupled
pair sits on the primary, and all of the tuning sits on the secondary: two banks of MOS
varactors between the secondary nodes and V_Ctrl, and a centre tap V_C that selects one of two
bands. The topology is that of "A -195 dBc/Hz FoM_T 20.8-to-28-GHz LC VCO with
Transformer-Enhanced 30% Tuning Range in 65-nm CMOS" (sections II.A to II.C), called the
reference design below. This note says what was changed for a 6.144 to 6.400 GHz memory clock
on IHP SG13G2, and why, and fits the reference design's tank equations to the oscillator
bench.

![Tuning curves at tt](vco_tuning.png)

The plot shows both bands at tt from the `vco` bench run by hand (`RUN=note_tt CORNER=tt
/usr/bin/python3 benches/vco.py`, cells of commit c728478, extracted core). The crosses mark
the two lock points at 6.144 and 6.400 GHz. `make tuning-plot` makes the plot again from a run
of its own. Its run on commit 621650c (`RUN=plots_vco_tt`) gave the same bench figures and the
same fit.

## What changed from the reference design

| Item | Reference design (65 nm) | Bacrys (SG13G2) | Reason |
|---|---|---|---|
| Range | 20.77 to 28.02 GHz, 29.8 % | 6.144 to 6.400 GHz, about 4 %, plus corner margin | a fixed-rate memory clock needs margin, not range |
| Bands | V_C switched between 0 and VDD | the same, driven by a CMOS inverter inside `vco_core` (8 um and 4 um at 0.13 um, decoupled on the tap) | each band then spans about 5 %, so the union covers the range at every corner with overlap |
| Varactors | varactors (C_VAR), V_Ctrl from 0 to 1 V | sg13_lv MOS devices with `rfmode=1`, run in inversion | see below |
| Coupling | k = 0.76 | k = 0.76 | kept |
| Windings | drawn transformer | pi models outside the drawn core, Q of 10 to 12 (11 at tt, 10 at ss, 12 at ff) | the specification places them outside the block |
| Inductances | L_P one winding, L_S two (section III) | L_P = 4.37 nH, L_S = 1.835 nH (differential) | L_S lowered to cut the secondary swing, then both scaled to centre the bands on the extracted core |
| Core | class-C pair | class-C NMOS pair with AC-coupled gates and a tail from `tail_ref` | the tank amplitude must hold over the corners |

### Varactors in inversion

The specification asks for sg13_lv MOS varactors in accumulation. At 6.3 GHz the kit's RF
model (PSP with its non-quasi-static terms) gives the accumulation branch a Q of about 1 to 5
and only 3.6 to 5 fF where a 1 GHz sweep shows 15 fF. The first core used PMOS varactors in
accumulation (well and S/D on vctl), and its band 1 tuned the wrong way, falling from 7.50 to
7.33 GHz as V_Ctrl rose (transient runs at tt, doc/failures/vco-accumulation.md). Only the
inversion branch, fed from the S/D, tunes at the oscillation frequency, where its Q is 17 to 60
at L = 0.18 um (AC sweeps of the wired groups at tt). The kit's own varactor, svaricap, stops a
transient above 50 C, so it cannot serve the hot corner either.

Every varactor therefore works in inversion, and no well or bulk sits below its gate's DC level.
Each device is 0.18 um long with its gate on sp or sn:

| Group | S/D | Well or bulk | Units a side | Role |
|---|---|---|---|---|
| sg13_lv_pmos 4u, ng 8 | vctl | vdd | 16 | tunes band 0, inverts as V_Ctrl rises |
| sg13_lv_nmos 3.5u, ng 7 | vctl | vss | 16 | tunes band 1, inverts as V_Ctrl falls |
| sg13_lv_pmos 4u, ng 8 | vdd | vdd | 8 | inverted in band 0 only, sets the band offset |

The varactor voltage is still V_Ctrl - V_C, so switching V_C doubles the voltage range across
the bank, as in the reference design. The difference you must know about is the sign. Band 0
(V_C = 0) tunes down as V_Ctrl rises and band 1 (V_C = VDD) tunes up. The pump's `pol` input is
therefore driven with the inverse of `band`, so that UP always raises the frequency.

### Class-C core and tail reference

The pair (20 um at 0.13 um) has its gates coupled from the opposite drains through 384 fF and
biased through 7.9 kOhm from a point about 0.2 V above the tail mirror's diode. Once the
amplitude has built up, the pair conducts only near the peaks. The tail is 14 times the diode.
Its capacitor is 0.6 pF, because at 2.4 pF the tail node and the gate bias squegged with a
period of about 3.5 ns (doc/failures/core-envelope-squegging.md).

The amplitude follows the tail current, and a constant-gm current ran from 32 to 76 uA over the
corner crossings (doc/failures/core-amplitude-follows-bias.md). The tail is therefore fed by
`tail_ref`, which gives Vgs/R of a weak-inversion NMOS across a 9.8 kOhm rppd resistor plus 3/8
of the constant-gm input, 53.8 uA at tt. The amplitude budget is 0.8 to 1.1 V differential
peak, set by the injection switch's headroom and by the 1.65 V limit on the thin-oxide devices.

## Measured at tt

These figures come from the run above (`vco` bench by hand, tt, extracted core, 4.4 minutes of
ngspice CPU over 18 runs). That bench read each run 5.5 ns after its kick; it now reads from
11.5 ns, with each band's sweep in one run, because at ss the tank was still 3.3 MHz from its
settled frequency at 5.5 ns. At tt the frequencies below moved by at most 0.5 MHz, the gains by
0.8 MHz/V and the conversion by 0.01 MHz per %, and vctl's capacitance, whose ramp now comes at
11.5 ns, fell to 0.684 and 0.610 pF (doc/failures/vco-unsettled-reads.md).

| Figure | Value |
|---|---|
| Band 0 | 6.0775 to 6.3532 GHz |
| Band 1 | 6.1916 to 6.5218 GHz |
| Overlap | 161.6 MHz |
| 6.144 GHz lock point | band 0, V_Ctrl 0.648 V, -496 MHz/V |
| 6.400 GHz lock point | band 1, V_Ctrl 0.739 V, +654 MHz/V |
| vctl capacitance at the lock points | 0.693 and 0.619 pF |
| Amplitude | 0.885 to 1.013 V differential peak |
| Largest Vgs, Vgd on the core's devices | 1.511 V against 1.65 V (margin 0.139 V) |
| Core power at 6.400 GHz | 0.850 mW (core and windings, without the bias cell) |
| Amplitude-to-frequency conversion | 0.98 and 0.26 MHz per % of amplitude at 6.144 and 6.400 GHz |

The gain at 6.400 GHz is above the plan's 300 to 600 MHz/V, and the conversion at 6.144 GHz is
above its 0.3 MHz per % budget. Both are listed in `signoff/pending` (vco-kvco, core-ampm).

## Tank equations

With the varactors on the secondary the oscillator runs on the lower mode of the two coupled
tanks. The reference design gives it in section II.B as

    omega_0 = Omega(xi, k) omega_s                                               (1)
    Omega(xi, k) = sqrt((1 + xi - sqrt((1 - xi)^2 + 4 xi k^2)) / (2 (1 - k^2)))  (2)
    xi = (omega_p / omega_s)^2                                                   (3)
    TR_omega0 = (Omega_HIGH / Omega_LOW) TR_omegas                                (4)

Note that the inner radicand of equation (2) is printed there as (1 - xi)^2 - 4 xi (1 - k^2),
which is negative for 0.30 < xi < 3.4 at k = 0.76. The form above, equal to
(1 + xi)^2 - 4 xi (1 - k^2), is the lower root of the two-mode tank, and it gives
Omega(1, 0.76) = 1/sqrt(1 + k) = 0.754. The model implements (1) to (4) in
`model/transformer.cpp`, and its tests check that figure, Omega at xi = 0.5 and 2 (0.6102 and
0.8630), the uncoupled limit, and the fit on a tank of known primary capacitance.

### Fit to the bench

The bench's frequencies alone cannot separate the primary's capacitance from the secondary's,
since a larger C_p with a smaller C_s gives the same lower mode. The fit therefore anchors the
secondary at the two lock points, where the bench measures vctl's capacitance. Both sides'
varactors hang on vctl, and in the tank they sit in series across the secondary, so the tank
sees a quarter of it. To that the fit adds what vctl does not see: 36 fF of gate buses across
the secondary (the drawn core), 5 fF of winding capacitance, and the band-offset group, 60.8 fF
in band 0 and 31.1 fF in band 1 (the varactor table of `make tables` at tt, schematic,
small-signal). The windings are L_P = 4.37 nH and L_S = 1.835 nH with k = 0.76. The one free
value, C_p, is the least-squares fit of equation (1) to both anchors.

You run the fit with `make tuning-plot`, or on an earlier bench log with
`RUN=note_tt build/venv/bin/python doc/plots/tuning.py build/work/note_tt/vco.out`, which
writes `build/work/note_tt/tank.fit` and runs `bacrys_model tank` on it. On the run above it
gives:

| Figure | Band 0 anchor (6.144 GHz) | Band 1 anchor (6.400 GHz) |
|---|---|---|
| Bench frequency | 6.1539 GHz | 6.3854 GHz |
| C_s (differential) | 275.0 fF | 226.9 fF |
| f_s | 7.084 GHz | 7.800 GHz |
| xi | 1.882 | 1.553 |
| Omega | 0.855 | 0.828 |
| Fitted frequency | 6.0588 GHz | 6.4610 GHz |
| Error | -95.1 MHz | +75.6 MHz |
| C_p from this anchor alone | 55.1 fF (f_p 10.25 GHz) | 65.4 fF (f_p 9.41 GHz) |

The fitted primary is C_p = 61.4 fF differential, so f_p = 9.72 GHz, 1.52 times 6.4 GHz. The
fit's error is 85.9 MHz RMS over the two anchors. The anchors disagree because the fixed part
of the secondary is not known well enough. With the offset group left out (41 fF in both bands,
a variant of the same fit run by hand), the same anchors give C_p = 81.4 fF, f_p = 8.44 GHz,
xi of 1.10 and 1.01, and errors of +44.2 and -40.6 MHz. Three causes are likely, and none was
separated:

- The offset group's capacitance is a small-signal schematic figure, while the secondary swings
  (0.47 V peak a node at one point of the first cut).
- vctl's capacitance is a cycle average of the C-V curve, whereas the tank weights the curve near
  its centre.
- vctl also carries the varactors' S/D junctions, which the tank does not see.

The primary's resonance therefore lies between about 8.4 and 10.3 GHz, and xi between 1.0 and
1.9. That is below 3, above which the reference design (section III) warns of a higher-order
oscillation.

Through the fitted primary, each band's lowest and highest bench points give the secondary's
resonance and equation (4):

| Band | xi at the band's ends | Omega_HIGH / Omega_LOW | Secondary's range | Lower mode's range |
|---|---|---|---|---|
| 0 | 1.865 to 1.635 | 0.836 / 0.854 | 6.80 % | 4.54 % |
| 1 | 1.767 to 1.508 | 0.824 / 0.847 | 8.26 % | 5.33 % |

Since f_s is found through equation (1), the lower mode's range equals the bench's exactly, so
equation (4) shows the compression rather than testing the fit. About a third of the
secondary's tuning is lost, as section II.B predicts when xi falls with rising omega_s.

## Figures of merit

The reference design compares oscillators by its equations (5) and (6):

    FoM   = PN - 20 log10(f_0 / delta_f) + 10 log10(P_DC / 1 mW)    (5)
    FoM_T = FoM - 20 log10(FTR / 10 %)                              (6)

For Bacrys at 6.400 GHz and 1 MHz offset, with P_DC = 0.850 mW and FTR = 7.05 % (6.0775 to
6.5218 GHz over both bands as a share of their centre, as the reference design counts its 29.8 %,
from the run above), these become FoM = PN - 76.83 dB and
FoM_T = PN - 73.79 dB. The noise bench's free-running phase noise at 1 MHz offset is
-102.8 dBc/Hz at 6.4004 GHz (`signoff sim signoff/bacrys.toml noise --corner ss` on commit
c9d0901, extracted core), an estimate from .noise and the impulse sensitivity function, not a
measurement. It is taken at ss, where the tank swings least, while the power and the tuning range
come from the tt run above, so the figures of merit mix two corners and are context only:
FoM = -179.6 dBc/Hz and FoM_T = -176.6 dBc/Hz. For
comparison, the reference design reports -185.5 and -195 dBc/Hz (its Table I).

## Open points

- The fit's anchors disagree by 171 MHz, as above. An AC run of the core's secondary at each
  lock point would give C_s directly and was not made.
- The figures of merit take their phase noise at ss and their power at tt. The noise bench was
  not run at tt.
- The gain and the amplitude-to-frequency conversion at the lock points miss their budgets at
  tt (vco-kvco, core-ampm in `signoff/pending`).
- Only tt was run for this note. The other corners' range figures are in the datasheet rows.
