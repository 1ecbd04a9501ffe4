Sense amplifier trip after a 0 and after a 1, at the X and readback cadences
.include sg13g2_stdcell.spice
.include ../cells/precharge.sp
.include ../cells/col_mux.sp
.include ../cells/sense_amp.sp
.include ../cells/out_latch.sp
.param vdd=1.08
.include reference.inc
.param first_edge=0.5n period=4.5n high=3.6n
.include bit_path.inc
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(sa_in) v(inn) v(sae) v(dout)
let supply = @vdd[dc]
let tenth = supply/10
let reference = supply - voff
let failures = 0

* Each trial is two reads: one that sets the amplifier's previous decision, then one at the trial
* level. A bisection on the trial level brackets the trip, and every trial is printed as
* "trial CASE input_mv INPUT reads DECISION" for benches/sense_trip.py.
* SAE is held 0.9 ns on the 4.5 ns cycle, as the read that ends by itself holds it until the output
* latch has captured. Falling with a 2.9 ns clock high, SAE loses reads within about 90 mV of the trip.
set cadences = ( 4.5 10 )
set previous_values = ( 0 1 )
let edge = 0.5e-9
let level_step = 0.3e-9
let drive_time = 1.3e-9
foreach cadence $cadences
  let period = $cadence*1e-9
  let high = 3.6e-9
  if $cadence > 5
    let high = 5e-9
  end
  let sae_high = high - 2.72e-9
  let sae_edge = edge + 2.72e-9
  let drive_edge = edge + drive_time
  alter @vpre[pulse] = [ 0 $&supply $&edge 50p 50p $&high $&period ]
  alter @vsae[pulse] = [ 0 $&supply $&sae_edge 50p 50p $&sae_high $&period ]
  alter @vdrive[pulse] = [ 0 $&supply $&drive_edge 50p 50p 1n $&period ]
  let stop = edge + 2*period
  let second_edge = edge + period
  let first_check = second_edge - 0.2e-9
  let trial_check = stop - 0.2e-9
  foreach previous $previous_values
    let first_level = reference - 0.6
    if $previous = 1
      let first_level = reference + 0.24
    end
    let low = -0.1
    let high_bound = 0.1
    repeat 10
      let middle = (low + high_bound)/2
      let trial_level = reference + middle
      let t1 = edge + level_step
      let t2 = t1 + 50e-12
      let t3 = second_edge + level_step
      let t4 = t3 + 50e-12
      alter @vlevel[pwl] = [ 0 $&supply $&t1 $&supply $&t2 $&first_level $&t3 $&first_level $&t4 $&trial_level ]
      tran 10p $&stop
      let first_read = -1
      meas tran first_read find v(dout) at=$&first_check
      let second_read = -1
      meas tran second_read find v(dout) at=$&trial_check
      let start = -1
      meas tran start when v(sae)=$&tenth rise=2
      let input_p = -1
      let input_n = -1
      if start > 0
        meas tran input_p find v(sa_in) at=$&start
        meas tran input_n find v(inn) at=$&start
      end
      if first_read < -0.5 | second_read < -0.5 | input_p < 0 | input_n < 0
        echo "error: trial not measured"
        let failures = failures + 1
      else
        if (first_read gt supply/2) ne ($previous eq 1)
          echo "error: the first read of a trial gave the wrong value"
          let failures = failures + 1
        end
        let input_mv = 1000*(input_p - input_n)
        let decision = second_read gt supply/2
        echo "trial after{$previous}-{$cadence} input_mv $&input_mv reads $&decision"
        if decision
          let high_bound = middle
        else
          let low = middle
        end
      end
      destroy all
    end
  end
end
echo "bench_failures = $&failures"
.endc
.end
