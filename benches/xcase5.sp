Arisegrom crosstalk case X5, aggressors with 64 zeros, victim with 64
.include build/cases/xcase5/strip.inc
.include build/cases/xcase5/stimulus.inc
.include benches/slice_bench.inc
.include benches/margins.inc
.end
