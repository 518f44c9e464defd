* Noise bench, the oscillator and its loads held at one point of the cycle
* Set by the script: band vctl, the held voltages hold_* and the port weights weight_*

* power the bench
vdd vdd 0 {vdd}

* bias the blocks, with a diode load on the pump output
xbias ib_vco ib_cp ib_div ib_buf vmid vdd 0 bias
xicp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
xtref ib_vco ib_tail vdd 0 tail_ref

* set band and tuning voltage through kit resistors
vband bands 0 {band*vdd}
xrband bands band 0 rppd w=0.5u l=4u b=0
vctl ctls 0 {vctl}
xrctl ctls vctl 0 rppd w=0.5u l=4u b=0

* oscillator, primary centre tap at VDD
xwind pp pn vdd sp sn sct windings
xcore pp pn sp sn sct vctl band vmid ib_tail vdd 0 vco_core

* load the tank with the divider, its converters and the output buffer into the PHY load
xdiv pp pn dip din dqp dqn ib_div vdd 0 div2_cml
xconvi dip din ip vdd 0 cml2cmos
xconvq dqp dqn iq vdd 0 cml2cmos
xlip ip 0 cap_cmim w=3.6u l=3.6u
xliq iq 0 cap_cmim w=3.6u l=3.6u
xbuf pp pn bop bon ib_buf vdd 0 cml_buf
xphyp bop 0 cap_cmim w=8.2u l=8.2u
xphyn bon 0 cap_cmim w=8.2u l=8.2u

* receive the reference through the source resistor, low between edges
vref refs 0 0
xrs refs refin 0 rppd w=1u l=2u b=0
xrx refin ref vdd 0 ref_rx
xlref ref 0 cap_cmim w=2u l=2u

* set the enables through kit resistors, injection enabled and the sampler off
vinj injs 0 {vdd}
xrinj injs inj_en 0 rppd w=0.5u l=4u b=0
vsmp smps 0 0
xrsmp smps smp_en 0 rppd w=0.5u l=4u b=0
xinj ref inj_en smp_en pp pn ip late vdd 0 inj_pulse

* hold the tank's ports, each source carrying the port's short-circuit current
vpp pp 0 dc {hold_pp} ac 1
vpn pn 0 dc {hold_pn}
vsp sp 0 dc {hold_sp}
vsn sn 0 dc {hold_sn}

* hold the core's gates and tail at DC only
* 100 H feeds are open at every offset from 10 kHz, so the nodes keep their own impedance there.
vfgp fgp 0 dc {hold_gp}
lfgp fgp xcore.gp 100
vfgn fgn 0 dc {hold_gn}
lfgn fgn xcore.gn 100
vftail ftail 0 dc {hold_tail}
lftail ftail xcore.tail 100

* weigh each port's current by its sensitivity, in rad/pC
hpp weighted_pp 0 vpp {weight_pp}
hpn weighted_pn weighted_pp vpn {weight_pn}
hsp weighted_sp weighted_pn vsp {weight_sp}
hsn weighted weighted_sp vsn {weight_sn}
