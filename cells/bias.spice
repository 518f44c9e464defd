* Constant-gm bias
.subckt bias ib_vco ib_cp ib_div ib_buf vmid vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* beta multiplier, 12.5 uA a branch
* L = 1 um everywhere in the core for output resistance and matching.
xmp1 nb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp2 pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmn1 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1
* K = 4
xmn2 pb nb ns vss sg13_lv_nmos w=8u l=1u ng=4
* Rs about 8.4 kOhm sets 12.5 uA at tt
xrs ns vss vss rppd w=1u l=32.2u b=0

* start-up, off once nb rises
* The 10 um pull-up keeps the start-up leg under 1 uA in operation.
xms1 su vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xms2 su nb vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xms3 pb su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* output mirrors, 4 x core = 50 uA
xmo1 ib_vco pb vdd vdd sg13_lv_pmos w=16u l=1u ng=8
* pump: 3.5 x core = 43.75 uA, 110 uA of I_cp; eight fingers put the tracking loop above 3 MHz
* where the oscillator is steepest, and one finger fewer keeps the trim unit a fixed share of I_cp
xmo2 ib_cp pb vdd vdd sg13_lv_pmos w=14u l=1u ng=7
xmo3 ib_div pb vdd vdd sg13_lv_pmos w=16u l=1u ng=8
xmo4 ib_buf pb vdd vdd sg13_lv_pmos w=16u l=1u ng=8

* mid-rail divider, 6 uA
xrd1 vdd vdiv vss rppd w=0.5u l=200u b=0
xrd2 vdiv vss vss rppd w=0.5u l=200u b=0

* mid-rail follower
* The tail runs at 80 uA because parking pulls up to 65 uA through the
* filter resistor, and the follower must not slew.
xmt tail nb vss vss sg13_lv_nmos w=14u l=1u ng=7
* wide pair in moderate inversion keeps the tail out of triode at ff
xmi1 da vdiv tail vss sg13_lv_nmos w=20u l=0.5u ng=4
xmi2 vmid vmid tail vss sg13_lv_nmos w=20u l=0.5u ng=4
xml1 da da vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xml2 vmid da vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
* 5.4 pF reservoir for the park step and the varactor ripple
xcmid vmid vss cap_cmim w=60u l=60u

* wire loads
xcw_pb pb vss cap_cmim w=2.5u l=2.5u
xcw_nb nb vss cap_cmim w=2.5u l=2.5u
xcw_vmid vmid vss cap_cmim w=3.5u l=3.5u
.ends bias
