Arisegrom crosstalk case X1, aggressors with 128 zeros, victim with 0
.include build/cases/xcase1/strip.inc
.include build/cases/xcase1/stimulus.inc
.include benches/slice_bench.inc
.include benches/margins.inc
.end
