* Loop closure on behavioural blocks
* Parameters set by the driver: fref, vlock, kvco, tdiv, dinj, beta, ph0, dv0, tstop

.param fnom={32*fref} tref={1/fref}
.param icp=125u ioff=0
.param tpw={0.45/fnom}
.param lam={-ln(1-beta)/tpw}

* supplies
Vdd vdd 0 {vdd}

* reference, CMOS through its source resistor
Vref refs 0 pulse(0 {vdd} {tref/2} 50p 50p {tref/2-50p} {tref})
Xrs refs ref 0 rppd w=1u l=2u b=0

* phase-domain oscillator: xph is the excess phase in oscillator cycles
Cph xph 0 1p
Bph 0 xph I = 1e-12*( kvco*(v(vctl)-vlock) - lam*v(gsw)*sin(4*pi*(fnom*time + v(xph)))/(4*pi) )
.ic v(xph)={ph0}

* divider model, rising edge where the oscillator phase less the divider delay is a multiple of 32
Bfb fbm 0 V = {vdd}*0.5*(1+tanh(60*sin(2*pi*(fnom*(time-tdiv) + v(xph))/32)))
Xrf fbm fb 0 rppd w=1u l=2u b=0

* injection window, dinj after each reference edge
Vgs gsw 0 pulse(0 1 {tref/2+dinj} 10p 10p {tpw-10p} {tref})

* tri-state PFD
Aad [ref fb] [dref dfb] adc1
.model adc1 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Aup one dref null drst dup dupb dff1
Adn one dfb null drst ddn ddnb dff1
.model dff1 d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p)
Arst [dup ddn] drst0 and1
.model and1 d_and(rise_delay=60p fall_delay=10p input_load=1e-15)
Arb drst0 drst buf1
.model buf1 d_buffer(rise_delay=1p fall_delay=1p input_load=1e-15)
Aone one pull1
.model pull1 d_pullup(load=1e-15)
Ada [dup ddn] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* pump, current into vctl
Bcp 0 vctl I = icp*(v(up)-v(dn)) + ioff

* loop filter, kit parts
XR vctl n1 0 rppd w=2u l=54u b=0
XC1 n1 0 cap_cmim w=200u l=200u
XC2 vctl 0 cap_cmim w=45u l=45u
.ic v(vctl)={vlock+dv0} v(n1)={vlock+dv0}
