* CML to CMOS converter
.subckt cml2cmos inp inn out vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* input pair
* Its offset is small against the divider's 0.6 V swing, and it raises the swing reaching the
* inverters by about 1.4 at ss, which the inverter chain alone cannot hold under mismatch. The
* 1.1 kohm tail takes about 0.3 mA from the divider's 0.9 V common mode at ss, and the 2 kohm
* loads keep the pair's output near 0.85 V.
xm1 pn inp tl vss sg13_lv_nmos w=8u l=0.13u ng=4
xm2 pp inn tl vss sg13_lv_nmos w=8u l=0.13u ng=4
xrt tl vss vss rppd w=1u l=4u b=0
xrl1 vdd pn vss rppd w=1u l=7.5u b=0
xrl2 vdd pp vss rppd w=1u l=7.5u b=0

* coupling into self-biased inverters
* The feedback resistor holds each first inverter at its own trip point, so the pair's common
* mode does not set the duty. The gain stages after it are coupled at DC and pass their
* trip-point mismatch on, which is why the drivers are coupled again below.
xcp pp ap cap_cmim w=5u l=5u
xcn pn an cap_cmim w=5u l=5u
xrp bp ap vss rppd w=0.5u l=40u b=0
xrn bn an vss rppd w=0.5u l=40u b=0
xmp1 bp ap vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=2
xmn1 bp ap vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp2 bn an vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=2
xmn2 bn an vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* gain stages, same P/N ratio as the first
* Each stage gives a gain of only 1.5 to 2 at 3.3 GHz at ss, so four are needed before the
* signal is rail to rail. The P/N ratio of 2.55 centred the gated clocks at ss before the input
* pair was added, and has not been tuned again since.
xmp3 cp bp vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=2
xmn3 cp bp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp4 cn bn vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=2
xmn4 cn bn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp5 ep cp vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=2
xmn5 ep cp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp6 en cn vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=2
xmn6 en cn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp7 dp ep vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=2
xmn7 dp ep vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp8 dn en vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=2
xmn8 dn en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* weak cross-coupling to align the two sides
xmp12 dp dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn12 dp dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp13 dn dp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn13 dn dp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* coupling into self-biased drivers
* The drivers sit at their own trip points, so the gain stages' trip-point mismatch no longer
* sets the duty cycle. 23 kohm and about 45 fF settle the bias in about 1 ns.
xcgp dp gp cap_cmim w=5u l=5u
xcgn dn gn cap_cmim w=5u l=5u
xrgp dr gp vss rppd w=0.5u l=40u b=0
xrgn dd gn vss rppd w=0.5u l=40u b=0

* output driver, and a matching dummy on the other side
xmp9 dd gn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn9 dd gn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp10 dr gp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn10 dr gp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp11 out dr vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xmn11 out dr vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3

* wire loads
xcw_pp pp vss cap_cmim w=1.8u l=1.8u
xcw_pn pn vss cap_cmim w=1.8u l=1.8u
xcw_dp dp vss cap_cmim w=1.8u l=1.8u
xcw_dn dn vss cap_cmim w=1.8u l=1.8u
xcw_out out vss cap_cmim w=2.6u l=2.6u
.ends cml2cmos
