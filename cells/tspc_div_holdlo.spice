* Held TSPC divide-by-2, qb low
* hold pulls qb low and cuts its pull-up. A release while ck is high lets qb rise at once,
* which counts as that edge.
.subckt tspc_div_holdlo ck hold q qb vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.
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
