* Row predecoder: 2:4 on RA[1:0] and RA[3:2], 3:8 on RA[6:4] gated by WLP and by SEL_EN, and the replica gate
.subckt row_predecoder RA0 RA1 RA2 RA3 RA4 RA5 RA6 WLP SEL_EN PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3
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

* PCW, segment pulsed by WLP
xc0 WLP RA4_N RA5_N RA6_N PCW0 VDD VSS predecode_and4
xc1 WLP RA4 RA5_N RA6_N PCW1 VDD VSS predecode_and4
xc2 WLP RA4_N RA5 RA6_N PCW2 VDD VSS predecode_and4
xc3 WLP RA4 RA5 RA6_N PCW3 VDD VSS predecode_and4
xc4 WLP RA4_N RA5_N RA6 PCW4 VDD VSS predecode_and4
xc5 WLP RA4 RA5_N RA6 PCW5 VDD VSS predecode_and4
xc6 WLP RA4_N RA5 RA6 PCW6 VDD VSS predecode_and4
xc7 WLP RA4 RA5 RA6 PCW7 VDD VSS predecode_and4

* replica PCW, the same gate with its address inputs tied high
xcr WLP VDD VDD VDD RPCW VDD VSS predecode_and4

* SS, segment select held by SEL_EN
xs0 SEL_EN RA4_N RA5_N RA6_N SS0 VDD VSS select_and4
xs1 SEL_EN RA4 RA5_N RA6_N SS1 VDD VSS select_and4
xs2 SEL_EN RA4_N RA5 RA6_N SS2 VDD VSS select_and4
xs3 SEL_EN RA4 RA5 RA6_N SS3 VDD VSS select_and4
xs4 SEL_EN RA4_N RA5_N RA6 SS4 VDD VSS select_and4
xs5 SEL_EN RA4 RA5_N RA6 SS5 VDD VSS select_and4
xs6 SEL_EN RA4_N RA5 RA6 SS6 VDD VSS select_and4
xs7 SEL_EN RA4 RA5 RA6 SS7 VDD VSS select_and4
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

.subckt predecode_and4 A B C D Y VDD VSS
xmn1 yb A n1 VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p pd=3.88u as=0.32p ps=3.6u $ A is WLP, on top for speed, four in series
xmn2 n1 B n2 VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.32p pd=3.6u as=0.32p ps=3.6u $ stack
xmn3 n2 C n3 VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.32p pd=3.6u as=0.32p ps=3.6u $ stack
xmn4 n3 D VSS VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.32p pd=3.6u as=0.544p ps=3.88u $ stack bottom
xmp1 yb A VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p pd=3.88u as=0.544p ps=3.88u $ its rise ends the pulse, so as strong as the stack
xmp2 yb B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p pd=2.28u as=0.272p ps=2.28u $ same
xmp3 yb C VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p pd=2.28u as=0.272p ps=2.28u $ same
xmp4 yb D VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p pd=2.28u as=0.272p ps=2.28u $ same
xmp5 Y yb VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=8.68u $ 16 NAND3 inputs and wire, about 40 fF, fast edge for the window
xmn5 Y yb VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=8.68u $ the falling PCW ends the window and times DONE, so as strong as the pull-up
.ends predecode_and4

.subckt select_and4 A B C D Y VDD VSS
xmn1 yb A n1 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p pd=3.08u as=0.24p ps=2.8u $ not timing critical, the address settles a nanosecond ahead
xmn2 n1 B n2 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.24p pd=2.8u as=0.24p ps=2.8u $ stack
xmn3 n2 C n3 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.24p pd=2.8u as=0.24p ps=2.8u $ stack
xmn4 n3 D VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.24p pd=2.8u as=0.408p ps=3.08u $ stack bottom
xmp1 yb A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ parallel pull-ups
xmp2 yb B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ same
xmp3 yb C VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ same
xmp4 yb D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ same
xmp5 y1 yb VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ taper stage
xmn5 y1 yb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ taper stage
xmp6 ybb y1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.38p pd=2.76u as=0.68p ps=4.68u $ taper stage
xmn6 ybb y1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ taper stage
xmp7 Y ybb VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=4 ad=1.02p pd=8.04u as=1.36p ps=10.72u $ 128 switch gates and 102 um of wire, about 110 fF
xmn7 Y ybb VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=2 ad=0.57p pd=3.76u as=1.02p ps=6.68u $ releases every segment when CE falls
.ends select_and4
