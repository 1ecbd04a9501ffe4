Arisegrom crosstalk case X9, aggressors with 1 zero, victim with 127
.include build/cases/xcase9/strip.inc
.include build/cases/xcase9/stimulus.inc
.include benches/slice_bench.inc
.include benches/margins.inc
.end
