* Injection bench, oscillator with receiver and pulse generator
* Set by the script: fref band vctl inj tr0

.param tref={1/fref} tedge=50p

* power the bench
vdd vdd 0 {vdd}

* bias the blocks, with a diode load on the pump output
xbias ib_vco ib_cp ib_div ib_buf vmid vdd 0 bias
xicp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1

* set band and tuning voltage through kit resistors
vband bands 0 {band*vdd}
xrband bands band 0 rppd w=0.5u l=4u b=0
vctl ctls 0 {vctl}
xrctl ctls vctl 0 rppd w=0.5u l=4u b=0

* tie the primary centre tap to VDD
xwind pp pn vdd sp sn sct windings
xcore pp pn sp sn sct vctl band vmid ib_vco vdd 0 vco_core

* load the tank with the divider
xdiv pp pn dip din dqp dqn ib_div vdd 0 div2_cml
xlq dqp 0 cap_cmim w=2.6u l=2.6u
xlqn dqn 0 cap_cmim w=2.6u l=2.6u
xlip ip 0 cap_cmim w=3.6u l=3.6u

* drive the reference with 50 ps edges through the source resistor
vref refs 0 pulse(0 {vdd} {tr0} {tedge} {tedge} {tref/2-tedge} {tref})
xrs refs refin 0 rppd w=1u l=2u b=0
xrx refin ref vdd 0 ref_rx
* estimate the PFD input
xlref ref 0 cap_cmim w=2u l=2u

* set the enables through kit resistors
vinj injs 0 {inj*vdd}
xrinj injs inj_en 0 rppd w=0.5u l=4u b=0
vsmp smps 0 0
xrsmp smps smp_en 0 rppd w=0.5u l=4u b=0
xinj ref inj_en smp_en pp pn ip late vdd 0 inj_pulse

* start the tank from a kick
.ic v(pp)={vdd+0.1} v(pn)={vdd-0.1}
.options method=trap klu
