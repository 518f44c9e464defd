* Charge pump with offset trim
.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 cp_en miss park pol vctl vmid ib vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* bias from the 50 uA input, cascoded like the pump sources
* Every mirror device sees the same drain voltage, so the UP and DN ratios hold
* over temperature.
xnbc ib ncas nbs vss sg13_lv_nmos w=16u l=0.5u ng=8
xnb nbs ib vss vss sg13_lv_nmos w=16u l=0.5u ng=8
xnpc pg ncas nps vss sg13_lv_nmos w=4u l=0.5u ng=2
xnp nps ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xpdc pg pcas pds vdd sg13_lv_pmos w=10u l=0.5u ng=5
xpd pds pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5

* pump sources, 125 uA, with low-voltage cascodes
* The sources sit in weak inversion for headroom, where drain-induced barrier
* lowering alone would move the current 20 % over the range. The cascodes hold
* their drains about 0.1 V from the rail.
xsrc spc pg vdd vdd sg13_lv_pmos w=94u l=0.5u ng=47
xspc sp pcas spc vdd sg13_lv_pmos w=94u l=0.5u ng=47
xsnk snc ib vss vss sg13_lv_nmos w=39u l=0.5u ng=19
xsnc sn ncas snc vss sg13_lv_nmos w=39u l=0.5u ng=19

* cascode gate bias
* ncas is fed from a resistor, not from pg, because pg itself comes through an
* ncas cascode and the pair would have a stable state with no current.
xcn1 vdd ncas vss rppd w=0.5u l=150u b=0
xcn2 ncas ncas vss vss sg13_lv_nmos w=2u l=2u ng=1
xcp1 pcas ib vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xcp2 pcas pcas vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1

* steering switches
xsu1 sp srcb vctl vdd sg13_lv_pmos w=24u l=0.13u ng=8
xsu2 sp src dum vdd sg13_lv_pmos w=24u l=0.13u ng=8
xsd1 sn snk vctl vss sg13_lv_nmos w=12u l=0.13u ng=4
xsd2 sn snkb dum vss sg13_lv_nmos w=12u l=0.13u ng=4

* dummy follower, rail to rail
* The idle current goes to dum, which tracks vctl so that sp and sn do not jump
* when a pulse starts. Two opposite pairs cover the 0.15 V to 1.05 V range.
xtn tn ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xan1 an vctl tn vss sg13_lv_nmos w=8u l=0.5u ng=2
xan2 dum dum tn vss sg13_lv_nmos w=8u l=0.5u ng=2
xln1 an an vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xln2 dum an vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xtp tp pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5
xap1 ap vctl tp vdd sg13_lv_pmos w=16u l=0.5u ng=4
xap2 dum dum tp vdd sg13_lv_pmos w=16u l=0.5u ng=4
xlp1 ap ap vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xlp2 dum ap vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xcd dum vss cap_cmim w=25.8u l=25.8u

* enable, low on cp_en = 0 or miss = 1
xe0 miss missn vdd vss cp_inv
xe1 cp_en missn enb vdd vss cp_nand2
xe2 enb en vdd vss cp_inv

* polarity swap, one gate on every path
xo0 pol polb vdd vss cp_inv
xm1 up a polb pol vdd vss cp_tg
xm2 dn a pol polb vdd vss cp_tg
xm3 upb ab polb pol vdd vss cp_tg
xm4 dnb ab pol polb vdd vss cp_tg
xm5 dn c polb pol vdd vss cp_tg
xm6 up c pol polb vdd vss cp_tg
xm7 dnb cb polb pol vdd vss cp_tg
xm8 upb cb pol polb vdd vss cp_tg

* switch drive
xg1 ab enb src vdd vss cp_nor2
xg2 a en srcb vdd vss cp_nand2
xg3 cb enb snk vdd vss cp_nor2
xg4 c en snkb vdd vss cp_nand2

