# Gated clock duty cycle at the slow corner

Seen: behind the real converters at ss with a 6.0 GHz tank, the gated I clock was high for 56 to
60 % of its period, while the converter's own output was high for 53 % (chain bench).

Cause: the slow corner weakens the PMOS devices more than the NMOS devices. The gate's first
stage then switches well below VDD/2, and with converter edges of about 100 ps that moves each
edge by tens of picoseconds. A clocked inverter in place of the NAND fixed the duty cycle at
6.0 GHz but was too slow to reach the rails at 6.6 GHz.

Fix: the converters' P/N ratio was lowered to 2.55, and the NANDs, their clock buffers and
drivers were enlarged. The gated clocks then stayed above 47 % at ss with a 6.4 GHz tank at all
eight enable phases (gate sweep of `benches/blocks/run_blocks.py ss gate`). The margin to 45 % is
small, and with a 6.6 GHz tank, outside the operating range, the gated clocks fall to 41 %.
