* Local segment switch pair sharing one GBL contact
.subckt seg_switch GBL LBL_UP LBL_DN SS_UP SS_DN VSS
* twice the cell width, so the series switch costs about a third of the cell current
* drawn: segment-side diffusion 0.34 um long, the shared GBL diffusion 0.38 um with half on each device
xmup GBL SS_UP LBL_UP VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.114p pd=0.98u as=0.204p ps=1.88u
xmdn GBL SS_DN LBL_DN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.114p pd=0.98u as=0.204p ps=1.88u
.ends seg_switch
