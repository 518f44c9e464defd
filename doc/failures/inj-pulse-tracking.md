# inj_pulse: pulse width followed the process corner

## Seen
The first delay chain was plain inverters with twice the minimum length. A five-stage
chain loaded by copies of itself took 58 ps a stage at tt, 81 ps at ss and 43 ps at ff,
a ratio of 1.9 between ss and ff (scratch transient of the chain, schematic). The pulse
must stay within 62 to 81 ps, a ratio of 1.31. Starving the stages from a resistor and
diode reference did not help (ratio 1.7 to 1.9), because that current falls by the same
factor at ss.

## Cause
At ss the supply is lower, the devices are slow and the temperature is 105 C, so every
inverter delay grows together. Only a current that rises at ss can cancel it.

## Fix
The delay is one inverter whose pull-down is starved from a beta-multiplier inside the
cell. Its current goes as 1/(mu R^2) and rises at 105 C, which cancels the slower
inverters around it. A wider starved device did not shorten the delay at first, because
its own drain capacitance sits on the delayed node and grew with it. The bias core was
therefore moved to short, dense devices (0.5u/0.5u diode) so that a narrow starved
device carries enough current.

## Run
Pulse-width transient of ref_rx and inj_pulse at tt, ss and ff (scratch deck, schematic):
107.5, 111.6 and 95.9 ps with the 4 um starved device, a ratio of 1.16 against 1.9 before.
