* Local segment switch pair sharing one GBL contact
.subckt seg_switch GBL LBL_UP LBL_DN SS_UP SS_DN VSS
* twice the cell width, so the series switch costs about a third of the cell current
xmup GBL SS_UP LBL_UP VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.084p pd=0.88u as=0.108p ps=1.56u
* shared drain: each device carries half of the common GBL diffusion
xmdn GBL SS_DN LBL_DN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.084p pd=0.88u as=0.108p ps=1.56u
.ends seg_switch
