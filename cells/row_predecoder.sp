* Row predecoder: 2:4 on RA[1:0] and RA[3:2], 3:8 on RA[6:4] gated by WLP and by SEL_EN, and the replica gate
.subckt row_predecoder RA0 RA1 RA2 RA3 RA4 RA5 RA6 WLP SEL_EN PCH PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3
+ PCW0 PCW1 PCW2 PCW3 PCW4 PCW5 PCW6 PCW7 SS0 SS1 SS2 SS3 SS4 SS5 SS6 SS7 RPCW VDD VSS

* address complements
xi0 RA0 RA0_N VDD VSS predecode_inv
xi1 RA1 RA1_N VDD VSS predecode_inv
xi2 RA2 RA2_N VDD VSS predecode_inv
xi3 RA3 RA3_N VDD VSS predecode_inv
xi4 RA4 RA4_N VDD VSS predecode_inv
xi5 RA5 RA5_N VDD VSS predecode_inv
xi6 RA6 RA6_N VDD VSS predecode_inv

* PA, row in segment bits 1:0
xa0 RA0_N RA1_N PA0 VDD VSS predecode_and2
xa1 RA0 RA1_N PA1 VDD VSS predecode_and2
xa2 RA0_N RA1 PA2 VDD VSS predecode_and2
xa3 RA0 RA1 PA3 VDD VSS predecode_and2

* PB, row in segment bits 3:2
xb0 RA2_N RA3_N PB0 VDD VSS predecode_and2
xb1 RA2 RA3_N PB1 VDD VSS predecode_and2
xb2 RA2_N RA3 PB2 VDD VSS predecode_and2
xb3 RA2 RA3 PB3 VDD VSS predecode_and2

* segment decode, static while the clock is low, so only WLP moves at the edge
xd0 RA4_N RA5_N RA6_N DEC0 VDD VSS predecode_and3
xd1 RA4 RA5_N RA6_N DEC1 VDD VSS predecode_and3
xd2 RA4_N RA5 RA6_N DEC2 VDD VSS predecode_and3
xd3 RA4 RA5 RA6_N DEC3 VDD VSS predecode_and3
xd4 RA4_N RA5_N RA6 DEC4 VDD VSS predecode_and3
xd5 RA4 RA5_N RA6 DEC5 VDD VSS predecode_and3
xd6 RA4_N RA5 RA6 DEC6 VDD VSS predecode_and3
xd7 RA4 RA5 RA6 DEC7 VDD VSS predecode_and3

* PCW, segment pulsed by WLP
xc0 WLP DEC0 PCW0 VDD VSS pulse_and2
xc1 WLP DEC1 PCW1 VDD VSS pulse_and2
xc2 WLP DEC2 PCW2 VDD VSS pulse_and2
xc3 WLP DEC3 PCW3 VDD VSS pulse_and2
xc4 WLP DEC4 PCW4 VDD VSS pulse_and2
xc5 WLP DEC5 PCW5 VDD VSS pulse_and2
xc6 WLP DEC6 PCW6 VDD VSS pulse_and2
xc7 WLP DEC7 PCW7 VDD VSS pulse_and2

* replica PCW, the same gate with its decode input tied high
xcr WLP VDD RPCW VDD VSS pulse_and2

* SS, the addressed segment's select held by SEL_EN, and every segment selected by the wake-up charge (PCH)
xs0 SEL_EN DEC0 PCH SS0 VDD VSS select_gate
xs1 SEL_EN DEC1 PCH SS1 VDD VSS select_gate
xs2 SEL_EN DEC2 PCH SS2 VDD VSS select_gate
xs3 SEL_EN DEC3 PCH SS3 VDD VSS select_gate
xs4 SEL_EN DEC4 PCH SS4 VDD VSS select_gate
xs5 SEL_EN DEC5 PCH SS5 VDD VSS select_gate
xs6 SEL_EN DEC6 PCH SS6 VDD VSS select_gate
xs7 SEL_EN DEC7 PCH SS7 VDD VSS select_gate
.ends row_predecoder

.subckt predecode_inv A Y VDD VSS
xmp Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ drives eight gate inputs at most
xmn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ half the pull-up
.ends predecode_inv

.subckt predecode_and2 A B Y VDD VSS
xmn1 yb A n1 VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.2p ps=2.4u $ two in series
xmn2 n1 B VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.2p pd=2.4u as=0.34p ps=2.68u $ two in series
xmp1 yb A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ drives only the buffer
xmp2 yb B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ same
xmp3 Y yb VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=8.68u $ 32 NAND3 inputs and 92 um of wire, about 80 fF
xmn3 Y yb VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.38p pd=2.76u as=0.68p ps=4.68u $ half the pull-up
.ends predecode_and2

.subckt predecode_and3 A B C Y VDD VSS
xmn1 yb A n1 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p pd=3.08u as=0.24p ps=2.8u $ static while the clock is low, not timed
xmn2 n1 B n2 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.24p pd=2.8u as=0.24p ps=2.8u $ stack
xmn3 n2 C VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.24p pd=2.8u as=0.408p ps=3.08u $ stack bottom
xmp1 yb A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ parallel pull-ups
xmp2 yb B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ same
xmp3 yb C VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ same
xmp4 Y yb VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ two gate inputs and a short wire
xmn4 Y yb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ half the pull-up
.ends predecode_and3

.subckt pulse_and2 A B Y VDD VSS
xmn1 yb A n1 VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.4p ps=4.4u $ A is WLP, on top for speed
xmn2 n1 B VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.4p pd=4.4u as=0.68p ps=4.68u $ the decode, settled before the edge
xmp1 yb A VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=8.68u $ its rise ends the pulse, so wide: the fall chain's time is bitline swing at typical
xmp2 yb B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static input
xmp3 Y yb VDD VDD sg13_lv_pmos w=8.0u l=0.13u ng=4 ad=1.36p pd=10.72u as=1.7p ps=13.4u $ 16 NAND3 inputs and wire, about 75 fF, the launch edge of the row
xmn3 Y yb VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=8.68u $ the falling PCW ends the window
.ends pulse_and2

.subckt select_gate EN DEC PCH Y VDD VSS
* Y = (EN and DEC) or PCH; the timing block raises PCH only while CE is high
xmn1 yb EN n1 VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.2p ps=2.4u $ the enable, static during reads
xmn2 n1 DEC VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.2p pd=2.4u as=0.34p ps=2.68u $ the addressed segment
xmn3 yb PCH VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ every segment during the wake-up charge, before SEL_EN has risen
xmp1 p2 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ cuts the addressed segment when CE falls
xmp2 p2 DEC VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p pd=3.08u as=0.24p ps=2.8u $ cuts a segment once the address leaves it
xmp3 yb PCH p2 VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.24p pd=2.8u as=0.408p ps=3.08u $ PCH next to the output, its fall cuts the other segments once READY rises
xmp5 y1 yb VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ taper stage
xmn5 y1 yb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ taper stage
xmp6 ybb y1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.38p pd=2.76u as=0.68p ps=4.68u $ taper stage
xmn6 ybb y1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ taper stage
xmp7 Y ybb VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=4 ad=1.02p pd=8.04u as=1.36p ps=10.72u $ 128 switch gates and 102 um of wire, about 110 fF
xmn7 Y ybb VSS VSS sg13_lv_nmos w=6.0u l=0.13u ng=4 ad=1.02p pd=8.04u as=1.36p ps=10.72u $ the fall at the release must end before the far wordline rises, so as strong as the pull-up
.ends select_gate
