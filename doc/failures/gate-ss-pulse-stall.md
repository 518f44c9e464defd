# Gate bench: runts and duty at ss without mismatch

## Seen
The gate bench at ss without mismatch (`RUN=gate_nominal CORNER=ss /usr/bin/python3
benches/gate.py`, commit f84ebf9, extracted core, every other block its schematic, 200 MHz,
V_Ctrl 0.6482 V) gave `hilo_pct` 24.5 %, `runts` 19 over 144 pulses and `iq_err_ps` 14.9 ps
(mean -14.9 ps, worst 28.5 ps), against at least 45 %, 0 and at most 2 ps.

The converter's I clock stalled after every injection pulse. After the reference edge at
15.31 ns it sat high for 2.6 half-rate periods from 16.43 ns and low for 2.6 periods from
17.51 ns, and after the edge at 5.31 ns it sat low for 1.45 periods. About 3.3 to 3.7 ns after
each reference edge it then gave one or two short high pulses (14 to 35 % of the period), at
8.96, 13.64, 18.34, 23.05, 27.72 and 32.71 ns. The gate passed those that fell while it was
open. While the I clock stalled, the enable at 17.12 ns took until 19.15 ns to open the gate,
because the synchroniser's TSPC flops hold their state only while the clock runs. Between
pulses the converter's low time was 43 to 44 % of the period and the gated clocks' 43 to 45 %,
and the Q converter led the I converter by 9 to 12 ps over 13.9 to 15.2 ns and 24.0 to 25.2 ns.

Of the 19 runts, 11 are low times of 42 to 45 % between pulses, and 8 are pulses of 24 to 43 %
around the stalls.

## Cause
At ss a pulse at the zero takes about 48 % of the tank's energy, and the CML divide-by-2 stalls
while the tank recovers (doc/failures/div-pulse-stall.md, divider_through_pulse, inj-beta-energy).
The converters then rebuild the clock from a small CML swing and give short pulses. The steady
duty of 43 to 44 % comes from the converter at ss with the whole chain's drive: its P/N ratio was
centred on a tank-like sine drive in the chain bench (doc/failures/out-gate-duty-ss.md). The
origin of the Q lead was not looked into.

## Fix
Not made. The pulse's energy at ss is the fix that the divider rows wait for, and the converter
needs its duty centred on the real divider's drive. Apart from its TSPC flops losing their state
while the clock stalled, the gate itself showed no fault in this run.
