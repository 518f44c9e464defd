* Transformer windings
.subckt windings pp pn pct sp sn sct lp=4.37n ls=1.835n cw=10f rsub=500
* lp and ls are the differential inductances. The series resistors give Q = qw at 6.3 GHz.
* Both are 0.89 times the first cut's 4.89 and 2.05 nH: with the drawn core's extraction (its
* wiring, the kit's post-layout device terms and the larger tuning banks) this centres the bands
* on 6.144 to 6.400 GHz again.
* The shunt capacitors and substrate resistors stand for the spiral's capacitance to the
* substrate at each end, which is the global ground here.

* primary halves
lp1 pp pp_mid {lp/2}
rp1 pp_mid pct {39.584e9*lp/2/qw}
lp2 pn pn_mid {lp/2}
rp2 pn_mid pct {39.584e9*lp/2/qw}

* secondary halves
ls1 sp sp_mid {ls/2}
rs1 sp_mid sct {39.584e9*ls/2/qw}
ls2 sn sn_mid {ls/2}
rs2 sn_mid sct {39.584e9*ls/2/qw}

* primary to secondary coupling
kp1s1 lp1 ls1 0.76
kp2s2 lp2 ls2 0.76

* winding capacitance
cpp pp pp_sub {cw}
rpp pp_sub 0 {rsub}
cpn pn pn_sub {cw}
rpn pn_sub 0 {rsub}
cpt pct pct_sub {cw}
rpt pct_sub 0 {rsub}
csp sp sp_sub {cw}
rsp sp_sub 0 {rsub}
csn sn sn_sub {cw}
rsn sn_sub 0 {rsub}
cst sct sct_sub {cw}
rst sct_sub 0 {rsub}
.ends windings
