* Loop filter
.subckt lpf vctl vss

* zero resistor, 7 kOhm
xr1 vctl n1 vss rppd w=2u l=53.9u b=0

* integrating capacitor, 60 pF in four plates
xc1a n1 vss cap_cmim w=100u l=100u
xc1b n1 vss cap_cmim w=100u l=100u
xc1c n1 vss cap_cmim w=100u l=100u
xc1d n1 vss cap_cmim w=100u l=100u

* ripple capacitor, 2.5 pF
* The varactors add 0.46 to 0.53 pF on vctl (vco bench, all corners), which makes up the 3 pF of C2.
xc2 vctl vss cap_cmim w=40.8u l=40.8u
.ends lpf
