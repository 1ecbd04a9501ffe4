* VOFF, the reference's fixed offset below VDD, shared by the slice benches and the bit path's trip search
* It sits below the centre of the extracted slow margins (about 0.30 V), because a higher VREF
* speeds the 0-read's decision at slow enough to keep access under 4 ns (note: Element table refit and VOFF).
.param voff=0.225
.csparam voff={voff}
