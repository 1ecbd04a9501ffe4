* Wordline driver: NAND3 of the predecoded lines, then the wordline inverter
.subckt wl_driver PA PB PCW WL VDD VSS

* nand3, PCW on top since it is the late pulsed input
xmn1 wlb PCW n1 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p pd=3.08u as=0.24p ps=2.8u $ three in series, so 1.2 um each to match the inverter's pull-up
xmn2 n1 PB n2 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.24p pd=2.8u as=0.24p ps=2.8u $ stack middle
xmn3 n2 PA VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.24p pd=2.8u as=0.408p ps=3.08u $ stack bottom
xmp1 wlb PCW VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p pd=5.48u as=0.816p ps=5.48u $ its rise ends the cell window and starts DONE, so twice the stack
xmp2 wlb PB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ PA and PB move only between reads, so small
xmp3 wlb PA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ PA and PB move only between reads, so small

* wordline inverter
xmp4 WL wlb VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=8.68u $ 128 cell gates and 100 um of wire, about 75 fF, rise near 0.1 ns at slow
xmn4 WL wlb VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=8.68u $ its fall ends the cell window and, on the replica, starts DONE, so as strong as the pull-up
.ends wl_driver
