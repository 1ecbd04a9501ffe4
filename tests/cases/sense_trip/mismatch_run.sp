* run at ss, 1.08 V, 0 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.option seed=7 method=gear reltol=1e-4
.temp 0
.param vdd=1.08
.include cells.spice
* the mismatch deck's own lines follow
.end
