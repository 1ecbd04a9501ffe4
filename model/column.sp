Arisegrom model block: the extracted X6 strip with no wordline up, through the wake-up charge and one read
* The timing block, the predecoder with its lines and the sequencer's input latches run the read as the
* slice does (all from the slice generator, written in by the fit): the wake-up charge after power-up,
* the address of row 40 a lead ahead of the clock edge, the release and SAE. So segment 2 floats at the
* level that the wake-up charge left until its select follows the address. GBL2's segment 2 holds one 0
* cell, GBL3's fifteen. The undisturbed run ties the strip's selects low, so no segment is ever on its GBL.
.include build/cases/xcase6/strip.inc
.include benches/reference.inc
.param tramp=2e-10

vground VSS 0 0
vstrip VDD_STRIP 0 pwl(0 0 {tramp} {vdd})
vbit VDD_BIT 0 pwl(0 0 {tramp} {vdd})
vrow VDD_ROW 0 pwl(0 0 {tramp} {vdd})
vlogic VDD_LOGIC 0 pwl(0 0 {tramp} {vdd})
vvref vref_src 0 pwl(0 0 {tramp} {vdd - voff})
rvref vref_src VREF 200
xvref VREF 0 cap_cmim w=25u l=25u

* pins as the stimulus drives them, through its source impedance; one clock edge
vclock clock_src 0 pwl(0 0 {edge} 0 {edge + 50p} {vdd})
rclock clock_src CLK 100
vce ce_src 0 pwl(0 0 {tramp} {vdd})
rce ce_src CE 100
vreset reset_src 0 pwl(0 0 {reset_end} 0 {reset_end + 50p} {vdd})
rreset reset_src RST_N 100
va6 a6_src 0 pwl(0 0 {tramp} {vdd})
rsource6 a6_src A6 100
va8 a8_src 0 pwl(0 0 {edge - lead} 0 {edge - lead + 50p} {vdd})
rsource8 a8_src A8 100
vtaken taken 0 0
va0 A0 0 0
va1 A1 0 0
va2 A2 0 0
va3 A3 0 0
va4 A4 0 0
va5 A5 0 0
va7 A7 0 0
va9 A9 0 0

* the strip's columns and the quiet mux inputs on estimated lines
xpc1 gbl1 start VDD_STRIP precharge
xpc2 gbl2 start VDD_STRIP precharge
xpc3 gbl3 start VDD_STRIP precharge
xpc4 gbl4 start VDD_STRIP precharge
xpc5 gbl5 start VDD_STRIP precharge
xpc0 gbl0 start VDD_STRIP precharge
xpc6 gbl6 start VDD_STRIP precharge
xpc7 gbl7 start VDD_STRIP precharge
xq0 gbl0 0 cparasitic c=52f
xq6 gbl6 0 cparasitic c=52f
xq7 gbl7 0 cparasitic c=52f
vcolumn ysel3 0 pwl(0 0 {tramp} {vdd})
vcolumn_n yseln3 0 0
xmux gbl0 gbl1 gbl2 gbl3 gbl4 gbl5 gbl6 gbl7 0 0 0 ysel3 0 0 0 0 VDD_STRIP VDD_STRIP VDD_STRIP yseln3
+ VDD_STRIP VDD_STRIP VDD_STRIP VDD_STRIP sa_in VDD_STRIP 0 col_mux
xsa sa_in sa_inn sae outp outn VREF VDD_STRIP 0 sense_amp
xwsa sa_in 0 cparasitic c=1f
xwop outp 0 cparasitic c=2f
xwon outn 0 cparasitic c=2f

* SAE's other fifteen amplifiers, on quiet inputs and each on its own reference sample
xsa1 VDD_BIT quiet_inn1 sae outp1 outn1 VREF VDD_BIT VSS sense_amp
xsa2 VDD_BIT quiet_inn2 sae outp2 outn2 VREF VDD_BIT VSS sense_amp
xsa3 VDD_BIT quiet_inn3 sae outp3 outn3 VREF VDD_BIT VSS sense_amp
xsa4 VDD_BIT quiet_inn4 sae outp4 outn4 VREF VDD_BIT VSS sense_amp
xsa5 VDD_BIT quiet_inn5 sae outp5 outn5 VREF VDD_BIT VSS sense_amp
xsa6 VDD_BIT quiet_inn6 sae outp6 outn6 VREF VDD_BIT VSS sense_amp
xsa7 VDD_BIT quiet_inn7 sae outp7 outn7 VREF VDD_BIT VSS sense_amp
xsa8 VDD_BIT quiet_inn8 sae outp8 outn8 VREF VDD_BIT VSS sense_amp
xsa9 VDD_BIT quiet_inn9 sae outp9 outn9 VREF VDD_BIT VSS sense_amp
xsa10 VDD_BIT quiet_inn10 sae outp10 outn10 VREF VDD_BIT VSS sense_amp
xsa11 VDD_BIT quiet_inn11 sae outp11 outn11 VREF VDD_BIT VSS sense_amp
xsa12 VDD_BIT quiet_inn12 sae outp12 outn12 VREF VDD_BIT VSS sense_amp
xsa13 VDD_BIT quiet_inn13 sae outp13 outn13 VREF VDD_BIT VSS sense_amp
xsa14 VDD_BIT quiet_inn14 sae outp14 outn14 VREF VDD_BIT VSS sense_amp
xsa15 VDD_BIT quiet_inn15 sae outp15 outn15 VREF VDD_BIT VSS sense_amp

.save v(gbl2) v(gbl3) v(xstrip.xarray.lbl2_2) v(xstrip.xarray.lbl3_2) v(sae) v(start) v(sa_in) v(sa_inn) v(ssf2)
.tran 0.05n {edge + 3n}
.meas tran release when v(start)={vdd/2} rise=1 td={edge}
.meas tran strobe when v(sae)={0.1*vdd} rise=1 td={edge}
.meas tran select_on when v(ssf2)={vdd/2} rise=1 td={edge - lead}
.meas tran lead_ns param='1e9*(release - select_on)'
.meas tran heavy_float find v(xstrip.xarray.lbl3_2) at={edge - lead}
.meas tran light_release find v(xstrip.xarray.lbl2_2) when v(start)={vdd/2} rise=1 td={edge}
.meas tran heavy_release find v(xstrip.xarray.lbl3_2) when v(start)={vdd/2} rise=1 td={edge}
.meas tran light_gbl find v(gbl2) when v(sae)={0.1*vdd} rise=1 td={edge}
.meas tran heavy_gbl find v(gbl3) when v(sae)={0.1*vdd} rise=1 td={edge}
.meas tran inp find v(sa_in) when v(sae)={0.1*vdd} rise=1 td={edge}
.meas tran inn find v(sa_inn) when v(sae)={0.1*vdd} rise=1 td={edge}
.end
