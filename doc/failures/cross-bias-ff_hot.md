# bias: pump current off its budget at ff_hot

## Seen
At the ff_hot crossing (ff transistors, bcs passives, 1.14 V, 105 C) the pump sourced 204.8 uA
and sank 202.8 uA at mid-rail, against 125 uA within 15 % (106 to 144 uA), so it is 63 % above
nominal. The trim step followed in proportion (240.7 nA). The figures come from
`benches/pump.py` on the schematic, cells of commit c09b1c6, from a run made before the
crossings driver whose folder was not kept.

## Cause
The pump current is a copy of the constant-gm bias, whose current goes as 1/(mu R^2). At 105 C
the mobility is low and the bcs rppd is low, so both raise the current, to 1.65 times its value
at the ff corner (124 uA).

## Fix needed
The bias must hold I_cp over temperature and the resistor's corner, by a current trim set at
calibration or by a reference that does not follow mu and the rppd sheet resistance. Otherwise
the tracking loop's bandwidth budget must carry the spread, which it does not at present.
