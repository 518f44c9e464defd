* Feedback retiming flops
.subckt retime_ff d ckd cki ckq qsel q vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* first flop on the first divider output
* The fourth stage trails the I clock by one to two I periods depending on the corner, so it
* is first sampled on the 1.6 GHz clock, where it always lands mid-cycle.
xpa cda ckd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna cda ckd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpt1a d ckd ma vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xnt1a d cda ma vss sg13_lv_nmos w=1u l=0.13u ng=1
xpi1a mba ma vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xni1a mba ma vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpf1a mfa mba vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnf1a mfa mba vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpt2a mfa cda ma vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnt2a mfa ckd ma vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpt3a mba cda sa vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xnt3a mba ckd sa vss sg13_lv_nmos w=1u l=0.13u ng=1
xpi2a sna sa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xni2a sna sa vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpf2a sfa sna vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnf2a sfa sna vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpt4a sfa ckd sa vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnt4a sfa cda sa vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpoa qa sa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xnoa qa sa vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* second flop on the I clock, delayed by two inverters
* The delay tracks the first flop's clock-to-output over the corners, which keeps the sampled
* edge away from both setup and hold.
xpc1 ca cki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnc1 ca cki vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpc2 cl ca vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnc2 cl ca vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpc3 cb cl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnc3 cb cl vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpt1b qa cl mb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xnt1b qa cb mb vss sg13_lv_nmos w=1u l=0.13u ng=1
xpi1b mbb mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xni1b mbb mb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpf1b mfb mbb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnf1b mfb mbb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpt2b mfb cb mb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnt2b mfb cl mb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpt3b mbb cb sb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xnt3b mbb cl sb vss sg13_lv_nmos w=1u l=0.13u ng=1
xpi2b snb sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xni2b snb sb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpf2b sfb snb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnf2b sfb snb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpt4b sfb cl sb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnt4b sfb cb sb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpob qi sb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xnob qi sb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* the same flop on the Q clock
xpc1q caq ckq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnc1q caq ckq vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpc2q clq caq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnc2q clq caq vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpc3q cbq clq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnc3q cbq clq vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpt1bq qa clq mbq vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xnt1bq qa cbq mbq vss sg13_lv_nmos w=1u l=0.13u ng=1
xpi1bq mbbq mbq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xni1bq mbbq mbq vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpf1bq mfbq mbbq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnf1bq mfbq mbbq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpt2bq mfbq cbq mbq vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnt2bq mfbq clq mbq vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpt3bq mbbq cbq sbq vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xnt3bq mbbq clq sbq vss sg13_lv_nmos w=1u l=0.13u ng=1
xpi2bq snbq sbq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xni2bq snbq sbq vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpf2bq sfbq snbq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnf2bq sfbq snbq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpt4bq sfbq clq sbq vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnt4bq sfbq cbq sbq vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpobq qq sbq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xnobq qq sbq vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* select the I or the Q flop
* Each clock keeps its own copy of the second flop, so the I path keeps the sampling window
* that was verified over the corners. Selecting in front of one flop moved that window at ss.
xps qselb qsel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xns qselb qsel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsi si qi qselb vdd vss retime_nand
xsq sq qq qsel vdd vss retime_nand
xso q si sq vdd vss retime_nand

* wire loads
xcw_qa qa vss cap_cmim w=1.8u l=1.8u
xcw_q q vss cap_cmim w=1.8u l=1.8u
.ends retime_ff

.subckt retime_nand y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xna y a m vss sg13_lv_nmos w=2u l=0.13u ng=1
xnb m b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends retime_nand
