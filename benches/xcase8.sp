Arisegrom crosstalk case X8, aggressors with 1 zero, victim with 64
.include build/cases/xcase8/strip.inc
.include build/cases/xcase8/stimulus.inc
.include benches/slice_bench.inc
.include benches/margins.inc
.end
