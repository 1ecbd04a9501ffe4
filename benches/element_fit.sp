Arisegrom element table fit: cell current through its switch, and the selected column's mux and sense load

* a 0 cell and its switch, wordline and segment select on, into a bitline ramped over the
* 0.6 V that a heavy 0-read swings at slow, so the average is the current that discharges it
vwl wl 0 {vdd}
vss_on ss_on 0 {vdd}
vbitline bitline 0 pwl(0 {vdd} 0.5n {vdd} 1.5n {vdd - 0.6})
xcell wl segment 0 rom_cell0
xswitch bitline segment_up segment ss_off ss_on 0 seg_switch
vss_off ss_off 0 0

* two bitlines ramped 300 mV down from VDD, one through the selected input of a mux into an
* amplifier, the other through an unselected input of an identical mux
vselected selected 0 pwl(0 {vdd} 1n {vdd} 2n {vdd - 0.3})
vunselected unselected 0 pwl(0 {vdd} 1n {vdd} 2n {vdd - 0.3})
vsupply vdd_bit 0 {vdd}
vref vref 0 {vdd - 0.3}
vsae sae 0 0
vyon yon 0 {vdd}
vyoff yoff 0 0
xmux_on vdd_bit vdd_bit vdd_bit selected vdd_bit vdd_bit vdd_bit vdd_bit yoff yoff yoff yon yoff yoff yoff yoff
+ yon yon yon yoff yon yon yon yon sa_on vdd_bit 0 col_mux
xsa_on sa_on inn_on sae outp_on outn_on vref vdd_bit 0 sense_amp
xmux_off vdd_bit vdd_bit vdd_bit unselected vdd_bit vdd_bit vdd_bit vdd_bit yoff yoff yoff yoff yoff yoff yoff yoff
+ yon yon yon yon yon yon yon yon sa_off vdd_bit 0 col_mux
xsa_off sa_off inn_off sae outp_off outn_off vref vdd_bit 0 sense_amp
* SA_IN carries the same 1 fF route estimate as in the slice
xwire_on sa_on 0 cparasitic c=1f
xwire_off sa_off 0 cparasitic c=1f

.tran 10p 2.5n
.meas tran current avg i(vbitline) from=0.5n to=1.5n
.meas tran cell_current_ua param='-1e6*current'
.meas tran charge_on integ i(vselected) from=1n to=2.2n
.meas tran charge_off integ i(vunselected) from=1n to=2.2n
.meas tran selected_ff param='1e15*(charge_on - charge_off)/0.3'
.end
