* Oscillator tail reference
.subckt tail_ref ib_in ib_out vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* constant-gm input, 50 uA from the bias cell
* wide and long for weak inversion, so the input leaves the bias mirror its headroom at ss -40 C
xmd ib_in ib_in vss vss sg13_lv_nmos w=16u l=1u ng=8
* 3/8 of the input: its positive temperature coefficient offsets the threshold's, and it starts the loop
xma z ib_in vss vss sg13_lv_nmos w=6u l=1u ng=3

* threshold-referenced loop, I = Vgs(xm1) / R
* weak inversion keeps Vgs near the threshold with 40 to 80 uA
xm1 y x vss vss sg13_lv_nmos w=40u l=1u ng=20
* wide follower keeps its drain out of triode at ss -40 C and 1.14 V
xm2 z y x vss sg13_lv_nmos w=40u l=0.5u ng=10
* about 9.8 kOhm sets 54 uA out at tt
xr x vss vss rppd w=1u l=36u b=0

* PMOS mirror: loop return and the core's input, 1:1
* wide so that vdd - Vsg leaves xm2 its drain headroom
xmp1 z z vdd vdd sg13_lv_pmos w=32u l=1u ng=16
xmp2 ib_out z vdd vdd sg13_lv_pmos w=32u l=1u ng=16
xmp3 y z vdd vdd sg13_lv_pmos w=32u l=1u ng=16
* mirror gate decoupled to vdd
xcz z vdd cap_cmim w=5u l=5u

* wire loads
xcw_out ib_out vss cap_cmim w=3u l=3u
xcw_y y vss cap_cmim w=1.5u l=1.5u
.ends tail_ref
