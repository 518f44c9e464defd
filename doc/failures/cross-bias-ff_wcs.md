# bias: pump current off its budget at ff_wcs

## Seen
At the ff_wcs crossing (ff transistors, wcs passives, 1.26 V, -40 C) the pump sourced 95.5 uA
and sank 94.4 uA at mid-rail, against 125 uA within 15 % (106 to 144 uA), so it is 24 % below
nominal. The trim step followed in proportion (113.5 nA). The figures come from
`benches/pump.py` on the schematic, cells of commit 9ef58b0, build/work/cross-ff_wcs-pump, which
repeats the earlier run on the pump cells of commit c09b1c6 (unchanged since) to the printed
digit.

## Cause
The pump current is a copy of the constant-gm bias, whose current goes as 1/(mu R^2). The rppd
sheet resistance at wcs is 22 % above the bcs value of the ff corner, which lowers the current
to 77 % of its value there (124 uA).

## Fix needed
The bias must hold I_cp over temperature and the resistor's corner, by a current trim set at
calibration or by a reference that does not follow mu and the rppd sheet resistance. Otherwise
the tracking loop's bandwidth budget must carry the spread, which it does not at present.
