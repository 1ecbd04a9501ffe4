* The slice with its supplies, reference and output load, shared by every whole-circuit bench
.include build/slice/rom_slice.sp

.include benches/reference.inc

* supplies, one for each part that the power figures scale; they rise from 0 V over tramp,
* set by the stimulus with its inputs (200 ps), with reset held, because the powered slice's
* latches give ngspice no single operating point (gmin and source stepping both fail at slow 1.08 V)
vstrip VDD_STRIP 0 pwl(0 0 {tramp} {vdd})
vbit VDD_BIT 0 pwl(0 0 {tramp} {vdd})
vrow VDD_ROW 0 pwl(0 0 {tramp} {vdd})
* The logic supply's last point only marks the end of the stimulus as a time step, so a window that
* closes there is not stretched by the long steps of a standby run.
vlogic VDD_LOGIC 0 pwl(0 0 {tramp} {vdd} {stimulus_end} {vdd})
vload VDD_LOAD 0 pwl(0 0 {tramp} {vdd})
vquiet VQUIET 0 pwl(0 0 {tramp} {vdd})

* reference from outside, through its source impedance, rising with the supplies
vvref vref_src 0 pwl(0 0 {tramp} {vdd - voff})
rvref vref_src VREF 200

xslice CLK CE RST_N A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 VREF DOUT VDD_STRIP VDD_BIT VDD_ROW VDD_LOGIC VDD_LOAD VQUIET 0 rom_slice

* DOUT into a kit buffer and 10 fF of wire
xdbuf dout_buf DOUT VDD_LOAD 0 sg13g2_buf_1
xdwire DOUT 0 cparasitic c=10f
xdbufw dout_buf 0 cparasitic c=5f
