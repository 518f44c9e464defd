* Held TSPC divide-by-2, qb high
* hold pulls y low and cuts its precharge, so qb is driven high statically for as long as the
* hold lasts. The first rising ck after release takes qb low.
.subckt tspc_div_holdhi ck hold q qb vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.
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
