Arisegrom readback of the default image on a 5 ns cycle
.include build/cases/default/strip.inc
.include build/cases/default/stimulus.inc
.include benches/slice_bench.inc
.include benches/solver.inc
.save v(DOUT)
.tran 0.2n {stimulus_end}
.end
