Arisegrom model block: the wordline's far-end width for a pulse on the driver's PCW input
.param tramp=2e-10 pulse_at=1n
vrow VDD_ROW 0 pwl(0 0 {tramp} {vdd})
vlogic VDD_LOGIC 0 pwl(0 0 {tramp} {vdd})
.include model/row.inc
* the strip's five cell gates at the far end
xgstrip 0 wlf 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=5
.tran 0.02n {pulse_at + pulse_width + 1n}
.meas tran far_on when v(wlf)={vdd/2} rise=1 td={pulse_at - 0.2n}
.meas tran far_off when v(wlf)={vdd/2} fall=1 td={pulse_at}
.meas tran far_width_ns param='1e9*(far_off - far_on)'
.end
