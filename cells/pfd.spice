* Phase-frequency detector
.subckt pfd ref fb up upb dn dnb lock miss rearm vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* edge flip-flops
xfu vdd ref rst qu vdd vss pfd_dff
xfd vdd fb rst qd vdd vss pfd_dff

* reset, AND of both outputs with one slow stage
* The delay lets the pump switches turn fully on before reset, so there is no
* dead zone.
xr0 qu qd r0 vdd vss pfd_nand2
xr1 r0 r1 vdd vss pfd_dly
xr2 r1 r2 vdd vss pfd_inv
xr3 r2 rst vdd vss pfd_inv4

* pump drive, matched true and complement
xbu1 qu qun vdd vss pfd_inv
xbu2 qun up vdd vss pfd_inv4
xbu3 qu quc vdd vss pfd_tg
xbu4 quc upb vdd vss pfd_inv4
xbd1 qd qdn vdd vss pfd_inv
xbd2 qdn dn vdd vss pfd_inv4
xbd3 qd qdc vdd vss pfd_tg
xbd4 qdc dnb vdd vss pfd_inv4

* lock flag, sampled once a cycle by each edge
* Each side samples the other flip-flop a window after its own edge. A side that
* finds the other still low has led by more than the window.
xlu1 qu lu1 vdd vss pfd_dly
xlu2 lu1 lu2 vdd vss pfd_dly
xlu3 lu2 lu3 vdd vss pfd_inv
xlu4 lu3 lu4 vdd vss pfd_inv
xfu2 qd lu4 vss lku vdd vss pfd_dff
xld1 qd ld1 vdd vss pfd_dly
xld2 ld1 ld2 vdd vss pfd_dly
xld3 ld2 ld3 vdd vss pfd_inv
xld4 ld3 ld4 vdd vss pfd_inv
xfd2 qu ld4 vss lkd vdd vss pfd_dff
xlk1 lku lkd lkn vdd vss pfd_nand2
xlk2 lkn lock vdd vss pfd_inv4

* missing-edge latch
* A feedback edge that finds DN already high sets it. It holds itself until rearm.
xm0 miss missn vdd vss pfd_inv
xm1 qdn missn md vdd vss pfd_nand2
xfm md fb rearm mq vdd vss pfd_dff
xmb1 mq mqn vdd vss pfd_inv
xmb2 mqn miss vdd vss pfd_inv4

* wire loads
xcw_ref ref vss cap_cmim w=2.5u l=2.5u
xcw_fb fb vss cap_cmim w=2.5u l=2.5u
xcw_rst rst vss cap_cmim w=1.8u l=1.8u
xcw_up up vss cap_cmim w=3.5u l=3.5u
xcw_upb upb vss cap_cmim w=3.5u l=3.5u
xcw_dn dn vss cap_cmim w=3.5u l=3.5u
xcw_dnb dnb vss cap_cmim w=3.5u l=3.5u
xcw_lock lock vss cap_cmim w=1.8u l=1.8u
xcw_miss miss vss cap_cmim w=2.5u l=2.5u
.ends pfd

* flip-flop with asynchronous reset, rising edge
.subckt pfd_dff d ck rst q vdd vss
xi0 ck ckb vdd vss pfd_inv

* master, open while ck is low
xt1 d a ckb ck vdd vss pfd_tgc
xi1 a b vdd vss pfd_inv
xn1 b rst c vdd vss pfd_nor2
xt2 c a ck ckb vdd vss pfd_tgc

* slave, open while ck is high
xt3 b s ck ckb vdd vss pfd_tgc
xn2 s rst q vdd vss pfd_nor2
xi2 q t vdd vss pfd_inv
xt4 t s ckb ck vdd vss pfd_tgc
.ends pfd_dff

* gates
.subckt pfd_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfd_inv

.subckt pfd_inv4 a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=2
.ends pfd_inv4

* long-channel inverter, about 40 ps at tt
.subckt pfd_dly a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1
.ends pfd_dly

.subckt pfd_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna y a m vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb m b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pfd_nand2

.subckt pfd_nor2 a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b m vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfd_nor2

* transmission gate with its own gate signals
.subckt pfd_tgc a y gn gp vdd vss
xn a gn y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp a gp y vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends pfd_tgc

* always-on transmission gate, one inverter delay
.subckt pfd_tg a y vdd vss
xn a vdd y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp a vss y vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends pfd_tg
