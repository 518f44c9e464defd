* Bacrys top level, every analog block
.subckt bacrys_top refin ck6g4p ck6g4n gki gkq fb lclk vctl band pol inj_en smp_en cp_en park
+ rearm trim0 trim1 trim2 trim3 gate_en lock miss late qsel fb_hold vdd vss

* bias and references
xbias ib_vco ib_cp ib_div ib_buf vmid vdd vss bias
xtref ib_vco ib_tail vdd vss tail_ref
xrx refin ref vdd vss ref_rx

* oscillator and windings, primary centre tap at VDD
xw pp pn vdd sp sn sct windings
xcore pp pn sp sn sct vctl band vmid ib_tail vdd vss vco_core

* injection and timing sampler
xinj ref inj_en smp_en pp pn cki late vdd vss inj_pulse

* output buffer and divider chain
xbuf pp pn ck6g4p ck6g4n ib_buf vdd vss cml_buf
xdiv pp pn ib_div gate_en ref fb_hold qsel cki ckq fb lclk gki gkq vdd vss divider_chain

* tracking loop
xpfd ref fb up upb dn dnb lock miss rearm vdd vss pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 cp_en miss park pol vctl vmid ib_cp vdd vss cp
xlpf vctl vss lpf
.ends bacrys_top
