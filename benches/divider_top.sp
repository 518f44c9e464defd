* Divider bench, oscillator with its loads, divider chain's first stage and pulse generator
* Set by the script: band vctl, and the sources vref (refs), vinj (injs), vsmp (smps)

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

* oscillator, primary centre tap at VDD
xwind pp pn vdd sp sn sct windings
* tail reference between the bias and the core
xtref ib_vco ib_tail vdd 0 tail_ref
xcore pp pn sp sn sct vctl band vmid ib_tail vdd 0 vco_core

* divide by 2 and convert both halves
xdiv pp pn dip din dqp dqn ib_div vdd 0 div2_cml
xconvi dip din ip vdd 0 cml2cmos
xconvq dqp dqn iq vdd 0 cml2cmos

* first TSPC stage on the I clock, loaded by the next stages' clocks
xd1 ip d1 d1b vdd 0 tspc_div
* 2.6u square: about 10 fF, the gates of the logic, hold and retime stages on d1
xld1 d1 0 cap_cmim w=2.6u l=2.6u
* 3u square: the retime flip-flop, the clock gate and the wire, beside the TSPC stage
xlip ip 0 cap_cmim w=3u l=3u
* 3.6u square: the Q clock's retime and gate inputs and wire
xliq iq 0 cap_cmim w=3.6u l=3.6u

* output buffer into the PHY load
xbuf pp pn bop bon ib_buf vdd 0 cml_buf
* 8.2u square: the PHY's clock input and route
xphyp bop 0 cap_cmim w=8.2u l=8.2u
xphyn bon 0 cap_cmim w=8.2u l=8.2u

* receive the reference through the source resistor
xrs refs refin 0 rppd w=1u l=2u b=0
xrx refin ref vdd 0 ref_rx
* 2u square: the PFD input
xlref ref 0 cap_cmim w=2u l=2u

* set the enables through kit resistors
xrinj injs inj_en 0 rppd w=0.5u l=4u b=0
xrsmp smps smp_en 0 rppd w=0.5u l=4u b=0
xinj ref inj_en smp_en pp pn ip late vdd 0 inj_pulse

* start the tank from a kick
.ic v(pp)={vdd+0.1} v(pn)={vdd-0.1} v(dip)=0.1 v(dqp)=0.1
.options method=trap klu
.end
