* Reference receiver
.subckt ref_rx refin ref vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* bias the input inverter at its trip point
* The input is DC-coupled because the PHY drives a full CMOS swing. A coupling capacitor
* would move the trip point for several reference periods whenever the reference returns.
* The 50 kOhm feedback resistor holds an undriven input at the trip point.
xrf ina refin vss rppd w=0.5u l=96u b=0
* use twice the minimum length for lower flicker noise
xmp1 ina refin vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1
xmn1 ina refin vss vss sg13_lv_nmos w=1u l=0.26u ng=1

* buffer at a fan-out of three
xmp2 inb ina vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn2 inb ina vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp3 inc inb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmn3 inc inb vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* drive the PFD and the pulse generator
xmp4 ref inc vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xmn4 ref inc vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* add wire loads
xcw_ina ina vss cap_cmim w=1.8u l=1.8u
xcw_inc inc vss cap_cmim w=1.8u l=1.8u
xcw_ref ref vss cap_cmim w=3.6u l=3.6u
.ends ref_rx
