* Class-C oscillator core
.subckt vco_core pp pn sp sn sct vctl band vmid ib vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.
* vmid is not used by this bank.

* bias leg, about 54 uA from tail_ref into ib
* The lift resistor puts the gate bias about 0.2 V above the mirror diode, which gives the pair
* enough drive to start while the tail stays in saturation.
xrlift ib nb vss rppd w=0.5u l=8u b=0
xmref nb nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xcbias ib vss cap_cmim w=10u l=10u

* class-C gate bias and coupling
* 8 kOhm feeds settle the gate bias within about 4 ns and load the tank little.
xrgp ib gp vss rppd w=0.5u l=15u b=0
xrgn ib gn vss rppd w=0.5u l=15u b=0
xccp pn gp cap_cmim w=16u l=16u
xccn pp gn cap_cmim w=16u l=16u

* cross-coupled pair
xm1 pp gp tail vss sg13_lv_nmos w=20u l=0.13u ng=10
xm2 pn gn tail vss sg13_lv_nmos w=20u l=0.13u ng=10

* tail source, 14 x the diode
* The tail current sets the amplitude, about 0.9 V differential peak at tt, which keeps the
* injection switch's nodes above -0.2 V and the devices inside their voltage limits.
* 14 rather than 16: on the extracted core's larger tank the phase response at ss had no
* restoring zero at 0.91 V (16 x), and one with 0.78 V.
xmtail tail nb vss vss sg13_lv_nmos w=28u l=0.5u ng=14
* 0.6 pF: with 2.4 pF the tail node and the gate bias squegged after start-up and after a hit
* (envelope ring of about 3.5 ns); top plate on vss, bottom plate on Metal5 from the tail
xctail vss tail cap_cmim w=20u l=20u

* V_C driver
xmbp bandb band vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmbn bandb band vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmcp sct bandb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmcn sct bandb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xcsct sct vss cap_cmim w=20u l=20u

* band 0 tuning, PMOS with S/D on vctl and well on vdd
* Every varactor works in inversion with L = 0.18 um. At 6.3 GHz the kit's NQS model gives
* the accumulation branch a Q of 1 to 5, so no well or bulk sits below its gate's DC level.
* 16 units a side: on the extracted core (the kit's post-layout device terms, wiring in) a unit
* tunes about a third less than in the schematic, so the bank is 1.33 times the first cut's.
xvbp1 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp2 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp3 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp4 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp5 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp6 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp7 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp8 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp9 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp10 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp11 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp12 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp13 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp14 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp15 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbp16 vctl sp vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn1 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn2 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn3 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn4 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn5 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn6 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn7 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn8 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn9 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn10 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn11 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn12 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn13 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn14 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn15 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvbn16 vctl sn vctl vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1

* band 1 tuning, NMOS with S/D on vctl: 16 units of 3.5 um a side, 1.4 times the first cut's, on
* the same 8-column grid as the PMOS banks
xvap1 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap2 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap3 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap4 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap5 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap6 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap7 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap8 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap9 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap10 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap11 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap12 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap13 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap14 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap15 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvap16 vctl sp vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan1 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan2 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan3 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan4 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan5 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan6 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan7 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan8 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan9 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan10 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan11 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan12 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan13 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan14 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan15 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1
xvan16 vctl sn vctl vss sg13_lv_nmos w=3.5u l=0.18u ng=7 rfmode=1

* band offset, PMOS on vdd, inverted in band 0 only
* The unit count sets the band offset and so the overlap of the bands.
xvop1 vdd sp vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvop2 vdd sp vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvop3 vdd sp vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvop4 vdd sp vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvop5 vdd sp vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvop6 vdd sp vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvop7 vdd sp vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvop8 vdd sp vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvon1 vdd sn vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvon2 vdd sn vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvon3 vdd sn vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvon4 vdd sn vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvon5 vdd sn vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvon6 vdd sn vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvon7 vdd sn vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1
xvon8 vdd sn vdd vdd sg13_lv_pmos w=4u l=0.18u ng=8 rfmode=1

* no fixed secondary capacitor: the drawn core's gate buses put 36 fF across the secondary

.ends vco_core
