Arisegrom mismatch case: victim zeros in full segments, 1-read in an empty segment
.include build/cases/mismatch/strip.inc
.include build/cases/mismatch/stimulus.inc
.include benches/slice_bench.inc
.include benches/margins.inc
.end
