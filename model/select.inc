* A segment select through its predecoder gate and the slice's line: up the decoder to its switch site,
* then the Metal4 strap across the array with 128 switch gates and 28 ohm a half row
xbselect select_in select_src VDD_LOGIC 0 sg13g2_buf_2
xselect select_in VDD_ROW VDD_ROW VDD_ROW ss_near VDD_ROW 0 select_and4
xwselectrise ss_near 0 cparasitic c=5.99f
xwselectnear ss_near 0 cparasitic c=16.26f
xgselectnear 0 ss_near 0 0 sg13_lv_nmos w=38.4u l=0.13u ng=64
rselect ss_near ss 28
xwselectfar ss 0 cparasitic c=14.99f
xgselectfar 0 ss 0 0 sg13_lv_nmos w=35.4u l=0.13u ng=59
