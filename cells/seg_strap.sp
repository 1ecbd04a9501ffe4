* Metal strap of a continuous column, joining both segments to the GBL
.subckt seg_strap GBL LBL_UP LBL_DN
* Via1 and Via2 stack of four cuts each; the kit has no via resistor model, so these stay plain
rup GBL LBL_UP 6
rdn GBL LBL_DN 6
.ends seg_strap
