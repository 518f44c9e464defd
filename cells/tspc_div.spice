* TSPC divide-by-2
.subckt tspc_div ck q qb vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* input stage, transparent while ck is low
xp1 a1 qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2 x ck a1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn1 x qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* precharged middle stage
xp3 y ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2 y x b2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xn3 b2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* output stage, 3u stack so qb falls in one FO4 at ss
xp4 qb y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xn4 qb y c3 vss sg13_lv_nmos w=3u l=0.13u ng=2
xn5 c3 ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* true output, sized for the next stage's clock (about 9u of gate)
xp6 q qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn6 q qb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1

* wire loads
xcw_q q vss cap_cmim w=1.8u l=1.8u
xcw_qb qb vss cap_cmim w=1.8u l=1.8u
.ends tspc_div

* TSPC divide-by-2, held with qb high
* hold pulls y low and cuts its precharge, so qb is driven high statically for as long as the
* hold lasts. The first rising ck after release takes qb low.
.subckt tspc_div_holdhi ck hold q qb vdd vss
xp1 a1 qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2 x ck a1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn1 x qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* precharged middle stage, forced low while held
* The precharge PMOS pair is 3u each so that the stack precharges as fast as the 2u device alone.
xph y0 hold vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xp3 y ck y0 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xn2 y x b2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xn3 b2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xnh y hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output stage
xp4 qb y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xn4 qb y c3 vss sg13_lv_nmos w=3u l=0.13u ng=2
xn5 c3 ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xp6 q qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn6 q qb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1

* wire loads
xcw_q q vss cap_cmim w=1.8u l=1.8u
xcw_qb qb vss cap_cmim w=1.8u l=1.8u
.ends tspc_div_holdhi

* TSPC divide-by-2, held with qb low
* hold pulls qb low and cuts its pull-up. A release while ck is high lets qb rise at once,
* which counts as that edge.
.subckt tspc_div_holdlo ck hold q qb vdd vss
xp1 a1 qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2 x ck a1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn1 x qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp3 y ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2 y x b2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xn3 b2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* output stage, pulled low while held
* The pull-up stack is 4.5u a device so that qb still rises in one FO4 at ss.
xph p4 hold vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xp4 qb y p4 vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xn4 qb y c3 vss sg13_lv_nmos w=3u l=0.13u ng=2
xn5 c3 ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xnh qb hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp6 q qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn6 q qb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1

* wire loads
xcw_q q vss cap_cmim w=1.8u l=1.8u
xcw_qb qb vss cap_cmim w=1.8u l=1.8u
.ends tspc_div_holdlo

* feedback hold, sampled on the rising reference edge
* A TSPC flop, so its output node floats at power-up while the reference is still low, and the
* node shunts of the benches take it low. The divider then starts running, as it did before the
* hold existed. The node keeps its state only while the reference runs.
.subckt fb_hold_ff ref d hold vdd vss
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
