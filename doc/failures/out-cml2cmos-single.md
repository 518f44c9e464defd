# Single-ended converter

Seen: three single-ended versions of `cml2cmos` were tried, each converting one CML side and
loading the other with a matching capacitor (scratch copies of the chain bench, and
`benches/blocks/run_blocks.py`).

| Inversions | Result |
|---|---|
| 5, from inn, tapered driver | at ss with a 0.8 V tank at 6.4 GHz the CMOS clock stayed between 1.03 V and 1.17 V |
| 6, from inp | rail to rail at tt and at ss with a 6.4 GHz tank, and the tt run of `run_blocks.py` passed (gated clocks 48.8 %, no runt) |
| 7, from inn | at ss with a 6.6 GHz tank, low pulses of about 50 ps, because the chain's DC offset saturated the driver |

Cause: with five inversions the stage before the tapered driver had a gain of about 1 at
3.2 GHz at ss, and its output sat off centre. With seven, the DC gain of the chain is too high
for its offset, and a single side has no cross-coupled pair to pull it back.

Fix: the differential converter was kept unchanged (26 transistors). The six-inversion version
(12 transistors) was withdrawn after the ss run at 6.6 GHz failed its feedback count, a failure
later traced to `retime_ff` (see the retiming note on TSPC flops). It has not been run at ss
with `run_blocks.py` since, and it is the first candidate if you need fewer devices.
