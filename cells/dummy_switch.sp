* Dummy switch load on a GBL
.subckt dummy_switch GBL VSS
* same device as a switch, held off, so its drain adds one switch's junction to the GBL
xm1 GBL VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.168p pd=1.76u as=0.108p ps=1.56u
.ends dummy_switch
