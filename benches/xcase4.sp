Arisegrom crosstalk case X4, aggressors with 64 zeros, victim with 0
.include build/cases/xcase4/strip.inc
.include build/cases/xcase4/stimulus.inc
.include benches/slice_bench.inc
.include benches/margins.inc
.end
