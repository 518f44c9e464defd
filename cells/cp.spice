* Charge pump with offset trim
.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 cp_en miss park pol vctl vmid ib vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* input diode and pump sink, 0.6u/2u fingers
* The 43.75 uA from the bias enters 333 fingers, so one finger carries the 131 nA trim
* unit and the 833-finger sink 109 uA (measured 113 uA at tt). Every trim unit is then a
* finger of the same device shape, so the trim step is a fixed share of I_cp.
xnbc ib ncas nbs vss sg13_lv_nmos w=80u l=0.5u ng=20
xnb nbs ib vss vss sg13_lv_nmos w=199.8u l=2u ng=333
xsnc sn ncas snc vss sg13_lv_nmos w=200u l=0.5u ng=50
xsnk snc ib vss vss sg13_lv_nmos w=499.8u l=2u ng=833

* PMOS bias leg, 10.9 uA, and pump source at ten times the leg
xnpc pg ncas nps vss sg13_lv_nmos w=20u l=0.5u ng=5
xnp nps ib vss vss sg13_lv_nmos w=49.8u l=2u ng=83
xpdc pg pcas pds vdd sg13_lv_pmos w=10u l=0.5u ng=5
xpd pds pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5
xspc sp pcas spc vdd sg13_lv_pmos w=94u l=0.5u ng=47
xsrc spc pg vdd vdd sg13_lv_pmos w=100u l=0.5u ng=50

* cascode gate bias from resistors
* Drain-induced barrier lowering moves an uncascoded source 20 % over the range.
xcn1 vdd ncas vss rppd w=0.5u l=150u b=0
xcn2 ncas ncas vss vss sg13_lv_nmos w=2u l=2u ng=1
xcp1 pcas vss vss rppd w=0.5u l=150u b=0
xcp2 pcas pcas vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1

* steering switches
xsu1 sp srcb vctl vdd sg13_lv_pmos w=24u l=0.13u ng=8
xsu2 sp src dum vdd sg13_lv_pmos w=24u l=0.13u ng=8
xsd1 sn snk vctl vss sg13_lv_nmos w=12u l=0.13u ng=4
xsd2 sn snkb dum vss sg13_lv_nmos w=12u l=0.13u ng=4

* dummy follower, rail to rail
* The idle current goes to dum, which tracks vctl so that sp and sn do not jump
* when a pulse starts. Resistor tails let each pair fade out near its own rail.
xrtn tn vss vss rppd w=0.5u l=50u b=0
xan1 an vctl tn vss sg13_lv_nmos w=8u l=0.5u ng=2
xan2 dum dum tn vss sg13_lv_nmos w=8u l=0.5u ng=2
xln1 an an vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xln2 dum an vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xrtp vdd tp vss rppd w=0.5u l=50u b=0
xap1 ap vctl tp vdd sg13_lv_pmos w=16u l=0.5u ng=4
xap2 dum dum tp vdd sg13_lv_pmos w=16u l=0.5u ng=4
xlp1 ap ap vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xlp2 dum ap vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xcd dum vss cap_cmim w=25.8u l=25.8u

* enable, low on cp_en = 0 or miss = 1
xe0 cp_en cp_enb vdd vss cp_inv
xe1 miss cp_enb en vdd vss cp_nor2

* polarity swap, true inputs to the sink and complements to the source
xo0 pol polb vdd vss cp_inv
xm3 dn c polb pol vdd vss cp_tg
xm4 up c pol polb vdd vss cp_tg
xm5 upb ab polb pol vdd vss cp_tg
xm6 dnb ab pol polb vdd vss cp_tg

* switch drive, the same two gates on both sides
* Each pair's dummy switch turns off one gate before its vctl switch turns on, so the
* charge that the pump node holds through that gap reaches vctl alike on both sides.
xe2 en enb vdd vss cp_inv
xg1 ab enb src vdd vss cp_nor2s
xg2 src srcb vdd vss cp_inv2
xg3 c en snkb vdd vss cp_nand2
xg4 snkb snk vdd vss cp_inv2

* offset trim, binary fingers of the input diode shape
* The cascode holds the unit drains near the input diode's own drain voltage.
* Without it the step came out 20 % high.
xu0 t0 ib vss vss sg13_lv_nmos w=0.6u l=2u ng=1
xu1 t1 ib vss vss sg13_lv_nmos w=1.2u l=2u ng=2
xu2 t2 ib vss vss sg13_lv_nmos w=2.4u l=2u ng=4
xu3 t3 ib vss vss sg13_lv_nmos w=4.8u l=2u ng=8
xk0 tc trim0 t0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xk1 tc trim1 t1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xk2 tc trim2 t2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xk3 tc trim3 t3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xke te en tc vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkc ts ncas te vss sg13_lv_nmos w=4u l=0.5u ng=2

* trim direction, sourced for pol = 0 and sunk for pol = 1
* With pol = 1 the mirror diode gets no current, so its output is off.
xkd vctl pol ts vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xku tm polb ts vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtm1 tm tm vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xtm2 vctl tm vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* park switch to mid-rail
* One NMOS is enough because vmid sits well below VDD minus a threshold.
xpn vctl park vmid vss sg13_lv_nmos w=20u l=0.13u ng=8

* wire loads
xcw_vctl vctl vss cap_cmim w=5u l=5u
xcw_sp sp vss cap_cmim w=2.5u l=2.5u
xcw_sn sn vss cap_cmim w=2.5u l=2.5u
xcw_src src vss cap_cmim w=1.8u l=1.8u
xcw_srcb srcb vss cap_cmim w=1.8u l=1.8u
xcw_snk snk vss cap_cmim w=1.8u l=1.8u
xcw_snkb snkb vss cap_cmim w=1.8u l=1.8u
.ends cp

* gates
.subckt cp_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cp_inv

.subckt cp_inv2 a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends cp_inv2

.subckt cp_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpb y b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xna y a m vss sg13_lv_nmos w=4u l=0.13u ng=2
xnb m b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends cp_nand2

* source driver
* The NMOS width sets the fall that ends the source's share of each pulse, and so trims the
* net charge with coincident edges. A change of 0.1 um moves it by about 0.7 fC.
.subckt cp_nor2s a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xpb y b m vdd sg13_lv_pmos w=12u l=0.13u ng=4
xna y a vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1
.ends cp_nor2s

.subckt cp_nor2 a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b m vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cp_nor2

* transmission gate
.subckt cp_tg a y gn gp vdd vss
xn a gn y vss sg13_lv_nmos w=1u l=0.13u ng=1
xp a gp y vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends cp_tg

