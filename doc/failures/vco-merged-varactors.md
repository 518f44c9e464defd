# Varactor groups merged into one instance

## Seen
To cut simulation time, each varactor group of `vco_core` (12, 10 and 6 units a side, each
4 um with 8 fingers) was written as one instance with the summed width and fingers. In a
transient of the core alone at tt, band 1, V_Ctrl = 0.6 V, with 70 fF on each tank node, the
merged netlist oscillated at 6.566 GHz and the per-unit netlist at 6.309 GHz. The merged netlist
ran 4.5 times faster.

## Cause
The kit's RF mode (rfmode = 1) does not scale its gate network with the finger count in the way
that repeated instances do, so a merged group is not the same device. The cause inside the model
was not traced.

## Fix
The per-unit netlist is kept, since it is what the oscillator was sized with and what its bench
measured. The cost is about 7 ms a time step for the core.
