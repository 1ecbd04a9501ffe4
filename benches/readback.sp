Arisegrom readback of the default image at 100 MHz
.include build/cases/default/strip.inc
.include build/cases/default/stimulus.inc
.include benches/slice_bench.inc
.include benches/solver.inc
.save v(DOUT)
.tran 0.2n {stimulus_end}
.end
