* Oscillator with its tank loads and the pulse generator
* Set by the driver: fref vctl0 ramp tramp ramp2 tramp2 band tr0 injon tstop tsave tmax

.param tref={1/fref} tedge=50p

* supplies and bias
Vdd vdd 0 {vdd}
Xbias ib_vco ib_cp ib_div ib_buf vmid vdd 0 bias
Xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u
Xtref ib_vco ib_tail vdd 0 tail_ref

* V_Ctrl held by the bench, stepped by ramp at tramp and by ramp2 at tramp2, band through a kit
* resistor
Vctl vctl 0 pwl(0 {vctl0} {tramp} {vctl0} {tramp+0.5n} {vctl0+ramp} {tramp2} {vctl0+ramp}
+ {tramp2+0.5n} {vctl0+ramp+ramp2})
Vband bands 0 {band*vdd}
Xrband bands band 0 rppd w=0.5u l=4u b=0

* oscillator, primary centre tap at VDD
Xw pp pn vdd sp sn sct windings
Xcore pp pn sp sn sct vctl band vmid ib_tail vdd 0 vco_core

* tank loads: divider with its converters, output buffer into the PHY load
Xdiv pp pn ip in qp qn ib_div vdd 0 div2_cml
Xcvi ip in cki vdd 0 cml2cmos
Xcvq qp qn ckq vdd 0 cml2cmos
XLi cki 0 cap_cmim w=3.6u l=3.6u
XLq ckq 0 cap_cmim w=3.6u l=3.6u
Xbuf pp pn ck6g4p ck6g4n ib_buf vdd 0 cml_buf
XLp ck6g4p 0 cap_cmim w=8.2u l=8.2u
XLn ck6g4n 0 cap_cmim w=8.2u l=8.2u

* reference from tr0, receiver and pulse generator
Vref refs 0 pulse(0 {vdd} {tr0} {tedge} {tedge} {tref/2-tedge} {tref})
Xrs refs refin 0 rppd w=1u l=2u b=0
Xrx refin ref vdd 0 ref_rx
Vinj injs 0 {injon*vdd}
Xrinj injs inj_en 0 rppd w=0.5u l=4u b=0
Vlow lows 0 0
Xrsmp lows smp_en 0 rppd w=0.5u l=4u b=0
Xinj ref inj_en smp_en pp pn cki late vdd 0 inj_pulse

* A small imbalance starts the divider, which is symmetric.
.ic v(pp)={vdd+0.1} v(pn)={vdd-0.1} v(ip)=0.1 v(qp)=0.1
* KLU, as in loop_top.sp; this deck was not timed without it
.options method=trap rshunt=1e10 klu
.tran {tmax} {tstop} {tsave} {tmax}
.control
set num_threads=1
run
wrdata osc.txt v(ref) v(pp) v(pn)
rusage everything
quit
.endc
