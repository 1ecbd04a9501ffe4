Arisegrom model block: the selected column multiplexer's transfer of a falling GBL onto SA_IN
* Each GBL source falls as a 0-read's GBL does, from the wordline's rise until the strobe and on while the
* wordline stays up, to its level at the strobe; SA_IN lags a GBL that is still falling when SAE fires.
.include benches/reference.inc
.param tramp=2e-10

vground VSS 0 0
vsupply VDD_BIT 0 pwl(0 0 {tramp} {vdd})
vlogic VDD_LOGIC 0 pwl(0 0 {tramp} {vdd})
vvref vref_src 0 pwl(0 0 {tramp} {vdd - voff})
rvref vref_src VREF 200
xvref VREF 0 cap_cmim w=25u l=25u
vstrobe strobe_src 0 pwl(0 0 {strobe_at - strobe_delay} 0 {strobe_at - strobe_delay + 50p} {vdd})
vcolumn ysel3 0 pwl(0 0 {tramp} {vdd})
.tran 0.02n {strobe_at + 0.3n}
.end