* offset trim, 150 nA units in binary groups
* A unit is eight 0.5 um devices in series, so it tracks the pump mirrors over
* temperature. A single 5.5 um device gave 114 nA at ss and 230 nA at ff.
xu00 t0 ib u00 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xu01 u00 ib u01 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xu02 u01 ib u02 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xu03 u02 ib u03 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xu04 u03 ib u04 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xu05 u04 ib u05 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xu06 u05 ib u06 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xu07 u06 ib vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xu10 t1 ib u10 vss sg13_lv_nmos w=0.6u l=0.5u ng=2
xu11 u10 ib u11 vss sg13_lv_nmos w=0.6u l=0.5u ng=2
xu12 u11 ib u12 vss sg13_lv_nmos w=0.6u l=0.5u ng=2
xu13 u12 ib u13 vss sg13_lv_nmos w=0.6u l=0.5u ng=2
xu14 u13 ib u14 vss sg13_lv_nmos w=0.6u l=0.5u ng=2
xu15 u14 ib u15 vss sg13_lv_nmos w=0.6u l=0.5u ng=2
xu16 u15 ib u16 vss sg13_lv_nmos w=0.6u l=0.5u ng=2
xu17 u16 ib vss vss sg13_lv_nmos w=0.6u l=0.5u ng=2
xu20 t2 ib u20 vss sg13_lv_nmos w=1.2u l=0.5u ng=4
xu21 u20 ib u21 vss sg13_lv_nmos w=1.2u l=0.5u ng=4
xu22 u21 ib u22 vss sg13_lv_nmos w=1.2u l=0.5u ng=4
xu23 u22 ib u23 vss sg13_lv_nmos w=1.2u l=0.5u ng=4
xu24 u23 ib u24 vss sg13_lv_nmos w=1.2u l=0.5u ng=4
xu25 u24 ib u25 vss sg13_lv_nmos w=1.2u l=0.5u ng=4
xu26 u25 ib u26 vss sg13_lv_nmos w=1.2u l=0.5u ng=4
xu27 u26 ib vss vss sg13_lv_nmos w=1.2u l=0.5u ng=4
xu30 t3 ib u30 vss sg13_lv_nmos w=2.4u l=0.5u ng=8
xu31 u30 ib u31 vss sg13_lv_nmos w=2.4u l=0.5u ng=8
xu32 u31 ib u32 vss sg13_lv_nmos w=2.4u l=0.5u ng=8
xu33 u32 ib u33 vss sg13_lv_nmos w=2.4u l=0.5u ng=8
xu34 u33 ib u34 vss sg13_lv_nmos w=2.4u l=0.5u ng=8
xu35 u34 ib u35 vss sg13_lv_nmos w=2.4u l=0.5u ng=8
xu36 u35 ib u36 vss sg13_lv_nmos w=2.4u l=0.5u ng=8
xu37 u36 ib vss vss sg13_lv_nmos w=2.4u l=0.5u ng=8
xk0 t0 trim0 ts vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xk1 t1 trim1 ts vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xk2 t2 trim2 ts vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xk3 t3 trim3 ts vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* trim direction, sourced for pol = 0 and sunk for pol = 1
xo1 en polb tub vdd vss cp_nand2
xo2 tub tu vdd vss cp_inv
xo3 en pol tdb vdd vss cp_nand2
xo4 tdb td vdd vss cp_inv
xk4 ts polb tm vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtm1 tm tm vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xtm2 to tm vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xk5 to vctl tu tub vdd vss cp_tg
xk6 ts vctl td tdb vdd vss cp_tg

* park switch to mid-rail
xp0 park parkb vdd vss cp_inv
xpn vctl park vmid vss sg13_lv_nmos w=10u l=0.13u ng=4
xpp vctl parkb vmid vdd sg13_lv_pmos w=20u l=0.13u ng=8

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

.subckt cp_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna y a m vss sg13_lv_nmos w=2u l=0.13u ng=1
xnb m b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends cp_nand2

.subckt cp_nor2 a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpb y b m vdd sg13_lv_pmos w=4u l=0.13u ng=2
xna y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends cp_nor2

* transmission gate
.subckt cp_tg a y gn gp vdd vss
xn a gn y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp a gp y vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends cp_tg
