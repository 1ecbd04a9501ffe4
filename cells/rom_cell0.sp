* ROM bit cell holding 0 (drain via to the local bitline)
.subckt rom_cell0 WL LBL VSS
* 0.3 um gives about 20 uA at slow and halves the 0.15 um cell's Vt sigma
* drawn: own drain 0.34 um long; the source is shared with the next row, so half of its 0.38 um is ours
xm1 LBL WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.057p ps=0.68u
.ends rom_cell0
