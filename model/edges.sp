Arisegrom model block: delays of the block runs' kit drivers to the far ends they drive
* Each source steps at 1 ns; the blocks place their sources these delays ahead of the timing block's times.
.param tramp=2e-10 step_at=1n pulse_at=1n pulse_width=1n
vground VSS 0 0
vrow VDD_ROW 0 pwl(0 0 {tramp} {vdd})
vlogic VDD_LOGIC 0 pwl(0 0 {tramp} {vdd})
vstrip VDD_STRIP 0 pwl(0 0 {tramp} {vdd})
venable sel_en 0 pwl(0 0 {tramp} {vdd})

* precharge release into the strip group's eight precharge devices
vprecharge start_src 0 pwl(0 0 {step_at} 0 {step_at + 50p} {vdd})
xbstart start start_src VDD_LOGIC VSS sg13g2_buf_16
xpc1 gbl1 start VDD_STRIP precharge
xpc2 gbl2 start VDD_STRIP precharge
xpc3 gbl3 start VDD_STRIP precharge
xpc4 gbl4 start VDD_STRIP precharge
xpc5 gbl5 start VDD_STRIP precharge
xpc0 gbl0 start VDD_STRIP precharge
xpc6 gbl6 start VDD_STRIP precharge
xpc7 gbl7 start VDD_STRIP precharge

* PCH falls; the unaddressed selects follow
vpch pch_src 0 pwl(0 0 {tramp} {vdd} {step_at} {vdd} {step_at + 50p} 0)

* strobe into one amplifier
vstrobe strobe_src 0 pwl(0 0 {step_at} 0 {step_at + 50p} {vdd})
xbstrobe sae strobe_src VDD_LOGIC VSS sg13g2_buf_4
xsa VDD_STRIP VDD_STRIP sae outp outn VDD_STRIP VDD_STRIP VSS sense_amp

* the wordline driver on the slice's row load
.include model/row.inc
xgstrip 0 wlf 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=5

.tran 0.01n {step_at + 2n}
.meas tran start_delay when v(start)={vdd/2} rise=1 td={step_at}
.meas tran select_delay when v(ssf0)={vdd/2} fall=1 td={step_at}
.meas tran strobe_delay when v(sae)={0.1*vdd} rise=1 td={step_at}
.meas tran wordline_delay when v(wlf)={vdd/2} rise=1 td={step_at}
.end
