Arisegrom crosstalk case X6 with a 1.8 ns clock high phase, shorter than the read at slow
.include build/cases/xcase6/strip.inc
.include build/cases/xcase6/stimulus_short.inc
.include benches/slice_bench.inc
.include benches/margins.inc
.end
