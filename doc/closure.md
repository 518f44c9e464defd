# Loop closure

The loop was first closed on behavioural blocks in `benches/closure/behavioural.sp`, run by
`benches/closure/behavioural.py` at tt. That deck has a phase-domain oscillator (K_vco 450 MHz/V),
a divider model, an XSPICE tri-state PFD with a 60 ps reset delay, a behavioural 125 uA pump and
the plan's filter built from kit parts (7 kOhm rppd, 60 pF and 3 pF cap_cmim). It shows that the
plan's loop settles. Run at tt from a phase error of 0.1 oscillator cycles and 20 mV on V_Ctrl,
the feedback settles 9.3 ps after the reference with injection off and 9.8 ps with beta = 0.7,
with a spread under 0.01 ps over the last ten cycles of a 4 us run.

The pump path (PFD, pump, filter, bias, receiver and pulse generator) then replaced the
behavioural blocks in one step, which is the settling deck of the loop bench
(`benches/loop_settle.sp`), and the whole IP went into the ten-cycle deck
(`benches/loop_top.sp`). The blocks were not swapped one at a time. What broke on the way is in
`doc/failures/loop-*.md`: the filter's preset lost behind the capacitor's series resistor, the
decks' operating point, every analysis running twice, the injection fit, and the lock-point
search.
