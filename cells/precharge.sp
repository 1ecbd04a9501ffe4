* Global bitline precharge
.subckt precharge GBL PRE_N VDD
xpull GBL PRE_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restores a 0-read on the extracted line within the 2.5 ns low phase of the 5 ns cycle at ss 0 C
.ends precharge
