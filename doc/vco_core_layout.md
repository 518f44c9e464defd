# Oscillator core layout

`layout/vco_core.py` draws `vco_core` (`make gds`, to `build/gds/vco_core.gds`). The kit's PCells,
run through the klayout module of the EDA Python, draw the devices; gdstk places them and draws
every strap, bus, via and label. The windings stay pi models outside the cell (`cells/windings.spice`).
The plot `doc/vco_core_layout.png` is made from the built GDS by `layout/plot.py` (`make
layout-plot`).

## Floor plan

The cell is 86.3 by 122.6 um (10580 um2, the `lvs` check's area figure). It is symmetric about
x = 0, the tank's axis, and runs from the secondary at the top to the supply rail at the bottom.

| Part | Where | Why |
|---|---|---|
| Varactor banks | five banks of two rows by eight columns between the sp spine (left) and the sn spine (right): two NMOS banks (band 1), a PMOS band-0 bank, the PMOS offset bank, a second PMOS band-0 bank | every bank is a checkerboard of sp and sn units, so each net's units have the bank's centre as their centroid; the units sit on one column grid that is symmetric about the axis |
| Gate buses | two Metal2 buses a row, 0.8 um apart; sp's runs next to the units in one row and sn's in the other, and the outer buses of two banks that meet are of one net | sp and sn see the same wiring, and the buses couple little (36 fF between sp and sn in the extraction) |
| Spines | sp and sn, Metal2 to TopMetal1, 3 um wide, up to the winding ports at the top edge | the tank's current on wide upper metal toward the windings |
| vctl | the tuning banks' source/drain rails, joined on Metal3 up the axis to the top edge | the rails carry no RF current; the axis keeps sp and sn's coupling to vctl equal |
| n-well | one well under the three PMOS banks, tied to vdd by four taps in the offset bank's rail (which is vdd) | each PMOS unit lies within the latch-up distance of a tie |
| Pair | xm1 left, xm2 right of the axis, gates up to the bias resistors, drains on Metal2 to TopMetal2 trunks (pp, pn) that run to the bottom edge | mirror images about the axis |
| Tail and mirror | the tail under the pair on the axis, the mirror diode beside it on one gate strap; the tail node on Metal5 down the axis to the tail capacitor's bottom plate | |
| Capacitors | the coupling capacitors either side, each with its bottom plate on its own gate and its top plate on the far drain through a TopMetal1 strap; the 0.6 pF tail capacitor on the axis, its top plate on vss through a TopMetal1 strap from the rail; the bias and centre-tap capacitors at the bottom | MIM top plates carry a TopMetal1 collar 0.65 um past the MIM, so that straps leave the plate at least 0.6 um from its edge |
| V_C driver | bottom right, beside the centre-tap capacitor; sct labelled on its TopMetal1 | |
| Supplies | a substrate-tie strip under the varactors and a Metal1 to Metal5 vss rail along the bottom, joined on Metal4; vdd on Metal4 from the offset rail to the driver | |

Every port is labelled on metal in the top cell: sp, sn (TopMetal1), pp, pn (TopMetal2), vctl,
ib (Metal3), sct (TopMetal1), band, vdd, vss and vmid (Metal1). vmid is a port of the cell that
this core does not use; its label sits on a small piece of Metal1 of its own.

## Checks

`signoff run signoff/vco_core.toml` runs the kit's KLayout DRC deck, Magic's extraction and
netgen's match (LVS: 96 devices and 11 ports), and the `core` bench on the extraction at tt, ss and
ff. Antenna and density rules are not run by that check (signoff says so in its notes).

## The netlist that is simulated

Magic writes one device for every gate finger. `layout/merge_fingers.py` (`make extracted`)
joins the fingers back into the schematic's units, each with the schematic's finger count, and
keeps every capacitance and resistor of Magic's netlist (390 fF of wiring, the `pex` figure).
Both configurations simulate this netlist through their `extracted` key; signoff matches it to
the schematic. Why the fingers are joined, and how the bands moved when the core was first
drawn, is in doc/failures/core-merged-instances.md and doc/failures/core-extraction-shift.md.
