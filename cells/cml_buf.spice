* Two-stage CML output buffer
.subckt cml_buf inp inn outp outn ib vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* tail mirror, 2u/0.26u unit shared by both tails
xnd ib ib vss vss sg13_lv_nmos w=2u l=0.26u ng=1

* input bias near 0.85 VDD
xrb1 vdd cb vss rppd w=0.5u l=7u b=0
xrb2 cb vss vss rppd w=0.5u l=39u b=0
xcb cb vss cap_cmim w=12u l=12u

* coupling from the tank, which sits at VDD
xccp inp gp cap_cmim w=8u l=8u
xccn inn gn cap_cmim w=8u l=8u
xrbp cb gp vss rppd w=0.5u l=20u b=0
xrbn cb gn vss rppd w=0.5u l=20u b=0

* first stage, 1.1 mA into 330 ohm
* The small load keeps this stage's pole near 10 GHz with the output pair's gates on it.
xt1 t1 ib vss vss sg13_lv_nmos w=44u l=0.26u ng=22
xa1 an gp t1 vss sg13_lv_nmos w=10u l=0.13u ng=5
xa2 ap gn t1 vss sg13_lv_nmos w=10u l=0.13u ng=5
xr1 vdd an vss rppd w=2u l=2.4u b=0
xr2 vdd ap vss rppd w=2u l=2.4u b=0

* output stage, 1.7 mA into 180 ohm
* 180 ohm against 100 fF of PHY load and 20 fF of own capacitance puts the pole near 7 GHz.
xt2 t2 ib vss vss sg13_lv_nmos w=68u l=0.26u ng=34
xb1 outn ap t2 vss sg13_lv_nmos w=20u l=0.13u ng=10
xb2 outp an t2 vss sg13_lv_nmos w=20u l=0.13u ng=10
xr3 vdd outn vss rppd w=4u l=2.6u b=0
xr4 vdd outp vss rppd w=4u l=2.6u b=0

* wire loads
xcw_ap ap vss cap_cmim w=2.6u l=2.6u
xcw_an an vss cap_cmim w=2.6u l=2.6u
xcw_outp outp vss cap_cmim w=3.7u l=3.7u
xcw_outn outn vss cap_cmim w=3.7u l=3.7u
.ends cml_buf
