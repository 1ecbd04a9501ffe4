Arisegrom crosstalk case X7, aggressors with 1 zero, victim with 0
.include build/cases/xcase7/strip.inc
.include build/cases/xcase7/stimulus.inc
.include benches/slice_bench.inc
.include benches/margins.inc
.end
