* VOFF, the reference's fixed offset below VDD, shared by the slice benches and the bit path's trip search
* Centred on the extracted slow margins of the nine X benches, where a shift of VOFF moves every SM1 and
* every SM0 by the same amount in opposite directions (note: Faster read).
.param voff=0.155
.csparam voff={voff}
