* 8:1 transmission-gate column mux
.subckt col_mux GBL0 GBL1 GBL2 GBL3 GBL4 GBL5 GBL6 GBL7 YSEL0 YSEL1 YSEL2 YSEL3 YSEL4 YSEL5 YSEL6 YSEL7
+ YSEL_N0 YSEL_N1 YSEL_N2 YSEL_N3 YSEL_N4 YSEL_N5 YSEL_N6 YSEL_N7 SA_IN VDD VSS
xpass_p0 GBL0 YSEL_N0 SA_IN VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ carries the bitline near VDD where the NMOS is off
xpass_n0 GBL0 YSEL0 SA_IN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ SA_IN must follow a bitline still falling when SAE fires; at 0.15 um it lagged 270 mV behind at slow
xpass_p1 GBL1 YSEL_N1 SA_IN VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_n1 GBL1 YSEL1 SA_IN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_p2 GBL2 YSEL_N2 SA_IN VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_n2 GBL2 YSEL2 SA_IN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_p3 GBL3 YSEL_N3 SA_IN VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_n3 GBL3 YSEL3 SA_IN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_p4 GBL4 YSEL_N4 SA_IN VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_n4 GBL4 YSEL4 SA_IN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_p5 GBL5 YSEL_N5 SA_IN VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_n5 GBL5 YSEL5 SA_IN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_p6 GBL6 YSEL_N6 SA_IN VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_n6 GBL6 YSEL6 SA_IN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_p7 GBL7 YSEL_N7 SA_IN VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
xpass_n7 GBL7 YSEL7 SA_IN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as input 0
.ends col_mux
