Arisegrom crosstalk case X3, aggressors with 128 zeros, victim with 127
.include build/cases/xcase3/strip.inc
.include build/cases/xcase3/stimulus.inc
.include benches/slice_bench.inc
.include benches/margins.inc
.end
