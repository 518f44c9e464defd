* Divider chain with the feedback hold and the I or Q retiming
* A 10 Gohm shunt on every node lets the operating point converge with the initial
* conditions below. It draws at most 0.1 nA a node.
.options method=trap rshunt=1e10

Vdd vdd 0 {vdd}
Iib vdd ib 50u

* tank drive through kit resistors
Vtp tp 0 sin({vdd} {atank/2} {ftank} 0 0 0)
Vtn tn 0 sin({vdd} {atank/2} {ftank} 0 0 180)
xrsp tp ckp 0 rppd w=2u l=0.77u b=0
xrsn tn ckn 0 rppd w=2u l=0.77u b=0

* reference at a 32nd of the tank frequency, 50 ps edges through a kit resistor
Vref refs 0 pulse(0 {vdd} {tref0} 50p 50p {0.5/fref-50p} {1/fref})
xrref refs ref 0 rppd w=1u l=3.8u b=0

* logic inputs through kit resistors: hold set at thold and cleared at trel, qsel fixed
Vhold holds 0 pwl(0 0 {thold} 0 {thold+40p} {vdd} {trel} {vdd} {trel+40p} 0)
xrhold holds fb_hold 0 rppd w=0.5u l=4u b=0
Vqsel qsels 0 {qsel*vdd}
xrqsel qsels qsel 0 rppd w=0.5u l=4u b=0
Vgate gates 0 0
xrgate gates gate_en 0 rppd w=0.5u l=4u b=0

xchain ckp ckn ib gate_en ref fb_hold qsel cki ckq fb lclk gki gkq vdd 0 divider_chain

* loads: a PFD-like input on fb, a logic clock input on lclk, 50 fF on each gated clock
xlfb fb 0 cap_cmim w=2.6u l=2.6u
xllc lclk 0 cap_cmim w=2.6u l=2.6u
xlgi gki 0 cap_cmim w=5.8u l=5.8u
xlgq gkq 0 cap_cmim w=5.8u l=5.8u

* break the symmetric start, which a noiseless simulation keeps
.ic v(xchain.ip)=1.1 v(xchain.in)=0.8 v(xchain.qp)=1.1 v(xchain.qn)=0.8 v(ib)=0.55
.ic v(xchain.xdiv.cb)={0.78*vdd} v(xchain.xdiv.gp)={0.78*vdd} v(xchain.xdiv.gn)={0.78*vdd}

.control
set num_threads=1
tran {tstep} {tstop} 0 {tstep}
let release = v(vdd) - v(xchain.hold)
wrdata hold.txt v(ref) v(xchain.hold) release v(fb) v(lclk) v(cki) v(ckq)
.endc
