# cml2cmos: no CMOS clock at ss and -40 C

## Seen
At the ss_cold crossing (ss transistors, wcs passives, 1.14 V, -40 C) the divider path gave no
CMOS clock. `div2_cml` divided, with 0.35 V differential peak on I at 3.3 GHz, but `cki` stayed
at 0 V and every stage after it stood still. The run folder is build/work/cross-ss_cold-divider
(`benches/blocks/run_blocks.py ss`, 6.6 GHz tank drive of 0.8 V differential peak, schematic,
cells of commit 9ef58b0). The same bench at the ss corner divides correctly at 6.6 and 6.0 GHz
(build/work/cross-signoff_ss-divider).

Diagnostic runs of the same deck with the converter's inner nodes saved failed in the same way
at 6.4 and 6.0 GHz with 0.8 V drive, at 6.4 GHz with 1.0 V, and with the divider's reference
cut to 29 uA, which is about what the bias cell gives there (build/work/cross-diag-ss_cold).
At 6.4 GHz and 0.8 V the first inverter's input swung 0.43 to 0.74 V around its trip point of
0.59 V, and its output swung only 0.45 to 0.74 V. The second stage's output sat at a mean of
0.52 V and the third stage's at 1.05 V, so the chain had left its trip points, and the
cross-coupled pair held `dp` near 0.1 V.

## Cause
As far as found, the self-biased inverters have almost no gain at 3.2 GHz in this crossing. At
the 0.59 V trip point each device has little more than its threshold of gate drive at -40 C on
slow transistors, so the first stage gives a gain of about 1. The gain stages after it have no
bias of their own and rely on sharing the first stage's trip point, so the small, distorted
signal drifts them off it, and the weak cross-coupled pair then latches. This is the failure
that four stages were added to cure at ss and 105 C (doc/failures/out-cml2cmos-gain.md), now
at the cold end.

## Fix needed
Each gain stage needs its own bias at its trip point (a feedback resistor or AC coupling per
stage), or a differential current-biased stage ahead of the inverters, so that the gain does not
depend on the threshold at -40 C. The converter must then be rerun at ss_cold, ss and ff.
