# Single-ended converter too slow to start at ss

Seen: three single-ended versions of `cml2cmos` were tried, each converting one CML side and
loading the other with a matching capacitor (scratch copies of the chain bench at ss, 0.8 V
tank).

| Inversions | Result |
|---|---|
| 5, from inn, tapered driver | the CMOS clock stayed between 1.03 V and 1.17 V at 6.4 GHz |
| 6, from inp | rail to rail at 6.4 GHz, but at 6.6 GHz the clock started only after about 4 ns, so the feedback count of the chain bench failed |
| 7, from inn | low pulses of about 50 ps, because the chain's DC offset saturated the driver |

Cause: one inverter side alone has either too little gain at 3.3 GHz at ss or, with more stages,
too much DC gain for its offset. The coupling capacitor also starts 0.18 V away from its bias,
because the bench sets the divider's initial imbalance, and the single side must recover from
that without the other side's help.

Fix: the differential converter with its weak cross-coupled pair was kept unchanged (26
transistors).
