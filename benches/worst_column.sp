Arisegrom worst column of the default image, moved into the strip as an image of its own
.include build/cases/worst_column/strip.inc
.include build/cases/worst_column/stimulus.inc
.include benches/slice_bench.inc
.include benches/margins.inc
.end
