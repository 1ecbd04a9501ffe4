Bit path offset, kickback, decision delay and hold
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.include sg13g2_stdcell.spice
.include ../cells/precharge.sp
.include ../cells/col_mux.sp
.include ../cells/sense_amp.sp
.include ../cells/out_latch.sp
.temp 0
.param vdd=1.08
.option method=gear reltol=1e-4

* supplies and reference
vdd vdd 0 {vdd}
vref_source vref_source 0 {vdd-0.2}
xref_r vref_source vref 0 rsil w=0.5u l=6u
xref_c vref 0 cap_cmim w=20u l=20u

* clocks, rising edges at 1 ns + 10 ns k
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
vsae sae_source 0 pulse(0 {vdd} 2.6n 50p 50p 3.4n 10n)
vdrive drive_source 0 pulse(0 {vdd} 1.3n 50p 50p 1n 10n)
vrst rst_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
xbuf_pre pre_n clk_source vdd 0 sg13g2_buf_4
xbuf_sae sae sae_source vdd 0 sg13g2_buf_8
xbuf_rst rst_n rst_source vdd 0 sg13g2_buf_1
xbuf_drive drive drive_source vdd 0 sg13g2_buf_1
xinv_drive drive_n drive vdd 0 sg13g2_inv_1

* SAE and YSEL lines
* The SAE load stands for the other 15 amplifiers (about 2.6 fF each) and about 20 fF of line.
xsae_line sae 0 cparasitic c=60f
xysel ysel vdd vdd 0 sg13g2_buf_1
xysel_n ysel_n 0 vdd 0 sg13g2_buf_1
xyoff yoff 0 vdd 0 sg13g2_buf_1
xyoff_n yoff_n vdd vdd 0 sg13g2_buf_1

* bitline source, one level a cycle
* A kit transmission gate sets the bitline after precharge and opens 0.25 ns before SAE, as a cell does when its wordline falls.
vlevel level 0 pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd-0.14} 10.5n {vdd-0.14} 10.55n {vdd-0.26}
+ 20.5n {vdd-0.26} 20.55n {vdd} 30.5n {vdd} 30.55n {vdd-1.0} 40.5n {vdd-1.0} 40.55n {vdd})
xsource_n level drive gbl 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsource_p level drive_n gbl vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit path on mux input 3
xbitline gbl 0 cparasitic c=15f
xpre gbl pre_n vdd precharge
xmux vdd vdd vdd gbl vdd vdd vdd vdd yoff yoff yoff ysel yoff yoff yoff yoff
+ yoff_n yoff_n yoff_n ysel_n yoff_n yoff_n yoff_n yoff_n sa_in vdd 0 col_mux
* SA_IN carries the same 1 fF route estimate as INN inside the amplifier. A difference of 0.1 fF moves the offset by about 1.5 mV.
xsa_wire sa_in 0 cparasitic c=1f
xsa sa_in inn sae outp outn vref vdd 0 sense_amp
xlatch outp outn rst_n dout taken vdd 0 out_latch
xtaken_wire taken 0 cparasitic c=20f
xload dout_load dout vdd 0 sg13g2_buf_1
xdout_wire dout 0 cparasitic c=10f

.control
set num_threads=1
save v(sa_in) v(inn) v(sae) v(dout) v(gbl) v(vdd) v(vref)

* results, kept in the constant plot so that every run sees them
let supply = 0
let reference = 0
let half = 0
let tenth = 0
let failures = 0
let delay_rise = -1
let delay_fall = -1
let kick = vector(4) - 1
let read_errors = 0
let hold_errors = 0
let restored = -1
let offset = vector(2)
let order = 0
let low = 0
let high = 0
let middle = 0
let found_low = 0
let found_high = 0
let input_low = 0
let input_high = 0
let first_level = 0
let trial_level = 0

* read sequence 1, 0, 1, 0 (1 V swing), 1
tran 25p 52.6n
let supply = v(vdd)[0]
let reference = v(vref)[0]
let half = supply/2
let tenth = supply/10

* decision delay
let rise_time = -1
meas tran rise_time trig v(sae) val=$&half rise=1 targ v(dout) val=$&half rise=1
let fall_time = -1
meas tran fall_time trig v(sae) val=$&half rise=2 targ v(dout) val=$&half fall=1
if rise_time < 0 | fall_time < 0
  echo "error: decision delay not measured"
  let failures = failures + 1
else
  let delay_rise = rise_time
  let delay_fall = fall_time
end

