# Oscillator core: one instance per varactor group stopped ngspice and read low

## Seen
Magic's netlist of the drawn core has one device for every gate finger (653 in all), and its
transient runs took four to five times as long as the schematic's (about 150 s against 34 s a
run of the `vco` bench at tt, run here by hand). A first joining of the fingers made one
instance of each parallel set (a varactor group of 112 fingers became one device with ng = 112).
With it the `vco` bench's run at ff, band 1, V_Ctrl = 0.342 V stopped: "Timestep too small ...
trouble with node vctl#branch" at 86 ps, with KLU; the same deck ran without KLU. The same
netlist also read the tank's amplitude at 0.50 to 0.71 V in band 1 below V_Ctrl = 0.5 V, against
about 1.0 V on the schematic.

## Cause
The kit's MOS model has terms that depend on the finger count (`ng`) of an instance, for the
gate's width in charge and its fringe capacitance among them. One instance of 112 fingers, eight
of 16 and 112 of one finger each run differently: joined in 16-finger instances the same layout
read 6.114 to 6.407 GHz in band 1 at tt with 1.03 to 1.13 V, and in 8-finger instances 6.073 to
6.359 GHz with 1.06 to 1.15 V (runs here by hand on a scratch driver around benches/vco.py). None
of these is wrong to ngspice; only the drawn unit is what the PCell and the schematic describe.

## Fix
`layout/merge_fingers.py` joins the fingers into as many instances as the schematic has devices
on the same nets, each with the schematic's finger count, which is how the PCell draws one unit,
and fails when the fingers do not make whole units. Every capacitance and resistor of Magic's
netlist is kept. Both configurations simulate this netlist (`extracted` in their `vco_core`
entries), which LVS matches to the schematic. Magic's own per-finger netlist is not simulated in
CI; in the first drawing's AC run at tt (band 0, V_Ctrl = 0.6 V) it put 278 fF across the
secondary against 232 fF with one instance a group, so its bands lie lower.
