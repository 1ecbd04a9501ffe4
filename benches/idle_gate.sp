Gate capacitance of the 123 other columns' cells on an unselected wordline, at 0 V
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 dc 0 ac 1
xg 0 g 0 0 sg13_lv_nmos w=36.9u l=0.13u ng=123
.ac lin 1 1meg 1meg
.control
run
let gate_ff = -1e15*imag(i(vg))/(2*pi*1e6)
print gate_ff
.endc
.end
