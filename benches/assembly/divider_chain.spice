* Divider chain from the tank to the feedback and gated clocks
.subckt divider_chain ckp ckn ib gate_en ref fb_hold qsel cki ckq fb lclk gki gkq vdd vss

* quadrature halves
xdiv ckp ckn ip in qp qn ib vdd vss div2_cml
xcvi ip in cki vdd vss cml2cmos
xcvq qp qn ckq vdd vss cml2cmos

* first stage, shared by the feedback and the logic clock
xd1 cki d1 d1b vdd vss tspc_div

* logic clock on its own branch, never held
xl2 d1 l2 l2b vdd vss tspc_div
xl3 l2 l3 l3b vdd vss tspc_div
xl4 l3 l4 l4b vdd vss tspc_div
xl5 l4 lclk l5b vdd vss tspc_div

* take the hold on a reference edge
xh ref fb_hold hold vdd vss fb_hold_ff

* held feedback stages
* Their qb outputs count up on each rising d1. The preset (qb4 qb3 qb2 = 1 0 1) is chosen so
* that the first rising fb after release lands near the next reference edge.
xd2 d1 hold d2 d2b vdd vss tspc_div_holdhi
xd3 d2 hold d3 d3b vdd vss tspc_div_holdlo
xd4 d3 hold d4 d4b vdd vss tspc_div_holdhi

* retime the feedback on the I or the Q clock
* The fourth stage's inverted output is sampled because it settles earlier than its true output.
xrt d4b d1 cki ckq qsel fb vdd vss retime_ff

* gated clocks
xgate cki ckq gate_en gki gkq vdd vss clk_gate
.ends divider_chain
