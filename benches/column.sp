Arisegrom column bench: all-zero image, reads at 100 MHz, then standby
.include build/cases/allzero/strip.inc
.include build/cases/column/stimulus.inc
.include benches/slice_bench.inc

* strip supply holds five columns; sixteen bit paths and 128 columns make the macro
.param strip_columns=5 bits=16 columns=128

.save v(DOUT) i(vstrip) i(vbit) i(vrow) i(vlogic)
.tran 0.2n {stimulus_end + 30n}

* read power over the last three reads
.meas tran read_strip avg i(vstrip) from={edge2} to={edge4 + 10n}
.meas tran read_bit avg i(vbit) from={edge2} to={edge4 + 10n}
.meas tran read_row avg i(vrow) from={edge2} to={edge4 + 10n}
.meas tran read_logic avg i(vlogic) from={edge2} to={edge4 + 10n}
.meas tran read_power_scaled_mw param='-1e3*vdd*(read_row + read_logic + bits*read_bit + columns/strip_columns*read_strip)'

* standby once settled, clock stopped low and CE low
.meas tran standby_strip avg i(vstrip) from={stimulus_end + 20n} to={stimulus_end + 30n}
.meas tran standby_bit avg i(vbit) from={stimulus_end + 20n} to={stimulus_end + 30n}
.meas tran standby_row avg i(vrow) from={stimulus_end + 20n} to={stimulus_end + 30n}
.meas tran standby_logic avg i(vlogic) from={stimulus_end + 20n} to={stimulus_end + 30n}
.meas tran standby_scaled_ua param='-1e6*(standby_row + standby_logic + bits*standby_bit + columns/strip_columns*standby_strip)'
.end
