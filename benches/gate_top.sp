* Gate bench, oscillator with its loads, divider, converters and clock gate into the PHY
* Set by the script: band vctl, the kit's cell library, and the sources vref (refs) and ven (ens)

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
xtref ib_vco ib_tail vdd 0 tail_ref
xcore pp pn sp sn sct vctl band vmid ib_tail vdd 0 vco_core

* divide by 2 and convert both halves
xdiv pp pn dip din dqp dqn ib_div vdd 0 div2_cml
xconvi dip din ip vdd 0 cml2cmos
xconvq dqp dqn iq vdd 0 cml2cmos

* first TSPC stage on the I clock, loaded by the next stages' clocks
xd1 ip d1 d1b vdd 0 tspc_div
xld1 d1 0 cap_cmim w=2.6u l=2.6u
* 2u square: the retime flip-flop's clock input and its wire, on each converter output
xlip ip 0 cap_cmim w=2u l=2u
xliq iq 0 cap_cmim w=2u l=2u

* gate both clocks
xgate ip iq gate_en gki gkq vdd 0 clk_gate

* PHY clock inputs, the kit's 8x inverter behind a 4.4u square of route (about 29 fF)
xphyi phyi gki vdd 0 sg13g2_inv_8
xphyq phyq gkq vdd 0 sg13g2_inv_8
xrti gki 0 cap_cmim w=4.4u l=4.4u
xrtq gkq 0 cap_cmim w=4.4u l=4.4u
xlphyi phyi 0 cap_cmim w=3u l=3u
xlphyq phyq 0 cap_cmim w=3u l=3u

* enable from a logic output, the kit's 2x buffer, over a 2.6u square of route
xren ens ena 0 rppd w=1u l=2u b=0
xenb gate_en ena vdd 0 sg13g2_buf_2
xlen gate_en 0 cap_cmim w=2.6u l=2.6u

* output buffer into the PHY load
xbuf pp pn bop bon ib_buf vdd 0 cml_buf
xphyp bop 0 cap_cmim w=8.2u l=8.2u
xphyn bon 0 cap_cmim w=8.2u l=8.2u

* receive the reference through the source resistor
xrs refs refin 0 rppd w=1u l=2u b=0
xrx refin ref vdd 0 ref_rx
xlref ref 0 cap_cmim w=2u l=2u

* injection on, sampler off, through kit resistors
vinj injs 0 {vdd}
xrinj injs inj_en 0 rppd w=0.5u l=4u b=0
vsmp smps 0 0
xrsmp smps smp_en 0 rppd w=0.5u l=4u b=0
xinj ref inj_en smp_en pp pn ip late vdd 0 inj_pulse

* start the tank from a kick
.ic v(pp)={vdd+0.1} v(pn)={vdd-0.1} v(dip)=0.1 v(dqp)=0.1
.options method=trap klu
.end
