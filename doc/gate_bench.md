# Gate bench

The gate bench (`benches/gate.py`, deck `benches/gate_top.sp`) checks the gated CMOS clocks that
the PHY receives. It holds the clock path on transistors from the reference pin to the PHY's
clock inputs, runs it at the slow corner under fixed-seed mismatch, and measures every gated
pulse through enable, disable and a reference that stops in the middle of a cycle.

## Circuit

| Block | Instance | Load or source |
|---|---|---|
| reference | `ref_rx` | PWL source through a 1u/2u rppd, 50 ps edges |
| pulse generator | `inj_pulse` | injection enabled, sampler off, both through kit resistors |
| oscillator | `vco_core` (extracted), `windings`, `tail_ref`, `bias` | band 1, V_Ctrl through a kit resistor |
| tank loads | `div2_cml`, `cml_buf` | the CML buffer into the PHY load (8.2u squares) |
| converters | two `cml2cmos` | the first `tspc_div` stage on the I clock, a 2u square for the retime flop on each |
| gate | `clk_gate` | each output drives the kit's `sg13g2_inv_8` (the PHY's clock input) and a 4.4u square of route |
| enable | the kit's `sg13g2_buf_2` | driven by a PWL with 40 ps edges through a kit resistor, 2.6u square of route |

Outside signoff the bench takes the drawn core's extraction (`make extracted`), and signoff gives
it the same netlist with the sample's mismatch in the model header.

## Stimulus

The bench first finds V_Ctrl for 32 f_ref with the divider bench's tuning (three short free runs
with injection off). It then makes one transient at 50 steps a tank period:

1. The reference runs at f_ref from 5 ns, so a pulse fires every reference period.
2. Eight enables arrive from 7.5 ns on, each 10 1/8 half-rate periods after the one before, so
   the arrivals step by T/8 of the half-rate clock (39 ps at 200 MHz). Each is released 1.7 ns
   later, so the disables step alike.
3. A ninth enable opens the gate, and the reference's next high phase is cut 150 ps after its
   rising edge, while the pulse is still forming. The reference then stays low.
4. The gate is disabled 2 ns after the cut, and the run ends 1.5 ns later (38.5 ns at 200 MHz).

The log gives each enable's arrival as the delay to the next rising edge of the converter's I
clock, so you can see which phases were reached.

## Figures

| Figure | Meaning | Row |
|---|---|---|
| `hilo_pct` | shortest high or low time of the gated I and Q clocks, as a share of the median period, over every pulse from the first enable | gate_duty, at least 45 % |
| `runts` | high and low pulses of both clocks shorter than 45 % of the median period | gate_runts, 0 |
| `iq_err_ps` | magnitude of the mean quadrature error of the gated clocks (Q rising edge against a quarter period after the I rising edge) | iq_skew, at most 2 ps (stretch) |
| `iq_err_mean_ps`, `iq_err_worst_ps` | the signed mean, and the largest single error | none |
| `high_min_pct`, `low_min_pct`, `pulses`, `pulse_difference` | the two halves of `hilo_pct`, the pulses judged, and I against Q pulse counts | none |
| `cpu_min` | ngspice CPU time of the bench's four runs | none |

The measuring is `measure hilo --gated --second` and `measure iq` (measure/README.md). The bench
stops with an error, and gives no figure, when a converter's clock has fewer than half the
edges that a running half-rate clock would have, because then the gate has nothing to pass.

## Running it

```
RUN=gate_ss CORNER=ss /usr/bin/python3 benches/gate.py
signoff sim signoff/bacrys.toml gate --corner ss -j 3
```

The first runs the corner without mismatch, with its files in `build/work/gate_ss`. The second
runs the ten mismatch samples of the rows. Each sample takes four ngspice runs on one core.

## Results

These runs are of the converter of commit 1f5fc09, with its input pair and capacitor-coupled
drivers (extracted core, every other block its schematic, 200 MHz). None meets a row at ss.

With mismatch (`signoff sim signoff/bacrys.toml gate --corner ss -j 4`, samples 1 to 10) every
sample gave its figures. A running converter clock gives 99 rising edges.

