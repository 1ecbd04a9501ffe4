* VOFF, the reference's fixed offset below VDD, shared by the slice benches and the bit path's trip search
* Centred on the extracted slow margins of the nine X benches: at 0.225 V the smallest SM1 was 229.3 mV
* (X3) and the smallest SM0 86.0 mV (X8), so VOFF moves down by half their difference (note: Faster read).
.param voff=0.155
.csparam voff={voff}
