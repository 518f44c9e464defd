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
xds refd_b nb ds vss sg13_lv_nmos w=4u l=0.5u ng=2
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
* 4.5 pF a side keeps omega R_on C_c/2 above 3, so the branch is resistive while it is on.
xcca pp sa cap_cmim w=55u l=55u
xccb pn sb cap_cmim w=55u l=55u
xsw sa g sb vss sg13_lv_nmos w=20u l=0.13u ng=10

* bias the switch side from a replica of the on switch
* The replica carries a beta-multiplier current with its gate at VDD, so vb sits one on-state
* Vgs below VDD. Its gm, and so the switch's R_on, is then held over corners as long as the gate
* pulse reaches VDD. 0.7 um puts vb near 0.4 V, so the troughs stay above -0.2 V.
xrepm vb nb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xrep vdd vdd vb vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xcvb vb vss cap_cmim w=20u l=20u
xrva vb sa vss rppd w=0.5u l=40u b=0
xrvb vb sb vss rppd w=0.5u l=40u b=0

* time the sampler from a second starved stage
* The stage shares the bias and its path has as many gates as the switch's, so the hold
* instant follows the pulse across corners. 8 um puts it at 0.62 of the pulse width, where the
* PRC has its restoring zero.
xhp refh_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhs refh_b nb hs vss sg13_lv_nmos w=6.4u l=0.5u ng=4
xhn hs ref vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xhi1 refh_b refh1 vdd vss inv wn=1u wp=2u
xhi2 refh1 refh2 vdd vss inv wn=2u wp=4u

* track from the reference edge to the half-delayed edge
* The track gate has its own reference buffer, so it leaves the pulse gate's edges alone.
xti1 ref ref_t1 vdd vss inv wn=1u wp=2u
xti2 ref_t1 ref_t vdd vss inv wn=1u wp=2u
xtp1 ntrack ref_t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtp2 ntrack refh2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtp3 ntrack smp_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtn1 ntrack ref_t tm1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xtn2 tm1 refh2 tm2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xtn3 tm2 smp_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xtd1 ntrack track1 vdd vss inv wn=2u wp=4u
xtd2 track1 track2 vdd vss inv wn=3u wp=6u
xtd3 track2 track vdd vss inv wn=5u wp=10u

* track and hold the coupled tank nodes
* Hold the nodes so that the sampling instant is the track gate's fall. Sampled directly, the
* latch decided about 50 ps after its clock at tt, and that delay follows the corner.
* The switches are 12 um and the holding capacitors small, so the held nodes follow a 6 GHz
* swing. 2 um switches on 9 fF lagged by about 30 ps and left one side stuck near 0.8 V.
xtha sa track ha vss sg13_lv_nmos w=12u l=0.13u ng=6
xthb sb track hb vss sg13_lv_nmos w=12u l=0.13u ng=6
xcha ha vss cap_cmim w=1u l=1u
xchb hb vss cap_cmim w=1u l=1u

* clock the latch after the hold
xhi3 refh2 refh vdd vss inv wn=2u wp=4u
xsclk refh smp_q nsclk0 vdd vss nand2
xsd1 nsclk0 nsclk1 vdd vss inv wn=1u wp=2u
xsd2 nsclk1 nsclk2 vdd vss inv wn=1u wp=2u
xsd3 nsclk2 nsclk3 vdd vss inv wn=1u wp=2u
xsd4 nsclk3 nsclk vdd vss inv wn=2u wp=4u

* compare the held nodes
* The input pair is PMOS because the switch nodes sit near 0.4 V.
xlt lt nsclk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xli1 ld1 ha lt vdd sg13_lv_pmos w=4u l=0.13u ng=2
xli2 ld2 hb lt vdd sg13_lv_pmos w=4u l=0.13u ng=2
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
xcw_track track vss cap_cmim w=1.5u l=1.5u
.ends inj_pulse
