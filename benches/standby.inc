* Standby current once the floating local lines have reached their steady state
* At fast the segments that the reads left near 0.85 V take about 2 us to leak down, so the figure is
* the average over the sixth microsecond after CE falls, and the fifth gives the drift.
.param strip_columns=5 bits=16 columns=128 settle=5u window=1u
.save v(DOUT) i(vstrip) i(vbit) i(vrow) i(vlogic)
.tran 0.2n {stimulus_end + settle + window} 0 20n

* strip supply holds five columns; sixteen bit paths and 128 columns make the macro
.meas tran standby_strip avg i(vstrip) from={stimulus_end + settle} to={stimulus_end + settle + window}
.meas tran standby_bit avg i(vbit) from={stimulus_end + settle} to={stimulus_end + settle + window}
.meas tran standby_row avg i(vrow) from={stimulus_end + settle} to={stimulus_end + settle + window}
.meas tran standby_logic avg i(vlogic) from={stimulus_end + settle} to={stimulus_end + settle + window}
.meas tran standby_scaled_ua param='-1e6*(standby_row + standby_logic + bits*standby_bit + columns/strip_columns*standby_strip)'

.meas tran early_strip avg i(vstrip) from={stimulus_end + settle - window} to={stimulus_end + settle}
.meas tran early_bit avg i(vbit) from={stimulus_end + settle - window} to={stimulus_end + settle}
.meas tran early_row avg i(vrow) from={stimulus_end + settle - window} to={stimulus_end + settle}
.meas tran early_logic avg i(vlogic) from={stimulus_end + settle - window} to={stimulus_end + settle}
.meas tran early_scaled_ua param='-1e6*(early_row + early_logic + bits*early_bit + columns/strip_columns*early_strip)'
.meas tran standby_drift_pct param='100*(early_scaled_ua - standby_scaled_ua)/standby_scaled_ua'
