* Feedback hold flop, sampled on the rising reference edge
* A TSPC flop, so its output node floats at power-up while the reference is still low, and the
* node shunts of the benches take it low. The divider then starts running, as it did before the
* hold existed. The node keeps its state only while the reference runs.
.subckt fb_hold_ff ref d hold vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.
xpi db d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xni db d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* input stage, transparent while ref is low
xp1a a1 db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp1b a ref a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1 a db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* precharged middle stage
xp2 b ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2a b a b1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn2b b1 ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* output stage
xp3 qs b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn3a qs ref q1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn3b q1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* drive the three held stages
xpo1 qsb qs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xno1 qsb qs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpo2 hold qsb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xno2 hold qsb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* wire loads
xcw_hold hold vss cap_cmim w=2.5u l=2.5u
.ends fb_hold_ff
