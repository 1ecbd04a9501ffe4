Arisegrom crosstalk case X2, aggressors with 128 zeros, victim with 64
.include build/cases/xcase2/strip.inc
.include build/cases/xcase2/stimulus.inc
.include benches/slice_bench.inc
.include benches/margins.inc
.end
