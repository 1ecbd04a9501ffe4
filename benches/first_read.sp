Arisegrom first read after 3 us of standby on the X6 image, CE and A at the datasheet's setups
.include build/cases/xcase6/strip.inc
.include build/cases/xcase6/first_read.inc
.include benches/slice_bench.inc
.include benches/solver.inc

* Gear through the standby, where trapezoidal steps can ring; the steps are at most 20 ns long
.options method=gear
.save v(DOUT) v(xslice.sae) v(xslice.sa_in) v(xslice.sa_inn) v(xslice.start)
+ v(xslice.xstrip.xarray.lbl3_2)
.tran 0.2n {stimulus_end} 0 20n

* SM1 of the first read at the sense inputs when SAE crosses 10% of VDD, as in the X benches
.meas tran inp2 find v(xslice.sa_in) when v(xslice.sae)={0.1*vdd} rise=1 td={edge2}
.meas tran inn2 find v(xslice.sa_inn) when v(xslice.sae)={0.1*vdd} rise=1 td={edge2}
.meas tran first_read_margin_mv param='1000*(inp2 - inn2)'

* access of the first read, which moves DOUT from the ordinary 0-read's level
.meas tran cross2 when v(DOUT)={vdd/2} rise=1 td={edge2}
.meas tran first_read_access_ns param='1e9*(cross2 - edge2 - 25p)'

* the victim's segment (column 123, segment 2) as standby ends, and at the precharge release
.meas tran segment_standby find v(xslice.xstrip.xarray.lbl3_2) at={edge2 - 1n}
.meas tran segment_standby_mv param='1000*segment_standby'
.meas tran segment_release find v(xslice.xstrip.xarray.lbl3_2) when v(xslice.start)={vdd/2} rise=1 td={edge2}
.meas tran segment_release_mv param='1000*segment_release'
.end
