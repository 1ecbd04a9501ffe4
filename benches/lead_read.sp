Arisegrom first read after standby from fully leaked segments, CE at the first-read lead, then reads on the shortest cycle, X3 image
.include build/cases/xcase3/strip.inc
.include build/cases/xcase3/lead_read.inc
.include benches/slice_bench.inc
.include benches/solver.inc

.save v(DOUT) v(xslice.sae) v(xslice.sa_in) v(xslice.sa_inn)
.tran 0.2n {stimulus_end}
.end
