Arisegrom model block: the extracted X6 strip with no wordline up, through one read's release and strobe
* Every segment is selected from power-up (PCH high) and segment 2 stays selected after PCH falls, as in
* the X benches' read 2; GBL2's segment 2 holds one 0 cell, GBL3's fifteen. With the enable low no
* segment is ever selected, and GBL3 carries the undisturbed 1-read. The precharge releases, PCH falls and
* the amplifier is strobed on the timing block's times.
.include build/cases/xcase6/strip.inc
.include benches/reference.inc
.param tramp=2e-10
* Each source steps its driver's delay ahead of the time its far end must cross (edges block). The
* wake-up charge's selects fall a cycle or more ahead of the release, so no earlier than 1 ns here.
.param release_at={settle - start_delay} pch_at={max(settle + select_time - select_delay, 1n)}
.param strobe_at={settle + read_time - strobe_delay}

vground VSS 0 0
vstrip VDD_STRIP 0 pwl(0 0 {tramp} {vdd})
vrow VDD_ROW 0 pwl(0 0 {tramp} {vdd})
vlogic VDD_LOGIC 0 pwl(0 0 {tramp} {vdd})
vvref vref_src 0 pwl(0 0 {tramp} {vdd - voff})
rvref vref_src VREF 200
xvref VREF 0 cap_cmim w=25u l=25u
venable sel_en 0 pwl(0 0 {tramp} {enable})

vprecharge start_src 0 pwl(0 0 {release_at} 0 {release_at + 50p} {vdd})
xbstart start start_src VDD_LOGIC VSS sg13g2_buf_16
vpch pch_src 0 pwl(0 0 {tramp} {vdd} {pch_at} {vdd} {pch_at + 50p} 0)
vstrobe strobe_src 0 pwl(0 0 {strobe_at} 0 {strobe_at + 50p} {vdd})
xbstrobe sae strobe_src VDD_LOGIC VSS sg13g2_buf_4
vcolumn ysel3 0 pwl(0 0 {tramp} {vdd})
vcolumn_n yseln3 0 0

xstrip 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ssf0 ssf1 ssf2 ssf3 ssf4 ssf5 ssf6 ssf7 gbl1 gbl2 gbl3 gbl4 gbl5 0 rom_strip
xpc1 gbl1 start VDD_STRIP precharge
xpc2 gbl2 start VDD_STRIP precharge
xpc3 gbl3 start VDD_STRIP precharge
xpc4 gbl4 start VDD_STRIP precharge
xpc5 gbl5 start VDD_STRIP precharge
* the quiet mux inputs, estimated lines
xpc0 gbl0 start VDD_STRIP precharge
xpc6 gbl6 start VDD_STRIP precharge
xpc7 gbl7 start VDD_STRIP precharge
xq0 gbl0 0 cparasitic c=52f
xq6 gbl6 0 cparasitic c=52f
xq7 gbl7 0 cparasitic c=52f
xmux gbl0 gbl1 gbl2 gbl3 gbl4 gbl5 gbl6 gbl7 0 0 0 ysel3 0 0 0 0 VDD_STRIP VDD_STRIP VDD_STRIP yseln3
+ VDD_STRIP VDD_STRIP VDD_STRIP VDD_STRIP sa_in VDD_STRIP 0 col_mux
xsa sa_in sa_inn sae outp outn VREF VDD_STRIP 0 sense_amp
xwsa sa_in 0 cparasitic c=1f
xwop outp 0 cparasitic c=2f
xwon outn 0 cparasitic c=2f

.save v(gbl2) v(gbl3) v(xstrip.xarray.lbl2_2) v(xstrip.xarray.lbl3_2) v(sae) v(start) v(sa_in) v(sa_inn)
.tran 0.05n {strobe_at + 0.5n}
.meas tran light_release find v(xstrip.xarray.lbl2_2) when v(start)={vdd/2} rise=1 td={release_at - 0.3n}
.meas tran heavy_release find v(xstrip.xarray.lbl3_2) when v(start)={vdd/2} rise=1 td={release_at - 0.3n}
.meas tran light_gbl find v(gbl2) when v(sae)={0.1*vdd} rise=1 td={strobe_at}
.meas tran heavy_gbl find v(gbl3) when v(sae)={0.1*vdd} rise=1 td={strobe_at}
.meas tran inp find v(sa_in) when v(sae)={0.1*vdd} rise=1 td={strobe_at}
.meas tran inn find v(sa_inn) when v(sae)={0.1*vdd} rise=1 td={strobe_at}
.end
