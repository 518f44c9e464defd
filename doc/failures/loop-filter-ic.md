# Filter preset lost behind the capacitor's series resistor

## Seen
The first settling run started with `.ic` on V_Ctrl and on the filter node `n1` at 0.6 V, with
`uic`. After 50 ns at tt the integrating capacitor stood at 7 mV.

## Cause
The kit's `cap_cmim` is a 55 mOhm resistor in series with the capacitor, whose plate is an
internal node (`1`) of the subcircuit. With `uic` that node starts at zero, and the small resistor
pulls `n1` down to it at once.

## Fix
The loop bench writes the initial condition on the internal plate node of every `cap_cmim` on
`vctl` and `n1`, found by reading `cells/lpf.spice`.
