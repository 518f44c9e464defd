# bias: pump current off its budget at ss_bcs

## Seen
At the ss_bcs crossing (ss transistors, bcs passives, 1.14 V, 105 C) the pump sourced 182.9 uA
and sank 183.5 uA at mid-rail, against 125 uA within 15 % (106 to 144 uA), so it is 46 % above
nominal. The trim step followed in proportion (215.9 nA). The figures come from
`benches/pump.py` on the schematic, cells of commit 9ef58b0, build/work/cross-ss_bcs-pump.

## Cause
The pump current is a copy of the constant-gm bias, whose current goes as 1/(mu R^2). The rppd
sheet resistance at bcs is 18 % below the wcs value of the ss corner, which raises the current
to 1.31 times its value there (140 uA).

## Fix needed
The bias must hold I_cp over temperature and the resistor's corner, by a current trim set at
calibration or by a reference that does not follow mu and the rppd sheet resistance. Otherwise
the tracking loop's bandwidth budget must carry the spread, which it does not at present.
