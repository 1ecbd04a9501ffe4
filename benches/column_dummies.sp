Arisegrom column bench on the X7 image, seven dummy switches in each segmented column, standby
.include build/cases/xcase7/strip.sp
.include build/cases/xcase7/standby.inc
.include benches/slice_bench.inc
.include benches/standby.inc
.end
