* Injection pulse generator and timing sampler
.subckt inj_pulse ref inj_en smp_en pp pn ip late vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

.subckt inv a y vdd vss wn=0.5u wp=1u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends inv

.subckt nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna y a m vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb m b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends nand2

.subckt nor2 a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b m vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends nor2

* capture d on the rising edge of ck, static
.subckt dff d ck q qb vdd vss
xpc ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnc ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xt1p d ck m1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xt1n d ckb m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1p m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi1n m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p m3 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
xi2n m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1
xt2p m3 ckb m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xt2n m3 ck m1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xt3p m2 ckb qb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xt3n m2 ck qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi3p q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi3n q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi4p s3 q vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
xi4n s3 q vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1
xt4p s3 ck qb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xt4n s3 ckb qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends dff

* bias the starved stages, about 43 uA a branch at tt
* A beta-multiplier current goes as 1/(mu R^2) and rises at 105 C, which cancels the
* slower gates around the delay stage. A plain inverter chain changes by 1.9x from ff to ss.
xbp1 nb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xbp2 pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xbn1 nb nb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xbn2 pb nb bs vss sg13_lv_nmos w=2u l=0.5u ng=1
xbr bs vss vss rppd w=0.5u l=8u b=0
xcnb nb vss cap_cmim w=6u l=6u
* start the bias, off once nb rises
xbs1 su vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xbs2 su nb vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xbs3 pb su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* retime the enables on the falling reference edge
xrefb ref refb vdd vss inv
xfinj inj_en refb inj_q inj_qb vdd vss dff
xfsmp smp_en refb smp_q smp_qb vdd vss dff

* delay the reference, pull-down starved
* The starving is heavy, against the usual advice for jitter, because nothing else in
* the cell tracks the corners.
xdp refd_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xds refd_b nb ds vss sg13_lv_nmos w=5u l=0.5u ng=2
xdn ds ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdi1 refd_b refd vdd vss inv wn=1u wp=2u
xdi2 refd refd_x vdd vss inv wn=2u wp=4u

* buffer the reference like the delayed path
xpi1 ref ref_a vdd vss inv wn=1u wp=2u
xpi2 ref_a ref_x vdd vss inv wn=2u wp=4u

* form the pulse
xqp1 npulse ref_x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xqp2 npulse refd_x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xqp3 npulse inj_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xqn1 npulse ref_x qm1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xqn2 qm1 refd_x qm2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xqn3 qm2 inj_q vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* drive the switch
xgd1 npulse gp1 vdd vss inv wn=2u wp=4u
xgd2 gp1 gp2 vdd vss inv wn=5u wp=10u
xgd3 gp2 g vdd vss inv wn=12u wp=24u

* couple the switch to the tank
* Source and drain sit at 0.3 V, so the gate has about 0.85 V of drive at the tank's
* zero crossing and the off switch stays below threshold on the negative swing.
xcca pp sa cap_cmim w=23u l=23u
xccb pn sb cap_cmim w=23u l=23u
xsw sa g sb vss sg13_lv_nmos w=20u l=0.13u ng=10
xrva vb sa vss rppd w=0.5u l=40u b=0
xrvb vb sb vss rppd w=0.5u l=40u b=0
xrv1 vdd vb vss rppd w=0.5u l=150u b=0
xrv2 vb vss vss rppd w=0.5u l=50u b=0
xcvb vb vss cap_cmim w=8u l=8u

* clock the sampler at the pulse centre
* The half-delay stage shares the bias and this path has as many gates as the switch
* path, so the sampling instant follows the pulse centre across corners.
xhp refh_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhs refh_b nb hs vss sg13_lv_nmos w=10u l=0.5u ng=4
xhn hs ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xhi1 refh_b refh1 vdd vss inv wn=1u wp=2u
xhi2 refh1 refh2 vdd vss inv wn=2u wp=4u
xhi3 refh2 refh vdd vss inv wn=2u wp=4u
xsclk refh smp_q nsclk0 vdd vss nand2
xsd1 nsclk0 nsclk1 vdd vss inv wn=1u wp=2u
xsd2 nsclk1 nsclk vdd vss inv wn=2u wp=4u

* sample the coupled tank nodes
* The input pair is PMOS because the switch nodes sit at 0.3 V.
xlt lt nsclk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xli1 ld1 sa lt vdd sg13_lv_pmos w=4u l=0.13u ng=2
xli2 ld2 sb lt vdd sg13_lv_pmos w=4u l=0.13u ng=2
xlc1 lo1 lo2 ld1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlc2 lo2 lo1 ld2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xln1 lo1 lo2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xln2 lo2 lo1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlr1 lo1 nsclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlr2 lo2 nsclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlr3 ld1 nsclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlr4 ld2 nsclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* hold the decision, set when pp is below pn
xsr1 lo2 dqb dq vdd vss nor2
xsr2 lo1 dq dqb vdd vss nor2

* retime on the I clock
xflate dq ip late lateb vdd vss dff

* add wire loads
xcw_refd refd_b vss cap_cmim w=1u l=1u
xcw_npulse npulse vss cap_cmim w=1.5u l=1.5u
xcw_g g vss cap_cmim w=2.5u l=2.5u
xcw_sa sa vss cap_cmim w=2.5u l=2.5u
xcw_sb sb vss cap_cmim w=2.5u l=2.5u
xcw_refh refh_b vss cap_cmim w=1u l=1u
xcw_nsclk nsclk vss cap_cmim w=1.5u l=1.5u
.ends inj_pulse
