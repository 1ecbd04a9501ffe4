Arisegrom model block: a 0-read of the extracted X6 strip's selected column, for the cell current's window
* Row 20 holds a 0 on GBL3 and a 1 on its neighbours. Its wordline comes from a wordline driver through the
* slice's row load, with a pulse that gives the timing block's far-end width. Every segment is selected
* from power-up and segment 1 stays selected after PCH falls; GBL3 is the multiplexer's selected input.
.include build/cases/xcase6/strip.inc
.param tramp=2e-10
* Each source steps its driver's delay ahead of the time its far end must cross (edges block). The
* wake-up charge's selects fall a cycle or more ahead of the release, so no earlier than 1 ns here.
.param release_at={settle - start_delay} pch_at={max(settle + select_time - select_delay, 1n)}
.param pulse_at={settle + wordline_time - wordline_delay} measure_at={settle + read_time}

vground VSS 0 0
vstrip VDD_STRIP 0 pwl(0 0 {tramp} {vdd})
vrow VDD_ROW 0 pwl(0 0 {tramp} {vdd})
vlogic VDD_LOGIC 0 pwl(0 0 {tramp} {vdd})
venable sel_en 0 pwl(0 0 {tramp} {vdd})
vprecharge start_src 0 pwl(0 0 {release_at} 0 {release_at + 50p} {vdd})
xbstart start start_src VDD_LOGIC VSS sg13g2_buf_16
vpch pch_src 0 pwl(0 0 {tramp} {vdd} {pch_at} {vdd} {pch_at + 50p} 0)
.include model/row.inc

xstrip 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wlf 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ssf0 ssf1 ssf2 ssf3 ssf4 ssf5 ssf6 ssf7 gbl1 gbl2 gbl3 gbl4
+ gbl5 0 rom_strip
xpc1 gbl1 start VDD_STRIP precharge
xpc2 gbl2 start VDD_STRIP precharge
xpc3 gbl3 start VDD_STRIP precharge
xpc4 gbl4 start VDD_STRIP precharge
xpc5 gbl5 start VDD_STRIP precharge
* GBL3 on the multiplexer's selected input into an idle amplifier, GBL2 and GBL4 on unselected ones
vcolumn ysel3 0 pwl(0 0 {tramp} {vdd})
xmux VDD_STRIP VDD_STRIP gbl2 gbl3 gbl4 VDD_STRIP VDD_STRIP VDD_STRIP 0 0 0 ysel3 0 0 0 0
+ VDD_STRIP VDD_STRIP VDD_STRIP 0 VDD_STRIP VDD_STRIP VDD_STRIP VDD_STRIP sa_in VDD_STRIP 0 col_mux
xsa sa_in sa_inn 0 outp outn VDD_STRIP VDD_STRIP 0 sense_amp
xwsa sa_in 0 cparasitic c=1f

.save v(gbl3) v(wlf) v(start) v(ssf0)
.tran 0.05n {measure_at + 1n}
.meas tran released when v(start)={vdd/2} rise=1 td={release_at - 0.3n}
.meas tran victim_end find v(gbl3) at={measure_at}
.meas tran far_on when v(wlf)={vdd/2} rise=1 td={pulse_at - 0.2n}
.meas tran far_off when v(wlf)={vdd/2} fall=1 td={pulse_at}
.meas tran far_width_ns param='1e9*(far_off - far_on)'
.meas tran wordline_ns param='1e9*(far_on - released)'
.end
