Arisegrom routed sequencer: CLK to HOLD, TAKEN to HOLD and the clock tree's latency
.include benches/solver.inc

* Two reads at address 0x155 with CE high. The first is decided while CLK is high, the second
* after a 1 ns high phase, with CLK low, so that HOLD alone keeps the release up.
.param tramp=200p slew=50p
.param clk1=4n high1=3n taken1=6n
.param clk2=10n high2=1n taken2=12.5n
.param reset_ns=0.8n

vvdd VDD 0 pwl(0 0 {tramp} {vdd})
vrst rst_src 0 pwl(0 0 600p 0 650p {vdd})
vclk clk_src 0 pwl(0 0 {clk1} 0 {clk1 + slew} {vdd} {clk1 + high1} {vdd} {clk1 + high1 + slew} 0
+ {clk2} 0 {clk2 + slew} {vdd} {clk2 + high2} {vdd} {clk2 + high2 + slew} 0)
* TAKEN falls once the precharge has reset the amplifiers, reset_ns after CLK or TAKEN ended the read
vtaken taken_src 0 pwl(0 0 {taken1} 0 {taken1 + slew} {vdd} {clk1 + high1 + reset_ns} {vdd}
+ {clk1 + high1 + reset_ns + slew} 0 {taken2} 0 {taken2 + slew} {vdd} {taken2 + reset_ns} {vdd}
+ {taken2 + reset_ns + slew} 0)

* source impedance, as the slice benches drive the macro; A = 0x155
rclk clk_src CLK 100
rrst rst_src RST_N 100
rtaken taken_src TAKEN 100
rce VDD CE 100
ra0 VDD A0 100
ra1 A1 0 100
ra2 VDD A2 100
ra3 A3 0 100
ra4 VDD A4 100
ra5 A5 0 100
ra6 VDD A6 100
ra7 A7 0 100
ra8 VDD A8 100
ra9 A9 0 100

xdut CLK CE RST_N A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 TAKEN SEL_EN HOLD
+ YSEL0 YSEL1 YSEL2 YSEL3 YSEL4 YSEL5 YSEL6 YSEL7 YSEL_N0 YSEL_N1 YSEL_N2 YSEL_N3 YSEL_N4 YSEL_N5
+ YSEL_N6 YSEL_N7 RA0 RA1 RA2 RA3 RA4 RA5 RA6 VDD 0 sequencer

* the flow's output load, 10 fF on every output
xload_sel_en SEL_EN 0 cparasitic c=10f
xload_hold HOLD 0 cparasitic c=10f
xload_ysel5 YSEL5 0 cparasitic c=10f
xload_ysel_n5 YSEL_N5 0 cparasitic c=10f
xload_ra0 RA0 0 cparasitic c=10f
xload_ra1 RA1 0 cparasitic c=10f
xload_ra2 RA2 0 cparasitic c=10f
xload_ra3 RA3 0 cparasitic c=10f
xload_ra4 RA4 0 cparasitic c=10f
xload_ra5 RA5 0 cparasitic c=10f
xload_ra6 RA6 0 cparasitic c=10f

* The clock nets are named by the flow's clock tree builder in build/sequencer/sequencer.sp
.save v(CLK) v(TAKEN) v(HOLD) v(SEL_EN) v(YSEL5) v(xdut.clock_gated)
+ v(xdut.clknet_1_0__leaf_inputs_shut) v(xdut.clknet_1_1__leaf_inputs_shut)

.tran 5p 15n

.meas tran clk_to_hold_ns trig v(CLK) val={vdd/2} rise=1 targ v(HOLD) val={vdd/2} rise=1
.meas tran clk_to_hold_short_ns trig v(CLK) val={vdd/2} rise=2 targ v(HOLD) val={vdd/2} rise=2
.meas tran taken_to_hold_high_ns trig v(TAKEN) val={vdd/2} rise=1 targ v(HOLD) val={vdd/2} fall=1
.meas tran taken_to_hold_low_ns trig v(TAKEN) val={vdd/2} rise=2 targ v(HOLD) val={vdd/2} fall=2
.meas tran clk_to_read_gate_ns trig v(CLK) val={vdd/2} rise=1 targ v(xdut.clock_gated) val={vdd/2} rise=1
.meas tran clk_to_shut_leaf0_ns trig v(CLK) val={vdd/2} rise=1 targ v(xdut.clknet_1_0__leaf_inputs_shut) val={vdd/2} rise=1
.meas tran clk_to_shut_leaf1_ns trig v(CLK) val={vdd/2} rise=1 targ v(xdut.clknet_1_1__leaf_inputs_shut) val={vdd/2} rise=1
* HOLD must stay high from the early fall of CLK until TAKEN; it is still rising as CLK falls,
* so its lowest level is taken from 0.3 ns later, and its second fall must come after TAKEN
.meas tran hold_low_v min v(HOLD) from={clk2 + high2 + 0.3n} to={taken2}
* The address reaches the outputs through the hold delay cells on RST_N and A, so the first
* clock waits for it
.meas tran reset_to_ysel5_ns trig v(RST_N) val={vdd/2} rise=1 targ v(YSEL5) val={vdd/2} rise=1
.meas tran sel_en_v find v(SEL_EN) at={clk1}
.meas tran ysel5_v find v(YSEL5) at={clk1}

.end
