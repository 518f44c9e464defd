* Phase-frequency detector
.subckt pfd ref fb up upb dn dnb lock miss rearm vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* edge flip-flops
xfu ref rst yu up vdd vss pfd_edge
xfd fb rst yd dn vdd vss pfd_edge

* pump drive, one inverter from each flip-flop
xbu1 yu up vdd vss pfd_inv8
xbd1 yd dn vdd vss pfd_inv8
xbu2 up upb vdd vss pfd_inv4
xbd2 dn dnb vdd vss pfd_inv4

* reset when both outputs are high
* The NOR reads upb and dnb, which are one light inverter behind up and dn. The reset then
* starts only once both outputs have crossed mid-rail, so the pump switches turn fully on
* and there is no dead zone.
xr upb dnb rst vdd vss pfd_nor

* lock flag, sampled once a cycle by each input
* Each input samples the other input a window after its own edge. A side that finds the other
* still low has led by more than the window. The inputs are read rather than up and dn,
* because the short reset would end before the window. A set miss latch clears the flag.
xlu1 ref cu1 vdd vss pfd_dly
xlu2 cu1 cku vdd vss pfd_dly
xlu3 fb cku lbu vdd vss pfd_tspc
xld1 fb cd1 vdd vss pfd_dly
xld2 cd1 ckd vdd vss pfd_dly
xld3 ref ckd lbd vdd vss pfd_tspc
xlk lbu lbd miss lock vdd vss pfd_nor3

* missing-edge latch
* A feedback edge that finds DN already high discharges mb and sets miss. The
* latch holds until rearm.
xm1a ma1 dnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm1b ma fb ma1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm1c ma dnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2a mb fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm2b mb ma mb1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2c mb1 fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xms miss mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmr miss rearm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmk1 miss missb vdd vss pfd_inv
xmk2 missb miss vdd vss pfd_weak

* wire loads
xcw_ref ref vss cap_cmim w=2.5u l=2.5u
xcw_fb fb vss cap_cmim w=2.5u l=2.5u
xcw_rst rst vss cap_cmim w=1.8u l=1.8u
xcw_up up vss cap_cmim w=3.5u l=3.5u
xcw_upb upb vss cap_cmim w=1.8u l=1.8u
xcw_dn dn vss cap_cmim w=3.5u l=3.5u
xcw_dnb dnb vss cap_cmim w=1.8u l=1.8u
xcw_lock lock vss cap_cmim w=1.8u l=1.8u
xcw_miss miss vss cap_cmim w=2.5u l=2.5u
.ends pfd

* true single-phase flip-flop with D high and reset
* x is precharged while ck is low and y falls on the rising edge. A reset that
* ends while ck is still high leaves x low, so it cannot set the output again.
* The weak PMOS holds y high between edges.
.subckt pfd_edge ck rst y q vdd vss
xp1 x1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp2 x ck x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1 x rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp3 y x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xn2 y ck y1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xn3 y1 x vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpk y q vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
.ends pfd_edge

* true single-phase flip-flop, rising edge, inverted output
.subckt pfd_tspc d ck qb vdd vss
xp1a a1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp1b a ck a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1 a d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2 b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2a b a b1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn2b b1 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp3 qb b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn3a qb ck q1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn3b q1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pfd_tspc

* gates
.subckt pfd_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfd_inv

.subckt pfd_inv4 a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=2
.ends pfd_inv4

.subckt pfd_inv8 a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xn y a vss vss sg13_lv_nmos w=3u l=0.13u ng=3
.ends pfd_inv8

.subckt pfd_weak a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xn y a vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
.ends pfd_weak

* long-channel inverter for the lock window
.subckt pfd_dly a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1
.ends pfd_dly

.subckt pfd_nor a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpb y b m vdd sg13_lv_pmos w=6u l=0.13u ng=2
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfd_nor

.subckt pfd_nor3 a b c y vdd vss
xpa m1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb m2 b m1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpc y c m2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfd_nor3
