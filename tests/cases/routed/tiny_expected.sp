* Known answer for tiny.v and tiny.spef: every pin checked by reading each line against the kit's subcircuits
.subckt tiny CLK D0 D1 Q VDD VSS
* cells
xFILLER_0_3 VDD VSS sg13g2_decap_4
xn01 n00 stored_0 D1 VDD VSS sg13g2_and2_1
xclkbuf_0_CLK clknet_0_CLK CLK VDD VSS sg13g2_buf_4
xclkload0 clkload0_Y_open clknet_0_CLK VDD VSS sg13g2_inv_1
xinput1 net1 D0 VDD VSS sg13g2_buf_1
xlatch stored_0 net1 clknet_0_CLK high VDD VSS sg13g2_dllrq_1
xoutput2 Q n00 VDD VSS sg13g2_buf_1
xtie high VDD VSS sg13g2_tiehi
* routed net capacitance
xwire_net1 net1 VSS cparasitic c=1.2f
xwire_stored_0 stored_0 VSS cparasitic c=2.1f
xwire_clknet_0_CLK clknet_0_CLK VSS cparasitic c=3.5f
xwire_high high VSS cparasitic c=0.4f
xwire_n00 n00 VSS cparasitic c=0.75f
xwire_CLK CLK VSS cparasitic c=0.9f
xwire_Q Q VSS cparasitic c=1.6f
xwire_D0 D0 VSS cparasitic c=0.5f
xwire_D1 D1 VSS cparasitic c=1.11f
.ends tiny
