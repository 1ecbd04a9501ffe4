Arisegrom model block: the selected column multiplexer's transfer of a falling GBL onto SA_IN
* Each GBL source falls from VDD to its level over the wordline's width, as late after the release as a
* 0-read's, and the amplifier is strobed a read's time after the release; SA_IN then lags a GBL that fell
* below the pass devices' reach.
.include benches/reference.inc
.param tramp=2e-10 fall_at=3n

vsupply VDD_BIT 0 pwl(0 0 {tramp} {vdd})
vlogic VDD_LOGIC 0 pwl(0 0 {tramp} {vdd})
vvref vref_src 0 pwl(0 0 {tramp} {vdd - voff})
rvref vref_src VREF 200
xvref VREF 0 cap_cmim w=25u l=25u
vstrobe strobe_src 0 pwl(0 0 {fall_at + read_time - 0.1n} 0 {fall_at + read_time - 0.05n} {vdd})
xbstrobe sae strobe_src VDD_LOGIC 0 sg13g2_buf_4
vcolumn ysel3 0 pwl(0 0 {tramp} {vdd})
.tran 0.05n {fall_at + read_time + 0.5n}
.end
