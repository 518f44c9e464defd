* Feedback retiming flops
.subckt retime_ff d ckd ck q vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.
* Both flops are TSPC flops, each inverting, so q follows d. Their nodes are dynamic and hold
* for the 200 MHz data only because both clocks keep running.

* sample on the first divider output
* The fourth stage trails the I clock by one to two I periods depending on the corner, so it
* is first sampled on the 1.6 GHz clock, where it always lands mid-cycle.
xpa1 a1 d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpa2 xa ckd a1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xna1 xa d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa3 ya ckd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna2 ya xa ba vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xna3 ba ckd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpa4 qa ya vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xna4 qa ya ca vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xna5 ca ckd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* delay the I clock by two inverters
* The delay tracks the first flop's clock-to-output over the corners, which keeps the sampled
* edge away from both setup and hold.
xpc1 ca1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnc1 ca1 ck vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpc2 cl ca1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnc2 cl ca1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* sample again on the delayed I clock
xpb1 b1 qa vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpb2 xb cl b1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xnb1 xb qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb3 yb cl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnb2 yb xb bb vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnb3 bb cl vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpb4 q yb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xnb4 q yb cb vss sg13_lv_nmos w=3u l=0.13u ng=2
xnb5 cb cl vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* wire loads
xcw_qa qa vss cap_cmim w=1.8u l=1.8u
xcw_q q vss cap_cmim w=1.8u l=1.8u
.ends retime_ff
