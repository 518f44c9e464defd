* Settling run, transistor pump path with a phase-domain oscillator
* Set by the driver: fref f0 v0 k1 k2 phd tw tpul vref0 vc10 ph0 injon tinj cpon probe code0..code3 pol
* tfirst ton tstop tsave tmax, and the function prc(x) from the corner's phase response

.param fnom={32*fref} tref={1/fref} tedge=50p


* supplies
Vdd vdd 0 {vdd}

* reference, CMOS with real edges through its source resistor
* Its first edge comes at tfirst, a quarter period in, so that at the operating point neither
* the reference nor the model's feedback sits on an edge: a clock held at mid-rail there left the
* operating point unsolved, and ngspice's fallback ignored the preset phase and V_Ctrl.
Vref refs 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
Xrs refs refin 0 rppd w=1u l=2u b=0

* logic presets through kit resistors
Vinj injs 0 pwl(0 0 {tinj} 0 {tinj+tedge} {injon*vdd})
Xrinj injs inj_en 0 rppd w=0.5u l=4u b=0
* The pump is enabled and the missing-edge latch re-armed at ton, once the supply and bias have
* come up, so that the power-up states of the PFD leave the filter's preset alone.
Vcpen cpens 0 pwl(0 0 {ton} 0 {ton+tedge} {cpon*vdd})
Xrcpen cpens cp_en 0 rppd w=0.5u l=4u b=0
Vrearm rearms 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd} {ton+1n} {vdd} {ton+1n+tedge} 0)
Xrrearm rearms rearm 0 rppd w=0.5u l=4u b=0
Vlow lows 0 0
Xrsmp lows smp_en 0 rppd w=0.5u l=4u b=0
Xrpark lows park 0 rppd w=0.5u l=4u b=0
Vpol pols 0 {pol*vdd}
Xrpol pols pol 0 rppd w=0.5u l=4u b=0
Vt0 t0s 0 {code0*vdd}
Xrt0 t0s trim0 0 rppd w=0.5u l=4u b=0
Vt1 t1s 0 {code1*vdd}
Xrt1 t1s trim1 0 rppd w=0.5u l=4u b=0
Vt2 t2s 0 {code2*vdd}
Xrt2 t2s trim2 0 rppd w=0.5u l=4u b=0
Vt3 t3s 0 {code3*vdd}
Xrt3 t3s trim3 0 rppd w=0.5u l=4u b=0

* bias, with the unused outputs in diode loads
Xbias ib_vco ib_cp ib_div ib_buf vmid vdd 0 bias
Xlvco ib_vco ib_vco 0 0 sg13_lv_nmos w=16u l=1u ng=8
Xldiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.5u
Xlbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u

* reference receiver and pulse generator
* The coupling capacitors see the tank's centre (VDD) and the sampler's clock is held low, so
* that time steps follow the reference edges and not the carrier.
Xrx refin ref vdd 0 ref_rx
Xrip lows ip 0 rppd w=0.5u l=4u b=0
Xinj ref inj_en smp_en vdd vdd ip late vdd 0 inj_pulse

* phase-domain oscillator, excess phase in cycles on xph
* Injection steps the phase by the measured response while the switch gate is on, the table read
* at the pulse's start position. That position is held over the pulse: xhold follows xph with a
* 0.25 ns lag while the gate is off and keeps its value while it is on. The pulse starts tpul
* after each reference source edge's mid-point, which falls on a whole number of nominal cycles
* (tfirst is eight of them and a reference period 32), so its position is c0 + xhold.
* Reading the table at the moving phase over the pulse, as this deck once did, averaged it over
* 0.6 of a cycle and cut its peaks (doc/failures/loop-settle-prc-smear.md).
* The 0.25 ns lag is half of tmax, so trap's steps let the hold settle without ringing; it puts
* xhold behind xph by 0.25 ns of the detuning, 0.0075 of a cycle at 30 MHz.
.param vth={vdd/2} c0={fnom*(tedge/2 + tpul) - floor(fnom*(tedge/2 + tpul))} thold=0.25n
Cph xph 0 1p
Bph 0 xph I = 1e-12*( f0 + k1*(v(vctl)-v0) + k2*(v(vctl)-v0)*(v(vctl)-v0) - fnom
+ + 0.5*(1 + tanh((v(xinj.g)-vth)/0.03))/tw * prc(c0 + v(xhold) - floor(c0 + v(xhold))) )
Chold xhold 0 1p
Bhold 0 xhold I = 1e-12/thold*0.5*(1 - tanh((v(xinj.g)-vth)/0.03))*(v(xph) - v(xhold))
.ic v(xph)={ph0} v(xhold)={ph0}

* model tank, probed only where the driver asks for it
Btank tank 0 V = probe*sin(2*pi*(fnom*time + v(xph)))

* divider model, edge where the phase reaches phd modulo 32
Bfb fbm 0 V = vdd*0.5*(1 + tanh(60*sin(2*pi*(fnom*time + v(xph) - phd)/32)))
Xrfb fbm fb 0 rppd w=1u l=2u b=0

* detector, pump and filter
Xpfd ref fb up upb dn dnb lock miss rearm vdd 0 pfd
Xcp up upb dn dnb trim0 trim1 trim2 trim3 cp_en miss park pol vctl vmid ib_cp vdd 0 cp
Xlpf vctl 0 lpf
.ic v(vctl)={vref0} v(xlpf.n1)={vc10}

* KLU: 0.2 us of this deck (schematic, tt, 200 MHz) took 148 s against 157 s
.options method=trap reltol=1e-4 klu
.tran 2p {tstop} {tsave} {tmax}
.meas tran vctl_end find v(vctl) at={tstop-2p}
.meas tran vc1_end find v(xlpf.n1) at={tstop-2p}
.meas tran ph_end find v(xph) at={tstop-2p}
.control
set num_threads=1
run
wrdata settle.txt v(ref) v(fb) v(tank) v(vctl)
rusage everything
quit
.endc
