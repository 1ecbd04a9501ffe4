Arisegrom model block: the slice's periphery, reading the X6 plan on estimated bitlines
* Window, strobe and segment-select timing of read 2 (row 40), the swing of a probe column on the far
* wordline, and the amplifier's input difference on an undisturbed 1-read.
.include build/slice/rom_periphery.sp
.include build/cases/xcase6/stimulus.inc
.include benches/reference.inc
.include benches/solver.inc

vstrip VDD_STRIP 0 pwl(0 0 {tramp} {vdd})
vbit VDD_BIT 0 pwl(0 0 {tramp} {vdd})
vrow VDD_ROW 0 pwl(0 0 {tramp} {vdd})
vlogic VDD_LOGIC 0 pwl(0 0 {tramp} {vdd})
vload VDD_LOAD 0 pwl(0 0 {tramp} {vdd})
vquiet VQUIET 0 pwl(0 0 {tramp} {vdd})
vvref vref_src 0 pwl(0 0 {tramp} {vdd - voff})
rvref vref_src VREF 200
xperiphery CLK CE RST_N A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 VREF DOUT VDD_STRIP VDD_BIT VDD_ROW VDD_LOGIC VDD_LOAD VQUIET PROBE 0
+ rom_periphery
xdbuf dout_buf DOUT VDD_LOAD 0 sg13g2_buf_1
xdwire DOUT 0 cparasitic c=10f

.save v(DOUT) v(xperiphery.sae) v(xperiphery.sa_in) v(xperiphery.sa_inn) v(xperiphery.wlf40) v(xperiphery.start)
+ v(xperiphery.ssf2) v(PROBE) v(xperiphery.probe_lbl)
.tran 0.2n {edge2 + 5n}

.meas tran select_on when v(xperiphery.ssf2)={vdd/2} rise=1 td={edge1}
.meas tran release when v(xperiphery.start)={vdd/2} rise=1 td={edge2}
.meas tran wordline_on when v(xperiphery.wlf40)={vdd/2} rise=1 td={edge2}
.meas tran wordline_off when v(xperiphery.wlf40)={vdd/2} fall=1 td={edge2}
.meas tran width_ns param='1e9*(wordline_off - wordline_on)'
.meas tran strobe when v(xperiphery.sae)={0.1*vdd} rise=1 td={edge2}
.meas tran inp find v(xperiphery.sa_in) when v(xperiphery.sae)={0.1*vdd} rise=1 td={edge2}
.meas tran inn find v(xperiphery.sa_inn) when v(xperiphery.sae)={0.1*vdd} rise=1 td={edge2}
.meas tran base_mv param='1000*(inp - inn)'
.meas tran window_ns param='1e9*(strobe - wordline_on)'
.meas tran select_lead_ns param='1e9*(release - select_on)'
.meas tran read_ns param='1e9*(strobe - release)'
.meas tran probe_release find v(PROBE) when v(xperiphery.start)={vdd/2} rise=1 td={edge2}
.meas tran probe_strobe find v(PROBE) when v(xperiphery.sae)={0.1*vdd} rise=1 td={edge2}
.meas tran line_scale param='cap_cpara'
.end
