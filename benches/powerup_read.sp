Arisegrom first read after power-up at the datasheet's wait, then reads on the shortest cycle, X3 image
.include build/cases/xcase3/strip.inc
.include build/cases/xcase3/powerup_read.inc
.include benches/slice_bench.inc
.include benches/solver.inc

* The ramp has nothing to resolve, so its steps may be up to a nanosecond long
.save v(DOUT) v(xslice.sae) v(xslice.sa_in) v(xslice.sa_inn)
.tran 0.2n {stimulus_end} 0 1n
.end
