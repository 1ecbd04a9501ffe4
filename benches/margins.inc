* Three reads of a crosstalk or mismatch image: margins, aggressor swing and wordline window
.include benches/solver.inc
.save v(DOUT) v(xslice.sae) v(xslice.sa_in) v(xslice.sa_inn) v(xslice.gbl2) v(xslice.gbl3) v(xslice.gbl4) v(xslice.wlf40)
+ v(xslice.start) v(xslice.xlatch.set) v(xslice.xlatch.reset)
.tran 0.2n {stimulus_end}

* margins at the sense inputs when SAE crosses 10% of VDD; read 2 is the victim 1-read, reads 1 and 3 are 0-reads;
* each read's strobe is the first after its clock edge, so the power-up ramp's glitches never count
.meas tran inp1 find v(xslice.sa_in) when v(xslice.sae)={0.1*vdd} rise=1 td={edge1}
.meas tran inn1 find v(xslice.sa_inn) when v(xslice.sae)={0.1*vdd} rise=1 td={edge1}
.meas tran d1 param='inp1 - inn1'
.meas tran inp2 find v(xslice.sa_in) when v(xslice.sae)={0.1*vdd} rise=1 td={edge2}
.meas tran inn2 find v(xslice.sa_inn) when v(xslice.sae)={0.1*vdd} rise=1 td={edge2}
.meas tran d2 param='inp2 - inn2'
.meas tran inp3 find v(xslice.sa_in) when v(xslice.sae)={0.1*vdd} rise=1 td={edge3}
.meas tran inn3 find v(xslice.sa_inn) when v(xslice.sae)={0.1*vdd} rise=1 td={edge3}
.meas tran d3 param='inp3 - inn3'
.meas tran sm1_mv param='1000*d2'
.meas tran sm0_mv param='-1000*max(d1, d3)'
.meas tran margin_mv param='min(sm0_mv, sm1_mv)'

* aggressor swing during the victim 1-read, the lighter aggressor swings more
.meas tran g2pre find v(xslice.gbl2) at={edge2 - 0.1n}
.meas tran g4pre find v(xslice.gbl4) at={edge2 - 0.1n}
.meas tran g2 find v(xslice.gbl2) when v(xslice.sae)={0.1*vdd} rise=1 td={edge2}
.meas tran g4 find v(xslice.gbl4) when v(xslice.sae)={0.1*vdd} rise=1 td={edge2}
.meas tran aggressor_mv param='1000*max(g2pre - g2, g4pre - g4)'

* far wordline of the 1-read row (row 40 in every X and mismatch image) against SAE
.meas tran wl_on when v(xslice.wlf40)={vdd/2} rise=1 td={edge2}
.meas tran wl_off when v(xslice.wlf40)={vdd/2} fall=1 td={edge2}
.meas tran sae2 when v(xslice.sae)={0.1*vdd} rise=1 td={edge2}
.meas tran window_ns param='1e9*(min(wl_off, sae2) - wl_on)'

* overlap of the precharge release and the 1-read's far wordline: the far precharge PMOS conducts until
* START is within about 0.3 VDD of VDD, and a cell from about 0.3 VDD on its gate; negative is clear time
.meas tran precharge_off when v(xslice.start)={0.7*vdd} rise=1 td={edge2}
.meas tran cell_on when v(xslice.wlf40)={0.3*vdd} rise=1 td={edge2}
.meas tran overlap_ps param='1e12*(precharge_off - cell_on)'

* capture slack: the output latch's set or reset pulse against the precharge release at the
* far column (START falling); read 1 is a 0-read and read 2 the 1-read, and the run ends before
* read 3's release
.meas tran taken1 when v(xslice.xlatch.reset)={vdd/2} rise=1 td={edge1}
.meas tran taken2 when v(xslice.xlatch.set)={vdd/2} rise=1 td={edge2}
.meas tran release1 when v(xslice.start)={vdd/2} fall=1 td={edge1}
.meas tran release2 when v(xslice.start)={vdd/2} fall=1 td={edge2}
.meas tran capture_ns param='1e9*min(release1 - taken1, release2 - taken2)'
