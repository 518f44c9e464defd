* Pump net charge with coincident edges
Vdd vdd 0 {vdd}
xbias ib_vco ib ib_div ib_buf vmid vdd 0 bias

* load the other bias outputs like their consumers
xlv ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4
xld ib_div ib_div 0 0 sg13_lv_nmos w=8u l=1u ng=4
xlb ib_buf ib_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4

* drive reference and feedback through 1 kOhm source resistors
* pump.py writes the feedback edges, which start on the reference edges and then walk away
* from them by a fixed step a cycle.
Vref refs 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Vfb fbs 0 pwl(FBPOINTS)
xrref refs ref 0 rppd w=1u l=3.8u b=0
xrfb fbs fb 0 rppd w=1u l=3.8u b=0

* rearm once after power-up
Vrearm rearms 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xrra rearms rearm 0 rppd w=1u l=3.8u b=0

* set static controls, trim code 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Ven en 0 {vdd}
Vpark park 0 0
Vpol pol 0 {vdd*pol}

xpfd ref fb up upb dn dnb lock miss rearm vdd 0 pfd
xcp up upb dn dnb t0 t1 t2 t3 en miss park pol vctl vmid ib vdd 0 cp

* hold vctl so that the charge of each cycle is read from the source
Vc vctl 0 {vhold}

* load lock like a logic input
xll lock 0 cap_cmim w=1.8u l=1.8u

.options method=trap
.control
set num_threads=1
tran TSTEP TEND 0 TSTEP
wrdata OUTFILE v(up) v(dn) v(lock) i(vc)
quit
.endc
