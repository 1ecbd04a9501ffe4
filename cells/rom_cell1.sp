* ROM bit cell holding 1 (no via, drain left unconnected)
.subckt rom_cell1 WL LBL VSS
* same device as rom_cell0 so the wordline load does not depend on the image; the drain diffusion floats
xm1 drain WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.057p ps=0.68u
.ends rom_cell1
