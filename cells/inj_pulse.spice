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
* the cell tracks the corners. Most of the delay is the dip that the falling edge couples
* into nb, so a wider device is slower: 6 um sits near the shortest delay.
xdp refd_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xds refd_b nb ds vss sg13_lv_nmos w=6u l=0.5u ng=4
xdn ds ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* buffer the delayed edge, rising, at a fan-out of about four into both last stages
xdi1 refd_b refd vdd vss inv wn=1u wp=2u
xdi2 refd refd_n vdd vss inv wn=4u wp=8u
xdi3 refd_n refd_x vdd vss inv wn=16u wp=32u

* buffer the reference, two stages longer than the delayed path
* A window of 0.2 T is shorter than the delay stage alone, so the reference takes two more
* stages. The 2.5 um NMOS of the second one only loads ref_a and sets the window, 37 to
* 41 ps over the corners with the gate alone, against 45 to 55 ps at 2 um.
xpi1 ref ref_a vdd vss inv wn=1u wp=2u
xpi2 ref_a ref_b vdd vss inv wn=2.75u wp=2u
xpi3 ref_b ref_c vdd vss inv wn=3u wp=6u
xpi4 ref_c ref_x vdd vss inv wn=10u wp=20u

* fire the pull-up on the reference edge when enabled
* The 16 um stack pulls nup down within about 30 ps into the 32 um pull-up, so the gate's
* rise is not cut off by the delayed edge at ss.
xup_p1 nup ref_x vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xup_p2 nup inj_q vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xup_n1 nup ref_x upm vss sg13_lv_nmos w=16u l=0.13u ng=4
xup_n2 upm inj_q vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* form the pulse at the switch gate, split driver
* The pull-up is fired by nup and ended by refd_x, the pull-down by refd_x. Two 32 um
* PMOS in series give a rise of about 20 ps into the switch gate.
xgu1 gu refd_x vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
xgu2 g nup gu vdd sg13_lv_pmos w=32u l=0.13u ng=8
* 12 um pulls the gate down as fast as it rose
xgd1 g refd_x vss vss sg13_lv_nmos w=12u l=0.13u ng=4
* 2 um holds the gate low between pulses and while disabled
xgd2 g nup vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* couple the switch to the tank
* 4.5 pF a side keeps omega R_on C_c/2 above 3, so the branch is resistive while it is on.
xcca pp sa cap_cmim w=55u l=55u
xccb pn sb cap_cmim w=55u l=55u
* 20 um gave the steepest phase response found with the window inside 0.3 T at tt, slope 0.23
* against 0.11 at 10 um, at 38 % of the energy against 34.5 %, so the collapse stays partial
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

* copy the last stage for the sampler, enabled by smp_q
* Same sizes as the switch's last stage and the same NAND, so the copy's edges follow the
* switch gate's over corners, and it runs while inj_en is low.
xsp_p1 nsp ref_x vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsp_p2 nsp smp_q vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsp_n1 nsp ref_x spm vss sg13_lv_nmos w=16u l=0.13u ng=4
xsp_n2 spm smp_q vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xsu1 su1 refd_x vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
xsu2 gs nsp su1 vdd sg13_lv_pmos w=32u l=0.13u ng=8
xcd1 gs refd_x vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xcd2 gs nsp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* load the copy like the switch gate, a dummy switch of the same size, channel at vb
xsdum vb gs vb vss sg13_lv_nmos w=20u l=0.13u ng=10

* track from the reference edge until the copy rises
* The track gate rises two stages after ref, ahead of the copy, and the copy's rise pulls
* it down, so the hold instant follows the switch's window. The 4 um pull-down sets how far
* into the window the hold falls. refd_x ends the pull-up, so track stays low until ref
* falls.
xtr_p1 ntr ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtr_p2 ntr smp_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtr_n1 ntr ref trm vss sg13_lv_nmos w=4u l=0.13u ng=1
xtr_n2 trm smp_q vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xtu1 tu1 refd_x vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtu2 tu2 gs tu1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtu3 track ntr tu2 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtd1 track gs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xtd2 track refd_x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtd3 track ntr vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* track and hold the coupled tank nodes
* Hold the nodes so that the sampling instant is the track gate's fall. Sampled directly, the
* latch decided about 50 ps after its clock at tt, and that delay follows the corner.
* The switches are 12 um and the holding capacitors small, so the held nodes follow a 6 GHz
* swing. 2 um switches on 9 fF lagged by about 30 ps and left one side stuck near 0.8 V.
xtha sa track ha vss sg13_lv_nmos w=12u l=0.13u ng=6
xthb sb track hb vss sg13_lv_nmos w=12u l=0.13u ng=6
xcha ha vss cap_cmim w=1u l=1u
xchb hb vss cap_cmim w=1u l=1u

* clock the latch from the hold until ref falls
* ntr passes two inverters first, so track has risen before the NOR sees ntr fall and the
* latch clock has no glitch at the reference edge.
xtri1 ntr ntr1 vdd vss inv wn=0.5u wp=1u
xtri2 ntr1 ntr2 vdd vss inv wn=0.5u wp=1u
xsclk track ntr2 nsclk0 vdd vss nor2
xsc1 nsclk0 nsclk1 vdd vss inv wn=1u wp=2u
xsc2 nsclk1 nsclk2 vdd vss inv wn=1u wp=2u
xsc3 nsclk2 nsclk vdd vss inv wn=2u wp=4u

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
xcw_nup nup vss cap_cmim w=1.5u l=1.5u
xcw_g g vss cap_cmim w=2.5u l=2.5u
xcw_nsp nsp vss cap_cmim w=1.5u l=1.5u
xcw_gs gs vss cap_cmim w=2.5u l=2.5u
xcw_sa sa vss cap_cmim w=2.5u l=2.5u
xcw_sb sb vss cap_cmim w=2.5u l=2.5u
xcw_refdx refd_x vss cap_cmim w=1.5u l=1.5u
xcw_nsclk nsclk vss cap_cmim w=1.5u l=1.5u
xcw_track track vss cap_cmim w=1.5u l=1.5u
.ends inj_pulse
