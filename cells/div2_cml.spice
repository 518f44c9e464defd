* CML divide-by-2, I and Q
.subckt div2_cml ckp ckn ip in qp qn ib vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* tail mirror, 2u/0.26u unit so the 15x tails match it
xnd ib ib vss vss sg13_lv_nmos w=2u l=0.26u ng=1

* clock gate bias near 0.78 VDD
* The clock pair sits on the tail, so its gates need a DC level well above the mirror's.
xrb1 vdd cb vss rppd w=0.5u l=10u b=0
xrb2 cb vss vss rppd w=0.5u l=36u b=0
xcb cb vss cap_cmim w=12u l=12u

* clock coupling from the tank, which sits at VDD
* 96 fF passes about 70 % of the tank swing to the gates, and 10 kohm puts the high-pass
* corner near 130 MHz.
xccp ckp gp cap_cmim w=8u l=8u
xccn ckn gn cap_cmim w=8u l=8u
xrbp cb gp vss rppd w=0.5u l=20u b=0
xrbn cb gn vss rppd w=0.5u l=20u b=0

* master latch, tracks while ckp is high
* Hold pairs as wide as the data pairs, and 700 ohm loads on 15 tail units (the swing of 560 ohm
* on 19), keep the hold loop's gain at balance with the clock at its peak at 1.64 to 1.93 over the
* corners and crossings, so the latches never rest balanced. 6u and 4u pairs left the tail starved.
xtm tm ib vss vss sg13_lv_nmos w=30u l=0.26u ng=15
xkm1 sdm gp tm vss sg13_lv_nmos w=12u l=0.13u ng=6
xkm2 shm gn tm vss sg13_lv_nmos w=12u l=0.13u ng=6
xdm1 in qn sdm vss sg13_lv_nmos w=12u l=0.13u ng=6
xdm2 ip qp sdm vss sg13_lv_nmos w=12u l=0.13u ng=6
xhm1 in ip shm vss sg13_lv_nmos w=12u l=0.13u ng=6
xhm2 ip in shm vss sg13_lv_nmos w=12u l=0.13u ng=6
xrm1 vdd ip vss rppd w=2u l=5.25u b=0
xrm2 vdd in vss rppd w=2u l=5.25u b=0

* slave latch, tracks while ckn is high
xts ts ib vss vss sg13_lv_nmos w=30u l=0.26u ng=15
xks1 sds gn ts vss sg13_lv_nmos w=12u l=0.13u ng=6
xks2 shs gp ts vss sg13_lv_nmos w=12u l=0.13u ng=6
xds1 qn ip sds vss sg13_lv_nmos w=12u l=0.13u ng=6
xds2 qp in sds vss sg13_lv_nmos w=12u l=0.13u ng=6
xhs1 qn qp shs vss sg13_lv_nmos w=12u l=0.13u ng=6
xhs2 qp qn shs vss sg13_lv_nmos w=12u l=0.13u ng=6
xrs1 vdd qp vss rppd w=2u l=5.25u b=0
xrs2 vdd qn vss rppd w=2u l=5.25u b=0

* wire loads
xcw_ip ip vss cap_cmim w=2.6u l=2.6u
xcw_in in vss cap_cmim w=2.6u l=2.6u
xcw_qp qp vss cap_cmim w=2.6u l=2.6u
xcw_qn qn vss cap_cmim w=2.6u l=2.6u
xcw_gp gp vss cap_cmim w=1.8u l=1.8u
xcw_gn gn vss cap_cmim w=1.8u l=1.8u
.ends div2_cml