* kickback, bitline above and below VREF
let cycle = 0
repeat 2
  let edge = cycle + 1
  let start = -1
  meas tran start when v(sae)=$&tenth rise=$&edge
  let stop = start + 0.5e-9
  let inp_before = -1
  let inn_before = -1
  let inp_low = -1
  let inn_low = -1
  if start > 0
    meas tran inp_before find v(sa_in) at=$&start
    meas tran inn_before find v(inn) at=$&start
    meas tran inp_low min v(sa_in) from=$&start to=$&stop
    meas tran inn_low min v(inn) from=$&start to=$&stop
  end
  if inp_before > 0 & inn_before > 0 & inp_low > 0 & inn_low > 0
    let kick[2*cycle] = 1000*(inp_before - inp_low)
    let kick[2*cycle + 1] = 1000*(inn_before - inn_low)
  else
    echo "error: kickback not measured"
    let failures = failures + 1
  end
  let cycle = cycle + 1
end

* reads and holds
compose read_time values 5.5e-9 15.5e-9 25.5e-9 35.5e-9 45.5e-9
compose read_value values 1 0 1 0 1
compose hold_delay values 0.9e-9 3e-9 7e-9
let cycle = 0
repeat 5
  let expected = read_value[cycle]
  let check = read_time[cycle]
  let level = -1
  meas tran level find v(dout) at=$&check
  if level < -0.5 | abs(level - expected*supply) > half
    let read_errors = read_errors + 1
  end
  let index = 0
  repeat 3
    let check = read_time[cycle] + hold_delay[index]
    let level = -1
    meas tran level find v(dout) at=$&check
    if level < -0.5 | abs(level - expected*supply) > half
      let hold_errors = hold_errors + 1
    end
    let index = index + 1
  end
  let cycle = cycle + 1
end

* precharge after the 1 V swing
let bitline = -1
meas tran bitline find v(gbl) at=41n
if bitline < 0
  echo "error: precharge level not measured"
  let failures = failures + 1
else
  let restored = bitline
end
destroy all

* offset search, each trial read preceded by a read of the other value
* Only the level source is altered between trials, so a mismatch sample keeps its draw.
foreach preset 0.1 -0.1
  let low = -0.064
  let high = 0.064
  let found_low = 0
  let found_high = 0
  repeat 7
    let middle = (low + high)/2
    let first_level = reference + $preset
    let trial_level = reference + middle
    alter @vlevel[pwl] = [ 0 $&supply 0.5n $&supply 0.55n $&first_level 10.5n $&first_level 10.55n $&trial_level 20n $&trial_level ]
    tran 25p 14n
    let first_read = -1
    meas tran first_read find v(dout) at=5.5n
    let trial_read = -1
    meas tran trial_read find v(dout) at=14n
    let start = -1
    meas tran start when v(sae)=$&tenth rise=2
    let inp_before = -1
    let inn_before = -1
    if start > 0
      meas tran inp_before find v(sa_in) at=$&start
      meas tran inn_before find v(inn) at=$&start
    end
    if first_read < -0.5 | trial_read < -0.5 | inp_before < 0 | inn_before < 0
      echo "error: offset trial not measured"
      let failures = failures + 1
    else
      if (first_read > half) ne ($preset > 0)
        echo "error: first read of an offset trial gave the wrong value"
        let failures = failures + 1
      end
      if trial_read > half
        let high = middle
        let input_high = inp_before - inn_before
        let found_high = 1
      else
        let low = middle
        let input_low = inp_before - inn_before
        let found_low = 1
      end
    end
    destroy all
  end
  if found_low = 1 & found_high = 1
    let offset[order] = 500*(input_low + input_high)
  else
    echo "error: offset search did not bracket the flip point"
    let failures = failures + 1
    let offset[order] = 1e6
  end
  let order = order + 1
end

* figures
let offset_above_mv = offset[0]
let offset_below_mv = offset[1]
let offset_mv = (offset[0] + offset[1])/2
let kick_inp_above_mv = kick[0]
let kick_inn_above_mv = kick[1]
let kick_inp_below_mv = kick[2]
let kick_inn_below_mv = kick[3]
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let decision_delay_ns = max(delay_rise_ns, delay_fall_ns)
let restore_error_mv = 1000*(supply - restored)
let errors = read_errors + hold_errors
echo "offset_above_mv = $&offset_above_mv"
echo "offset_below_mv = $&offset_below_mv"
echo "offset_mv = $&offset_mv"
echo "kick_inp_above_mv = $&kick_inp_above_mv"
echo "kick_inn_above_mv = $&kick_inn_above_mv"
echo "kick_inp_below_mv = $&kick_inp_below_mv"
echo "kick_inn_below_mv = $&kick_inn_below_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "decision_delay_ns = $&decision_delay_ns"
echo "restore_error_mv = $&restore_error_mv"
echo "read_errors = $&read_errors"
echo "hold_errors = $&hold_errors"
echo "errors = $&errors"
echo "bench_failures = $&failures"
.endc
.end
