# bias: pump current off its budget at ss_cold

## Seen
At the ss_cold crossing (ss transistors, wcs passives, 1.14 V, -40 C) the pump sourced 80.9 uA
and sank 80.9 uA at mid-rail, against 125 uA within 15 % (106 to 144 uA), so it is 35 % below
nominal. The trim step followed in proportion (95.9 nA). The figures come from `benches/pump.py`
on the schematic, cells of commit c09b1c6, from a run made before the crossings driver whose
folder was not kept.

## Cause
The pump current is a copy of the constant-gm bias, whose current goes as 1/(mu R^2). At -40 C
the mobility is high and the wcs rppd is high, so both lower the current, to 58 % of its value
at the ss corner (140 uA).

## Fix needed
The bias must hold I_cp over temperature and the resistor's corner, by a current trim set at
calibration or by a reference that does not follow mu and the rppd sheet resistance. Otherwise
the tracking loop's bandwidth budget must carry the spread, which it does not at present.
