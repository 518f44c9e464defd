* Glitch-free gate for the I and Q clocks
.subckt clk_gate cki ckq en outi outq vdd vss
* Junction areas come from the kit subcircuit, which computes as/ad from w and ng.

* synchronise the enable on the rising I edge
* Both are TSPC flops, whose dynamic nodes hold their state only while cki runs.
xp11 a1 en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xp12 x1 cki a1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn11 x1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp13 y1 cki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn12 y1 x1 b1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xn13 b1 cki vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp14 sync1 y1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn14 sync1 y1 c1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xn15 c1 cki vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* launch on the next rising I edge
xp21 a2 sync1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xp22 x2 cki a2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn21 x2 sync1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp23 y2 cki vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn22 y2 x2 b2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xn23 b2 cki vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp24 ens y2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn24 ens y2 c2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xn25 c2 cki vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* drive the I latch
* The flop's output floats while cki is low, when the I latch is open, so a static inverter
* drives the latch to keep its keeper from discharging the flop.
xpo2 ensb ens vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xno2 ensb ens vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1

* I latch, transparent while cki is low
* It stores the inverted enable, so that a single inverter follows the pass gate and the
* enable settles well before the next rising I edge.
xpib ib cki vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnib ib cki vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpit ensb cki mi vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnit ensb ib mi vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpio eni mi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnio eni mi vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xpif mif eni vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnif mif eni vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpik mif ib mi vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnik mif cki mi vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpie enib eni vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnie enib eni vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1

* Q latch, transparent while the delayed Q clock is low
* It takes the I latch's output rather than the synchronised enable, so Q always opens and
* closes a quarter cycle after I with the same pulse count. It runs on the delayed Q clock,
* which leaves the I enable time to arrive while this latch is open.
xpqb qb cqg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnqb qb cqg vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpqt enib cqg mq vdd sg13_lv_pmos w=3u l=0.13u ng=1
xnqt enib qb mq vss sg13_lv_nmos w=2u l=0.13u ng=1
xpqo enq mq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnqo enq mq vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xpqf mqf enq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnqf mqf enq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpqk mqf qb mq vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnqk mqf cqg mq vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* delayed clocks for the NANDs
* Two inverters delay the clock that is gated, so that each enable has half a period plus
* this delay to settle after its latch opens.
xpbi1 cia cki vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnbi1 cia cki vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpbi2 cig cia vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3
xnbi2 cig cia vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2
xpbq1 cqa ckq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnbq1 cqa ckq vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpbq2 cqg cqa vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3
xnbq2 cqg cqa vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2

* I output, NAND and driver
xpna1 nai cig vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
xpna2 nai eni vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnna1 nai eni xi vss sg13_lv_nmos w=4u l=0.13u ng=2
xnna2 xi cig vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpdi outi nai vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xndi outi nai vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3

* Q output, NAND and driver
xpnb1 naq cqg vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
xpnb2 naq enq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnnb1 naq enq xq vss sg13_lv_nmos w=4u l=0.13u ng=2
xnnb2 xq cqg vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpdq outq naq vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xndq outq naq vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3

* wire loads
xcw_sync1 sync1 vss cap_cmim w=1.8u l=1.8u
xcw_ensb ensb vss cap_cmim w=1.8u l=1.8u
xcw_eni eni vss cap_cmim w=1.8u l=1.8u
xcw_enq enq vss cap_cmim w=1.8u l=1.8u
xcw_outi outi vss cap_cmim w=2.6u l=2.6u
xcw_outq outq vss cap_cmim w=2.6u l=2.6u
.ends clk_gate
