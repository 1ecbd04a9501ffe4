Arisegrom model block: the victim column of the extracted X6 strip, a segment selected and released
* No wordline rises. Segment 2 is selected at 0 V while the GBLs precharge, as in the X benches' read 2,
* then the precharge releases and the amplifier is strobed on the times of the periphery run; the segments
* of GBL2 (one 0 cell) and GBL3 (fifteen) go on charging from their floating GBLs. The precharge then
* returns, the segment is deselected after a cycle, floats for a cycle and is selected again, as a segment
* that an earlier read left charged, and its level at the second release is taken.
.include build/cases/xcase6/strip.inc
.include benches/reference.inc
.include benches/solver.inc
.param tramp=2e-10 settle=3n
* Each source steps its driver's delay ahead of the time its far end must cross (edges block)
.param select_at={settle - select_delay} release_at={settle + select_lead - start_delay}
.param strobe_at={settle + select_lead + read_time - strobe_delay}
.param recharge_at={strobe_at + 1n} deselect_at={select_at + period} again_at={select_at + 2*period}
.param second_release={release_at + 2*period}

vstrip VDD_STRIP 0 pwl(0 0 {tramp} {vdd})
vrow VDD_ROW 0 pwl(0 0 {tramp} {vdd})
vlogic VDD_LOGIC 0 pwl(0 0 {tramp} {vdd})
vvref vref_src 0 pwl(0 0 {tramp} {vdd - voff})
rvref vref_src VREF 200
xvref VREF 0 cap_cmim w=25u l=25u

* precharge, segment select and strobe from kit buffers with real edges
vprecharge start_src 0 pwl(0 0 {release_at} 0 {release_at + 50p} {vdd} {recharge_at} {vdd} {recharge_at + 50p} 0
+ {second_release} 0 {second_release + 50p} {vdd})
xbstart start start_src VDD_LOGIC 0 sg13g2_buf_16
vselect select_src 0 pwl(0 0 {select_at} 0 {select_at + 50p} {vdd} {deselect_at} {vdd} {deselect_at + 50p} 0
+ {again_at} 0 {again_at + 50p} {vdd})
.include model/select.inc
vstrobe strobe_src 0 pwl(0 0 {strobe_at} 0 {strobe_at + 50p} {vdd} {recharge_at - 0.2n} {vdd}
+ {recharge_at - 0.15n} 0)
xbstrobe sae strobe_src VDD_LOGIC 0 sg13g2_buf_4
vcolumn ysel3 0 pwl(0 0 {tramp} {vdd})
vcolumn_n yseln3 0 0

xstrip 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 ss 0 0 0 0 0 gbl1 gbl2 gbl3 gbl4 gbl5 0 rom_strip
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
.tran 0.1n {second_release + 0.3n}

.meas tran released when v(start)={vdd/2} rise=1 td={release_at - 0.3n}
.meas tran strobed when v(sae)={0.1*vdd} rise=1 td={strobe_at}
.meas tran light_segment_release find v(xstrip.xarray.lbl2_2) when v(start)={vdd/2} rise=1 td={release_at - 0.3n}
.meas tran light_segment_strobe find v(xstrip.xarray.lbl2_2) when v(sae)={0.1*vdd} rise=1 td={strobe_at}
.meas tran heavy_segment_release find v(xstrip.xarray.lbl3_2) when v(start)={vdd/2} rise=1 td={release_at - 0.3n}
.meas tran heavy_segment_strobe find v(xstrip.xarray.lbl3_2) when v(sae)={0.1*vdd} rise=1 td={strobe_at}
.meas tran light_gbl_release find v(gbl2) when v(start)={vdd/2} rise=1 td={release_at - 0.3n}
.meas tran light_gbl_strobe find v(gbl2) when v(sae)={0.1*vdd} rise=1 td={strobe_at}
.meas tran heavy_gbl_release find v(gbl3) when v(start)={vdd/2} rise=1 td={release_at - 0.3n}
.meas tran heavy_gbl_strobe find v(gbl3) when v(sae)={0.1*vdd} rise=1 td={strobe_at}
.meas tran light_segment_held find v(xstrip.xarray.lbl2_2) when v(start)={vdd/2} rise=2 td={release_at - 0.3n}
.meas tran heavy_segment_held find v(xstrip.xarray.lbl3_2) when v(start)={vdd/2} rise=2 td={release_at - 0.3n}
.meas tran heavy_inp find v(sa_in) when v(sae)={0.1*vdd} rise=1 td={strobe_at}
.meas tran heavy_inn find v(sa_inn) when v(sae)={0.1*vdd} rise=1 td={strobe_at}
.end
