# inj_pulse: the split driver's first windows were too long, then too low at ss

## Seen
The split driver was first checked on the pulse generator alone (the reference receiver and
`inj_pulse`, the tank nodes held at VDD, 0.5 ps steps, schematic), reading how long the switch's
gate stays above V_b + V_th, with V_th the switch's own threshold from the model.

| Attempt | tt | ss | ff |
|---|---|---|---|
| delayed edge through two inverters | gate held high | | |
| starved stage 2 to 32 um, four stages each way | 106 to 140 ps | 141 to 193 ps | 84 to 110 ps |
| starved stage unstarved (gate at VDD), 2 um | 82 ps | 116 ps | 60 ps |
| two more stages on the reference, 8 um NAND stack | 24 ps, gate to 1.01 V | 6 to 11 ps, gate to 0.91 V | 29 to 30 ps |
| 16 um NAND stack, 2.5 um load on ref_a | 37 ps | 40 ps | 37 ps |

## Cause
The delayed path had three inversions after the starved stage, so its edge fell and opened the
pull-up's series device instead of ending it. The starved stage's delay is mostly the dip that
its falling edge couples into `nb`, so a wider device made it slower, not faster, and the stage
alone is longer than a window of 0.2 T. With the window cut by two extra stages on the reference
path, the NAND that fires the pull-up was too slow at ss: the delayed edge arrived while the
gate was still rising, so the gate peaked at 0.91 V against a threshold at about 0.89 V.

## Fix
The delayed edge passes three inverters and rises. The reference path has two stages more than
the delayed one, the second loaded by a 2.5 um NMOS that sets the window. The NAND's NMOS stack
is 16 um, so the gate reaches 0.98 to 1.19 V and the window is 37 to 41 ps at every corner on
the gate alone. In the PRC runs with the tank the window at tt was 49 to 50 ps with the 10 um
switch (see doc/failures/inj-short-window-prc.md).

## Runs
build/work/pg_tt, pg_ss and pg_ff (the gate script build/work/pg/gate.py, one run a setting).
