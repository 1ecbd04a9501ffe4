Arisegrom column bench: all-zero image, reads at 100 MHz, then standby
.include build/cases/allzero/strip.inc
.include build/cases/column/stimulus.inc
.include benches/slice_bench.inc
.include benches/standby.inc

* read power over the last three reads
.meas tran read_strip avg i(vstrip) from={edge2} to={edge4 + 10n}
.meas tran read_bit avg i(vbit) from={edge2} to={edge4 + 10n}
.meas tran read_row avg i(vrow) from={edge2} to={edge4 + 10n}
.meas tran read_logic avg i(vlogic) from={edge2} to={edge4 + 10n}
.meas tran read_power_scaled_mw param='-1e3*vdd*(read_row + read_logic + bits*read_bit + columns/strip_columns*read_strip)'
.end
