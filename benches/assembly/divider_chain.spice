* Divider chain from the tank to the feedback and gated clocks
.subckt divider_chain ckp ckn ib gate_en cki ckq fb lclk gki gkq vdd vss

* quadrature halves
xdiv ckp ckn ip in qp qn ib vdd vss div2_cml
xcvi ip in cki vdd vss cml2cmos
xcvq qp qn ckq vdd vss cml2cmos

* divide by 32 and 64 on the I clock
xd1 cki d1 d1b vdd vss tspc_div
xd2 d1 d2 d2b vdd vss tspc_div
xd3 d2 d3 d3b vdd vss tspc_div
xd4 d3 d4 d4b vdd vss tspc_div
xd5 d4 lclk d5b vdd vss tspc_div

* retime the feedback on the I clock
* The fourth stage's inverted output is sampled because it settles earlier than its true output.
xrt d4b d1 cki fb vdd vss retime_ff

* gated clocks
xgate cki ckq gate_en gki gkq vdd vss clk_gate
.ends divider_chain
