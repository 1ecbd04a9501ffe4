Arisegrom crosstalk case X6, aggressors with 64 zeros, victim with 127
.include build/cases/xcase6/strip.inc
.include build/cases/xcase6/stimulus.inc
.include benches/slice_bench.inc
.include benches/margins.inc
.end
