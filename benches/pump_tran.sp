* Pump, detector and filter in closed-loop conditions
Vdd vdd 0 {vdd}
xbias ib_vco ib ib_div ib_buf vmid vdd 0 bias

* load the other bias outputs like their consumers
xlv ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4
xld ib_div ib_div 0 0 sg13_lv_nmos w=8u l=1u ng=4
xlb ib_buf ib_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4

* drive reference and feedback through 1 kOhm source resistors
* pump.py replaces the upper-case words, the reference edges among them.
Vref refs 0 pwl(REFPOINTS)
Vfb fbs 0 pulse(0 {vdd} {tfb} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
xrref refs ref 0 rppd w=1u l=3.8u b=0
xrfb fbs fb 0 rppd w=1u l=3.8u b=0

* rearm once after power-up
Vrearm rearms 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xrra rearms rearm 0 rppd w=1u l=3.8u b=0

* set static controls
Vt0 t0 0 {vdd*b0}
Vt1 t1 0 {vdd*b1}
Vt2 t2 0 {vdd*b2}
Vt3 t3 0 {vdd*b3}
Ven en 0 {vdd}
Vpark park 0 0
Vpol pol 0 0

xpfd ref fb up upb dn dnb lock miss rearm vdd 0 pfd
xcp up upb dn dnb t0 t1 t2 t3 en miss park pol vctl vmid ib vdd 0 cp
xlpf vctl 0 lpf

* stand in for the varactors' 0.5 pF on vctl (vco bench)
xcvar vctl 0 cap_cmim w=18.3u l=18.3u

* load lock like a logic input
xll lock 0 cap_cmim w=1.8u l=1.8u

.ic v(vctl)={vdd/2} v(xlpf.n1)={vdd/2}
.options method=trap
.control
set num_threads=1
tran TSTEP TEND
wrdata OUTFILE v(vctl) v(miss) v(lock)
FOURIER
quit
.endc
