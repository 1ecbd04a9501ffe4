Arisegrom model block: the timing block, replica row and bitline, predecoder and one row, for the read's times
* One read of row 40, the X plans' victim row: the clock rises at the time of the stimulus's second edge,
* with the enable up since power-up, so the replica segment is charged as for the X benches' read 2. The
* block's own edges give the precharge release at the far column (START), the end of the wake-up
* charge's selects, the far wordline's pulse and SAE.
.include benches/reference.inc
.param tramp=2e-10

vground VSS 0 0
vstrip VDD_STRIP 0 pwl(0 0 {tramp} {vdd})
vbit VDD_BIT 0 pwl(0 0 {tramp} {vdd})
vrow VDD_ROW 0 pwl(0 0 {tramp} {vdd})
vlogic VDD_LOGIC 0 pwl(0 0 {tramp} {vdd})
vvref vref_src 0 pwl(0 0 {tramp} {vdd - voff})
rvref vref_src VREF 200

* clock and enable through kit buffers, CE and RST_N from their sources, HOLD and TAKEN low, the row address static
* TAKEN must be driven: left floating it sits near mid-rail, holds the timing block's SAE cut
* half set, and the strobe comes late and slow.
vclock clock_src 0 pwl(0 0 {edge} 0 {edge + 50p} {vdd})
xbclock CLK clock_src VDD_LOGIC VSS sg13g2_buf_4
venable enable_src 0 pwl(0 0 {tramp} {vdd})
xbenable sel_en enable_src VDD_LOGIC VSS sg13g2_buf_2
rce enable_src CE 100
vreset reset_src 0 pwl(0 0 {tramp} {vdd})
rreset reset_src RST_N 100
vhold hold 0 0
vtaken taken 0 0
vra0 ra0 0 0
vra1 ra1 0 0
vra2 ra2 0 0
vra3 ra3 0 pwl(0 0 {tramp} {vdd})
vra4 ra4 0 0
vra5 ra5 0 pwl(0 0 {tramp} {vdd})
vra6 ra6 0 0

* the columns' precharge devices on START, on lines of a GBL's load
xpc0 gbl0 start VDD_STRIP precharge
xpc1 gbl1 start VDD_STRIP precharge
xpc2 gbl2 start VDD_STRIP precharge
xpc3 gbl3 start VDD_STRIP precharge
xpc4 gbl4 start VDD_STRIP precharge
xpc5 gbl5 start VDD_STRIP precharge
xpc6 gbl6 start VDD_STRIP precharge
xpc7 gbl7 start VDD_STRIP precharge
xl0 gbl0 0 cparasitic c=45f
xl1 gbl1 0 cparasitic c=45f
xl2 gbl2 0 cparasitic c=45f
xl3 gbl3 0 cparasitic c=45f
xl4 gbl4 0 cparasitic c=45f
xl5 gbl5 0 cparasitic c=45f
xl6 gbl6 0 cparasitic c=45f
xl7 gbl7 0 cparasitic c=45f

* SAE into the sixteen amplifiers, each on quiet inputs
xsa0 VDD_BIT VDD_BIT sae outp0 outn0 VREF VDD_BIT VSS sense_amp
xsa1 VDD_BIT VDD_BIT sae outp1 outn1 VREF VDD_BIT VSS sense_amp
xsa2 VDD_BIT VDD_BIT sae outp2 outn2 VREF VDD_BIT VSS sense_amp
xsa3 VDD_BIT VDD_BIT sae outp3 outn3 VREF VDD_BIT VSS sense_amp
xsa4 VDD_BIT VDD_BIT sae outp4 outn4 VREF VDD_BIT VSS sense_amp
xsa5 VDD_BIT VDD_BIT sae outp5 outn5 VREF VDD_BIT VSS sense_amp
xsa6 VDD_BIT VDD_BIT sae outp6 outn6 VREF VDD_BIT VSS sense_amp
xsa7 VDD_BIT VDD_BIT sae outp7 outn7 VREF VDD_BIT VSS sense_amp
xsa8 VDD_BIT VDD_BIT sae outp8 outn8 VREF VDD_BIT VSS sense_amp
xsa9 VDD_BIT VDD_BIT sae outp9 outn9 VREF VDD_BIT VSS sense_amp
xsa10 VDD_BIT VDD_BIT sae outp10 outn10 VREF VDD_BIT VSS sense_amp
xsa11 VDD_BIT VDD_BIT sae outp11 outn11 VREF VDD_BIT VSS sense_amp
xsa12 VDD_BIT VDD_BIT sae outp12 outn12 VREF VDD_BIT VSS sense_amp
xsa13 VDD_BIT VDD_BIT sae outp13 outn13 VREF VDD_BIT VSS sense_amp
xsa14 VDD_BIT VDD_BIT sae outp14 outn14 VREF VDD_BIT VSS sense_amp
xsa15 VDD_BIT VDD_BIT sae outp15 outn15 VREF VDD_BIT VSS sense_amp

.save v(start) v(wlf40) v(sae) v(ssf0) v(ssf7) v(CLK) v(xpulse.ready)
.tran 0.02n {edge + 3n}
.meas tran release when v(start)={vdd/2} rise=1 td={edge}
* the unaddressed selects fall once, when READY ends the wake-up charge after power-up; at fast it can
* end before the far select has reached VDD/2, so READY's rise marks it
.meas tran select_off when v(xpulse.ready)={vdd/2} rise=1
.meas tran wordline_on when v(wlf40)={vdd/2} rise=1 td={edge}
.meas tran wordline_off when v(wlf40)={vdd/2} fall=1 td={edge}
.meas tran strobe when v(sae)={0.1*vdd} rise=1 td={edge}
.meas tran read_ns param='1e9*(strobe - release)'
.meas tran select_ns param='1e9*(select_off - release)'
.meas tran wordline_ns param='1e9*(wordline_on - release)'
.meas tran width_ns param='1e9*(wordline_off - wordline_on)'
.meas tran window_ns param='1e9*(strobe - wordline_on)'
.end
