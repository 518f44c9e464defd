# Oscillator band plan moved with the real loads

Seen: with the tank loaded by the 40 fF estimate, band 0 at vctl = 0.6 V ran at 6.13 GHz. With
div2_cml and inj_pulse instantiated (and the estimate's share for cml_buf) the same point ran at
5.81 GHz, which left 6.4 GHz out of reach (`vco` bench and a point run at tt, L_P = 6.2 nH).

Cause: the three cells put 73.5 fF on each tank node, not 40 fF (AC at 6.3 GHz at their DC
operating point: div2_cml 32.5 fF, inj_pulse 25.8 fF, cml_buf 15.3 fF). The primary's own
capacitance is small, so the load moves the frequency by several percent.

Fix: L_P was lowered and the plan was set again with the real cells in the bench. The `vco`
bench now instantiates the cells whenever the netlist contains them.