| Sample | I edges | Q edges | hilo_pct (high, low) | runts | pulses | iq_err_ps (mean) | CML I (V pp) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| 1 | 93 | 99 | 10.8 (10.8, 43.4) | 95 | 200 | 35.5 (-35.5) | 0.612 | 3.5 |
| 2 | 92 | 96 | 14.9 (19.6, 14.9) | 85 | 196 | 20.6 (20.6) | 0.604 | 3.3 |
| 3 | 78 | 89 | 26.8 (30.4, 26.8) | 30 | 176 | 26.6 (-26.6) | 0.586 | 3.7 |
| 4 | 95 | 99 | 12.3 (12.3, 32.0) | 51 | 208 | 36.3 (-36.3) | 0.562 | 3.5 |
| 5 | 96 | 96 | 13.2 (13.2, 43.7) | 48 | 192 | 43.7 (-43.7) | 0.636 | 2.8 |
| 6 | 99 | 99 | 15.4 (25.7, 15.4) | 35 | 232 | 14.0 (-14.0) | 0.672 | 2.9 |
| 7 | 97 | 99 | 10.0 (10.0, 34.1) | 67 | 190 | 34.0 (-34.0) | 0.620 | 2.8 |
| 8 | 96 | 99 | 14.9 (17.1, 14.9) | 47 | 214 | 4.7 (4.7) | 0.537 | 2.8 |
| 9 | 97 | 99 | 15.1 (15.1, 25.1) | 28 | 220 | 21.0 (-21.0) | 0.608 | 2.9 |
| 10 | 93 | 96 | 10.6 (10.6, 31.3) | 25 | 202 | 16.6 (-16.6) | 0.603 | 2.8 |

The converters now run in every sample, where with the earlier converter none did
(doc/failures/gate-cml2cmos-mismatch.md). The gated clocks still miss gate_duty and gate_runts
by far. Part of their runts come from the divider stalling for one to three half-rate periods
after each injection pulse (doc/failures/gate-ss-pulse-stall.md). How much of the rest comes
from the converters' own duty cycle was not separated.

Without mismatch (`RUN=cvt_<corner> CORNER=<corner> /usr/bin/python3 benches/gate.py`) the
bench gave the figures below. The rows are set at ss only, and tt and ff are given for
comparison.

| Figure | ss | tt | ff |
|---|---|---|---|
| V_Ctrl | 0.6474 V | 0.7228 V | 0.8354 V |
| converter I and Q edges (99 running) | 97 and 98 | 99 and 99 | 100 and 100 |
| hilo_pct (high, low) | 13.2 % (13.2, 25.2) | 49.3 % (49.3, 49.4) | 47.5 % (47.5, 48.2) |
| runts | 36 over 216 pulses | 0 over 234 | 0 over 230 |
| iq_err_ps (mean, worst) | 14.0 (-14.0, 55.9) | 18.2 (-18.2, 19.2) | 15.5 (-15.5, 20.4) |
| gated I and Q pulses | 48 and 61 | 59 and 59 | 58 and 58 |
| CML divider output (V pp) | 0.605 | 0.701 | 0.695 |
| CPU | 3.5 min | 3.6 min | 3.9 min |

At ss without mismatch the earlier converter gave `hilo_pct` 24.5 % and 19 runts, so there this
converter is worse, although it no longer stops under mismatch. The converter's own duty cycle
at ss has not yet been centred with the pair in place.

## Planted fault

The fault `tests/faults/clk_gate_latch_phase.patch` swaps the clocks of the I latch in
`clk_gate`, so that it is transparent while the I clock is high, and signoff runs it against
gate_runts. It was run by hand on a patched copy of commit f84ebf9 at ss without mismatch (no
mismatch sample gives a figure). It gave 22 runts against the clean run's 19, and `hilo_pct`
23.1 % against 24.5 %. The new runts are the first I pulse after the enables at 13.95, 23.44 and
29.77 ns (34 to 43 % of the period) and the last I pulse before the disable at 28.31 ns (38 %),
and three Q pulses of 27 to 44 %. Because the clean bench fails gate_runts at ss as well, signoff
cannot yet count the fault as caught.

## Limits of the bench

The tuning runs use the divider bench's deck, so under mismatch they draw other device values
than the gate run, and the tank can sit a few MHz off 32 f_ref in the gate run. The bench does
not lock the loop, so the pulses land where the free-running tank puts them, and at ss the
phase response has no restoring zero (the inj_hold row). The enable arrivals step by T/8 of the
nominal half-rate period, and the pulses move the clock's phase between events, so the phases
actually reached are the ones in the log.
