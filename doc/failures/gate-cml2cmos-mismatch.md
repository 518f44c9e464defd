# Gate bench: the converters stop under mismatch at ss

## Seen
The gate bench at ss with its ten mismatch samples (`signoff sim signoff/bacrys.toml gate --corner
ss -j 3`, commit f84ebf9, extracted core, every other block its schematic, 200 MHz) gave no
figure in any sample. The converter's I clock gave 0 to 18 rising edges from 7.5 to 38.5 ns,
where a running half-rate clock gives 99, and the bench stopped on its converter check. The
divider's CML I output swung 0.537 to 0.676 V differential peak to peak, about as much as the
0.610 V of the run without mismatch, where the I clock ran.

Sample 2 was run again to 12 ns with the I converter's inner nodes written (deck
`build/work/gate_diag/gate.sp`, the sample's own header and netlist). From 8 to 10 ns the first
inverter's input swung 0.43 to 0.73 V about a mean of 0.59 V on both sides, and its outputs
`bp` and `bn` 0.40 to 0.80 V about 0.585 and 0.601 V. After the next stage the two sides had
parted, with `cp` at a mean of 0.555 V and `cn` at 0.688 V. After the third stage `ep` averaged
0.718 V and `en` 0.353 V, and at the cross-coupled pair `dn` never fell below 0.45 V (mean
0.98 V) while `dp` averaged 0.33 V. The I clock, which follows `dp`, sat low with a few pulses.

## Cause
Only the first inverter of each side is biased at its own trip point. The three gain stages after
it are coupled at DC, so each passes the trip-point mismatch of the stage before it on with its
DC gain, while the 3.2 GHz signal gains only 1.5 to 2 a stage at ss. The offsets that mismatch
gives at ss are enough to push the later stages off their trip points, the duty cycle of each
side drifts apart, and the weak cross-coupled pair then holds one side. This is the failure of
doc/failures/cross-cml2cmos-ss_cold.md, here at the ss corner itself.

## Attempt
Each gain stage was given its own coupling capacitor (5u square cap_cmim) and a 0.5u/40u rppd
from its output back to its input, so that every stage sits at its own trip point. In the run
without mismatch to 14 ns (`build/work/cvt_try/v1_snom`) every stage then swung only 0.39 to 0.81
V, the pair's outputs 0.46 to 0.74 V, the I clock 0.39 to 1.09 V, and the gate passed no pulse.
Sample 2 behaved the same. Each stage's gain at 3.2 GHz fell to about 1 with the added load, so
the change was not kept.

A second try coupled and self-biased the second stage alone (`build/work/cvt_try/v2_snom`, and
samples 2 and 4). Without mismatch that stage's output swung 0.40 to 0.78 V, no more than its
input, the third stage's 0.20 to 1.08 V, and the I clock gave 3 cycles from 8 to 14 ns. Samples
2 and 4 gave no I clock. The chain then lacks one stage of gain at ss, so this was not kept
either.

Two offset loops followed. A loop from the driver's input back to the first inverter rang or
held the bias it found without a signal (doc/failures/gate-cml2cmos-chain-loop.md). A loop
around the first three stages, with the drivers coupled through capacitors, let six of the ten
samples pass the bench's edge check but none meet a row, and stopped the clock without mismatch
(doc/failures/gate-cml2cmos-offset-loop.md). Neither was kept. Those runs also showed that with
the real divider's near-square swing the later stages' means move with the waveform's shape,
on both sides alike, so an input offset loop alone cannot centre them.

## Fix
A resistor-loaded NMOS pair now sits ahead of the self-biased inverters, and the drivers take
the fourth stage's output through 37 fF and are self-biased. The pair raises the swing reaching
the inverters by about 1.4 at ss, so the chain no longer stops, and the coupled drivers keep
the gain stages' trip-point mismatch from setting the duty cycle. The pair alone kept the clock
running but left duty cycles of 9 to 93 % (doc/failures/gate-cml2cmos-input-pair.md).

In the ten samples at ss the I clock then gave 78 to 99 rising edges and the Q clock 89 to 99,
out of 99 for a running clock, and every sample gave its figures (doc/gate_bench.md). The rows
are still missed. The gated clocks' shortest pulses are 10 to 27 % of the period, with 25 to 95
runts, and part of these come from the divider stalling after each pulse
(doc/failures/gate-ss-pulse-stall.md).
