* Dummy switch load on a GBL
.subckt dummy_switch GBL VSS
* same device as a switch, held off, so it adds one switch-sized junction to the GBL
* drawn: a device of its own, drain and source each 0.34 um long
xm1 GBL VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
.ends dummy_switch
