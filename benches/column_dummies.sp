Arisegrom column bench on the X7 image, a dummy switch in 112 of its 128 columns, standby
.include build/cases/xcase7/strip.inc
.include build/cases/xcase7/standby.inc
.include benches/slice_bench.inc
.include benches/standby.inc
.end
