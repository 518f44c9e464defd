* Count bench, the whole IP from power-up with injection and the pump off
* Set by the script: the sources vband (bands) and vctl (vctl), the run's length and saves

.param tedge=50p

* supply ramped in 1 ns
Vdd vdd 0 pwl(0 0 1n {vdd})

* reference through its source resistor, running from the start
Vref refs 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Xrs refs refin 0 rppd w=1u l=2u b=0

* logic outputs as in the band count: injection, sampler, pump and park off, feedback held,
* gates open
Vhigh highs 0 pwl(0 0 1n {vdd})
Vlow lows 0 0
Xrinj lows inj_en 0 rppd w=0.5u l=4u b=0
Xrsmp lows smp_en 0 rppd w=0.5u l=4u b=0
Xrpark lows park 0 rppd w=0.5u l=4u b=0
Xrcpen lows cp_en 0 rppd w=0.5u l=4u b=0
Xrrearm lows rearm 0 rppd w=0.5u l=4u b=0
Xrpol lows pol 0 rppd w=0.5u l=4u b=0
Xrqsel lows qsel 0 rppd w=0.5u l=4u b=0
Xrhold highs fb_hold 0 rppd w=0.5u l=4u b=0
Xrt0 lows trim0 0 rppd w=0.5u l=4u b=0
Xrt1 lows trim1 0 rppd w=0.5u l=4u b=0
Xrt2 lows trim2 0 rppd w=0.5u l=4u b=0
Xrt3 lows trim3 0 rppd w=0.5u l=4u b=0
Xrgate highs gate_en 0 rppd w=0.5u l=4u b=0
Xrband bands band 0 rppd w=0.5u l=4u b=0

* the IP
Xtop refin ck6g4p ck6g4n gki gkq fb lclk vctl band pol inj_en smp_en cp_en park rearm
+ trim0 trim1 trim2 trim3 gate_en lock miss late qsel fb_hold vdd 0 bacrys_top

* PHY and logic loads
XLp ck6g4p 0 cap_cmim w=8.2u l=8.2u
XLn ck6g4n 0 cap_cmim w=8.2u l=8.2u
XLi gki 0 cap_cmim w=3.6u l=3.6u
XLq gkq 0 cap_cmim w=3.6u l=3.6u
XLl lclk 0 cap_cmim w=3.6u l=3.6u

* start the tank from a small imbalance, which stands in for the noise that starts it in silicon;
* the divider gets none
.ic v(xtop.pp)=0.05 v(xtop.pn)=-0.05

.options method=trap klu itl1=1000
.end
