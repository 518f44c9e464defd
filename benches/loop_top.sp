* Whole loop on transistors
* Set by the driver: fref vctl0 vc10 band pol qsel code0..code3 tr0 ton tinj tskip tback tstop
* tsave tmax

.param tref={1/fref} tedge=50p

* supplies
Vdd vdd 0 {vdd}

* reference through its source resistor; the driver adds the source Vref, held low until tr0
Xrs refs refin 0 rppd w=1u l=2u b=0

* logic presets through kit resistors; the pump is enabled and the latch re-armed at ton,
* injection is enabled at tinj and off from tskip to tback
Vhigh highs 0 {vdd}
Vlow lows 0 0
Vinj injs 0 pwl(0 0 {tinj} 0 {tinj+tedge} {vdd} {tskip} {vdd} {tskip+tedge} 0 {tback} 0 {tback+tedge} {vdd})
Xrinj injs inj_en 0 rppd w=0.5u l=4u b=0
Xrsmp lows smp_en 0 rppd w=0.5u l=4u b=0
Xrpark lows park 0 rppd w=0.5u l=4u b=0
Vcpen cpens 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd})
Xrcpen cpens cp_en 0 rppd w=0.5u l=4u b=0
Vrearm rearms 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd} {ton+1n} {vdd} {ton+1n+tedge} 0)
Xrrearm rearms rearm 0 rppd w=0.5u l=4u b=0
Vband bands 0 {band*vdd}
Xrband bands band 0 rppd w=0.5u l=4u b=0
Vpol pols 0 {pol*vdd}
Xrpol pols pol 0 rppd w=0.5u l=4u b=0
Vqsel qsels 0 {qsel*vdd}
Xrqsel qsels qsel 0 rppd w=0.5u l=4u b=0
Xrhold lows fb_hold 0 rppd w=0.5u l=4u b=0
Vt0 t0s 0 {code0*vdd}
Xrt0 t0s trim0 0 rppd w=0.5u l=4u b=0
Vt1 t1s 0 {code1*vdd}
Xrt1 t1s trim1 0 rppd w=0.5u l=4u b=0
Vt2 t2s 0 {code2*vdd}
Xrt2 t2s trim2 0 rppd w=0.5u l=4u b=0
Vt3 t3s 0 {code3*vdd}
Xrt3 t3s trim3 0 rppd w=0.5u l=4u b=0

* the IP
Xgate highs gate_en 0 rppd w=0.5u l=4u b=0
Xtop refin ck6g4p ck6g4n gki gkq fb lclk vctl band pol inj_en smp_en cp_en park rearm
+ trim0 trim1 trim2 trim3 gate_en lock miss late qsel fb_hold vdd 0 bacrys_top

* PHY and logic loads
XLp ck6g4p 0 cap_cmim w=8.2u l=8.2u
XLn ck6g4n 0 cap_cmim w=8.2u l=8.2u
XLi gki 0 cap_cmim w=3.6u l=3.6u
XLq gkq 0 cap_cmim w=3.6u l=3.6u
XLl lclk 0 cap_cmim w=3.6u l=3.6u

* start the tank from a kick, V_Ctrl and the filter from the settled state
* A small imbalance starts the divider, which is symmetric.
.ic v(xtop.pp)={vdd+0.1} v(xtop.pn)={vdd-0.1} v(xtop.xdiv.ip)=0.1 v(xtop.xdiv.qp)=0.1
* start the feedback stages in one state
* Their dynamic nodes float at the operating point, and ngspice left them where its iterations
* ended, so runs that differed only in V_Ctrl and the codes started the fourth stage in opposite
* states, half a reference period apart (doc/failures/loop-divider-start-state.md).
.ic v(xtop.xdiv.d1b)=0 v(xtop.xdiv.xd1.x)={vdd} v(xtop.xdiv.d2b)=0 v(xtop.xdiv.xd2.x)=0
.ic v(xtop.xdiv.d3b)={vdd} v(xtop.xdiv.xd3.x)={vdd} v(xtop.xdiv.d4b)={vdd} v(xtop.xdiv.xd4.x)=0
.ic v(vctl)={vctl0} v(xtop.xlpf.n1)={vc10}

* KLU: a free run of this deck (schematic, tt, 200 MHz) took 266 s against 313 s, with the
* feedback phase within 0.1 ps of the default solver's
* Allow 1000 Newton iterations for the initial point. At ss and 192 MHz it needs more than the
* default 100, and ngspice's fallbacks then ran the free run past the bench's time limit.
.options method=trap reltol=1e-3 rshunt=1e10 klu itl1=1000
.tran {tmax} {tstop} {tsave} {tmax}
.meas tran idd_avg avg i(vdd) from={tsave} to={tstop}
.meas tran vc1_start find v(xtop.xlpf.n1) at={tsave+0.1n}
.meas tran vc1_end find v(xtop.xlpf.n1) at={tstop-0.1n}
.meas tran vctl_end find v(vctl) at={tstop-0.1n}
.control
set num_threads=1
run
wrdata top.txt v(xtop.ref) v(fb) v(xtop.pp) v(xtop.pn) v(xtop.cki)
rusage everything
quit
.endc
