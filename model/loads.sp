Arisegrom model block: GBL and segment loads of the extracted X6 strip, by charge
* Each GBL is ramped by 300 mV in turn while the others are held, with no wordline up and the amplifier
* idle; GBL3 has the column multiplexer's selected input and the amplifier, GBL2 an unselected input.
* With segment 2 selected the ramps run from VDD - 0.55 V down, the levels of a 0-read where the switch
* conducts, once with the select off and once on, so the difference is the segment at the junctions' bias
* in a read: one 0 cell on GBL2's, fifteen on GBL3's.
.include build/cases/xcase6/strip.inc
.param tramp=2e-10

vsupply VDD_STRIP 0 {vdd}
vvref VREF 0 {vdd - 0.2}
.param upper={vdd - 0.55} lower={vdd - 0.85}
vheavy gbl3 0 pwl(0 {vdd} 1n {vdd} 2n {vdd - 0.3} 3n {vdd} 10n {vdd} 11n {upper} 12n {upper} 13n {lower}
+ 14n {upper} 24n {upper} 25n {lower} 26n {upper})
vlight gbl2 0 pwl(0 {vdd} 4n {vdd} 5n {vdd - 0.3} 6n {vdd} 10n {vdd} 11n {upper} 16n {upper} 17n {lower}
+ 18n {upper} 28n {upper} 29n {lower} 30n {upper})
vselect ss2 0 pwl(0 0 20n 0 20.1n {vdd})
vgbl1 gbl1 0 {vdd}
vgbl4 gbl4 0 {vdd}
vgbl5 gbl5 0 {vdd}
vcolumn ysel3 0 {vdd}
vdummy dummy 0 pwl(0 {vdd} 31n {vdd} 32n {vdd - 0.3})

xstrip 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 ss2 0 0 0 0 0 gbl1 gbl2 gbl3 gbl4 gbl5 0 rom_strip
* precharge devices off, the multiplexer's other inputs on estimated lines at VDD
xpc1 gbl1 VDD_STRIP VDD_STRIP precharge
xpc2 gbl2 VDD_STRIP VDD_STRIP precharge
xpc3 gbl3 VDD_STRIP VDD_STRIP precharge
xpc4 gbl4 VDD_STRIP VDD_STRIP precharge
xpc5 gbl5 VDD_STRIP VDD_STRIP precharge
xmux VDD_STRIP gbl1 gbl2 gbl3 gbl4 gbl5 VDD_STRIP VDD_STRIP 0 0 0 ysel3 0 0 0 0 VDD_STRIP VDD_STRIP VDD_STRIP 0
+ VDD_STRIP VDD_STRIP VDD_STRIP VDD_STRIP sa_in VDD_STRIP 0 col_mux
xsa sa_in sa_inn 0 outp outn VREF VDD_STRIP 0 sense_amp
xwsa sa_in 0 cparasitic c=1f
* one dummy switch on its own node
xdummy dummy 0 dummy_switch

.tran 0.05n 33n
.meas tran heavy_high integ i(vheavy) from=1n to=2.2n
.meas tran light_high integ i(vlight) from=4n to=5.2n
.meas tran heavy_off integ i(vheavy) from=12n to=13.2n
.meas tran light_off integ i(vlight) from=16n to=17.2n
.meas tran heavy_on integ i(vheavy) from=24n to=25.2n
.meas tran light_on integ i(vlight) from=28n to=29.2n
.meas tran dummy_charge integ i(vdummy) from=31n to=32.2n
.meas tran selected_ff param='1e15*heavy_high/0.3'
.meas tran unselected_ff param='1e15*light_high/0.3'
.meas tran heavy_segment_ff param='1e15*(heavy_on - heavy_off)/0.3'
.meas tran light_segment_ff param='1e15*(light_on - light_off)/0.3'
.meas tran dummy_device_ff param='1e15*dummy_charge/0.3'
.end
