* One bit path of the slice (precharge, mux, sense amplifier, output latch) with its loads, for trip searches

* supplies and reference
vdd vdd 0 {vdd}
vvref vref_src 0 {vdd - voff}
rvref vref_src vref 200
xvref vref 0 cap_cmim w=25u l=25u
xwvref vref 0 cparasitic c=10f

* clocks through kit buffers
* Each cycle follows the slice at slow: PRE_N rises with the clock, the cell conducts from 1.3 to
* 2.35 ns, SAE rises 2.72 ns after the clock edge and falls with the clock.
vpre pre_src 0 pulse(0 {vdd} {first_edge} 50p 50p {high} {period})
vsae sae_src 0 pulse(0 {vdd} {first_edge + 2.72n} 50p 50p {high - 2.72n} {period})
vdrive drive_src 0 pulse(0 {vdd} {first_edge + 1.3n} 50p 50p 1n {period})
vrst rst_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
xbpre pre_d pre_src vdd 0 sg13g2_buf_2
xbpre16 pre_n pre_d vdd 0 sg13g2_buf_16
* the slice's SAE taper
xbsae2 sae_taper sae_src vdd 0 sg13g2_buf_2
xbsae sae sae_taper vdd 0 sg13g2_buf_16
xwsae sae 0 cparasitic c=10f
xbrst rst_n rst_src vdd 0 sg13g2_buf_1
xbdrive drive drive_src vdd 0 sg13g2_buf_1
xidrive drive_n drive vdd 0 sg13g2_inv_1

* PRE_N carries the 128 precharge gates of the macro, 127 of them as one device and wire
xgpre vdd pre_n vdd vdd sg13_lv_pmos w=63.5u l=0.13u ng=127
xwpre pre_n 0 cparasitic c=26f

* column select of input 3
xysel ysel vdd vdd 0 sg13g2_buf_2
xysel_n ysel_n 0 vdd 0 sg13g2_buf_2
xyoff yoff 0 vdd 0 sg13g2_buf_2
xyoff_n yoff_n vdd vdd 0 sg13g2_buf_2

* bitline, set like a cell read
* A kit transmission gate joins the bitline to the level source while a cell would conduct,
* so each read ends on a floating bitline at its level, as in the slice.
vlevel level 0 pwl(0 {vdd})
xsource_n level drive gbl 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsource_p level drive_n gbl vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwgbl gbl 0 cparasitic c=15f
xpc3 gbl pre_n vdd precharge

* the group's unread columns
xpc0 gbl0 pre_n vdd precharge
xwq0 gbl0 0 cparasitic c=12f
xpc1 gbl1 pre_n vdd precharge
xwq1 gbl1 0 cparasitic c=12f
xpc2 gbl2 pre_n vdd precharge
xwq2 gbl2 0 cparasitic c=12f
xpc4 gbl4 pre_n vdd precharge
xwq4 gbl4 0 cparasitic c=12f
xpc5 gbl5 pre_n vdd precharge
xwq5 gbl5 0 cparasitic c=12f
xpc6 gbl6 pre_n vdd precharge
xwq6 gbl6 0 cparasitic c=12f
xpc7 gbl7 pre_n vdd precharge
xwq7 gbl7 0 cparasitic c=12f

* bit path
xmux gbl0 gbl1 gbl2 gbl gbl4 gbl5 gbl6 gbl7 yoff yoff yoff ysel yoff yoff yoff yoff
+ yoff_n yoff_n yoff_n ysel_n yoff_n yoff_n yoff_n yoff_n sa_in vdd 0 col_mux
xwsa sa_in 0 cparasitic c=1f
xsa sa_in inn sae outp outn vref vdd 0 sense_amp
xlatch outp outn rst_n dout taken vdd 0 out_latch
* TAKEN into the completion gate and about 100 um of wire
xwtaken taken 0 cparasitic c=12f
xdbuf dout_buf dout vdd 0 sg13g2_buf_1
xdwire dout 0 cparasitic c=10f

* the other fifteen amplifiers' strobe inputs, about 2.7 fF each
* Their reference samplers draw a few femtocoulombs from the 1.5 pF on VREF, which we leave out.
xwsaeq sae 0 cparasitic c=40f
