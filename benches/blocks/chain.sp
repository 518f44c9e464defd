* Divider path on a tank-like drive, one supply a block
* A 10 Gohm shunt on every node lets the operating point converge with the initial
* conditions below. It draws at most 0.1 nA a node.
.options method=trap rshunt=1e10

* supplies, one for each block so that each block's power is seen
Vdiv vdd_div 0 {vdd}
Vcvt vdd_cvt 0 {vdd}
Vtspc vdd_tspc 0 {vdd}
Vret vdd_ret 0 {vdd}
Vgate vdd_gate 0 {vdd}
Iib vdd_div ib 50u

* tank drive through kit resistors
Vtp tp 0 sin({vdd} {atank/2} {ftank} 0 0 0)
Vtn tn 0 sin({vdd} {atank/2} {ftank} 0 0 180)
xrsp tp ckp 0 rppd w=2u l=0.77u b=0
xrsn tn ckn 0 rppd w=2u l=0.77u b=0

* hold and qsel low through kit resistors, as the logic leaves them when locked
Vlow lows 0 0
xrhold lows hold 0 rppd w=0.5u l=4u b=0
xrqsel lows qsel 0 rppd w=0.5u l=4u b=0

* gate enable from a logic-like edge
Ven env 0 pwl(0 0 {ton} 0 {ton+40e-12} {vdd} {toff} {vdd} {toff+40e-12} 0)
xren env gate_en 0 rppd w=1u l=2u b=0

* divider path
xdiv ckp ckn ip in qp qn ib vdd_div 0 div2_cml
xcvi ip in cki vdd_cvt 0 cml2cmos
xcvq qp qn ckq vdd_cvt 0 cml2cmos
xd1 cki d1 d1b vdd_tspc 0 tspc_div
xl2 d1 l2 l2b vdd_tspc 0 tspc_div
xl3 l2 l3 l3b vdd_tspc 0 tspc_div
xl4 l3 l4 l4b vdd_tspc 0 tspc_div
xl5 l4 lclk l5b vdd_tspc 0 tspc_div
xd2 d1 hold d2 d2b vdd_tspc 0 tspc_div_holdhi
xd3 d2 hold d3 d3b vdd_tspc 0 tspc_div_holdlo
xd4 d3 hold d4 d4b vdd_tspc 0 tspc_div_holdhi
xrt d4b d1 cki ckq qsel fb vdd_ret 0 retime_ff
xgate cki ckq gate_en gki gkq vdd_gate 0 clk_gate

* loads: a PFD-like input on fb, a logic clock input on lclk, 50 fF on each gated clock
xlfb fb 0 cap_cmim w=2.6u l=2.6u
xllc lclk 0 cap_cmim w=2.6u l=2.6u
xlgi gki 0 cap_cmim w=5.8u l=5.8u
xlgq gkq 0 cap_cmim w=5.8u l=5.8u

* break the symmetric start, which a noiseless simulation keeps
.ic v(ip)=1.1 v(in)=0.8 v(qp)=1.1 v(qn)=0.8 v(ib)=0.55 v(xdiv.cb)={0.78*vdd} v(xdiv.gp)={0.78*vdd} v(xdiv.gn)={0.78*vdd}

.control
set num_threads=1
tran {tstep} {tstop} 0 {tstep}
meas tran i_div avg i(Vdiv) from={tmeas} to={tstop}
meas tran i_cvt avg i(Vcvt) from={tmeas} to={tstop}
meas tran i_tspc avg i(Vtspc) from={tmeas} to={tstop}
meas tran i_ret avg i(Vret) from={tmeas} to={tstop}
meas tran i_gate avg i(Vgate) from={tmeas} to={tstop}
wrdata chain.txt v(ip) v(in) v(cki) v(ckq) v(d1) v(d4) v(fb) v(lclk) v(gki) v(gkq)
.endc
