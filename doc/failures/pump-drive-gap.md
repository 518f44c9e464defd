# Pump offset from a gap in the sink's steering

## What was seen
With coincident reference and feedback edges and V_Ctrl held at mid-rail, the PFD and pump
sank 13.5 fC a cycle at tt (pump offset probe, schematic, 1 ps steps), and the shortest UP and
DN pulses were 390 ps wide. A first rework drove every switch gate two stages after its NAND,
the vctl switch of the source and the dummy switch of the sink through a transmission gate
held on and the other two through an inverter. It still sank 12.0 fC at tt and 20.2 fC at ss.

## Cause
The pump node of each side (sp, sn) carries the drain of a wide cascode, so it cannot follow
the steering during a switch edge. When a side's dummy switch turns off before its vctl switch
turns on, the node drifts by the current times that gap, and the charge comes out of vctl when
the vctl switch closes. At turn-off the same gap empties into the dummy node instead. The
original drive gave the sink such a gap and the source none. A current probe on each switch
showed the sink's share of a pulse 95 ps longer than the source's. The transmission gate led
the inverter by about 60 ps, which left the same order of gates, so the rework kept the gap on
the sink alone.

## Fix
Both sides now use the same order. The source's dummy switch is driven by a NOR of the
complement inputs (`upb`, `dnb` through the polarity swap) and its vctl switch by an inverter
after the NOR, just as the sink uses a NAND and an inverter. Each side now has its gap at
turn-on, and the width of the NOR's NMOS trims the remaining difference. The PFD output
drivers were made three times wider so that the pump's load, which moves with `pol`, no
longer skews UP against DN.

## Run
Scratch probe decks of `pfd`, `cp` and `bias` with V_Ctrl held by a source, at tt, ss and ff,
pol 0 and 1, then the `pump` bench at each corner.
