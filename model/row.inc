* A wordline driver and the slice's row load, pulsed through a kit buffer
vpulse pulse_src 0 pwl(0 0 {pulse_at} 0 {pulse_at + 50p} {vdd} {pulse_at + pulse_width} {vdd}
+ {pulse_at + pulse_width + 50p} 0)
xbpulse pcw pulse_src VDD_LOGIC 0 sg13g2_buf_4

* the row as the slice has it: 128 cell gates, the Metal4 strap along the row, 28 ohm a half row;
* the far half leaves out the strip's five columns, whose strap is drawn
xdriver VDD_ROW VDD_ROW pcw wl VDD_ROW 0 wl_driver
xwnear wl 0 cparasitic c=16.26f
xgnear 0 wl 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=64
rrow wl wlf 28
xwfar wlf 0 cparasitic c=14.99f
xgfar 0 wlf 0 0 sg13_lv_nmos w=17.7u l=0.13u ng=59

