Arisegrom X6 reads at the shortest clock high and low phases
.include build/cases/xcase6/strip.inc
.include benches/slice_bench.inc
.include benches/solver.inc

* Three reads of the X6 image: a 0-read, the victim's 1-read and a 0-read, as in the X benches,
* with the clock's high and low phases as parameters (edges start at e1 + n*(high + low), 50 ps)
.param high=1.7n low=5.3n
* The first edge comes 5 ns after power-up, as in the X benches: at slow READY holds the first read
* until the replica segment has charged, about 4 ns after power-up.
.param e1=5n period={high + low} e2={e1 + period} e3={e1 + 2*period}
.param tramp=200p tail=5n stimulus_end={e3 + tail}

vclk clk_src 0 pwl(0 0 {e1} 0 {e1 + 50p} {vdd} {e1 + high} {vdd} {e1 + high + 50p} 0
+ {e2} 0 {e2 + 50p} {vdd} {e2 + high} {vdd} {e2 + high + 50p} 0
+ {e3} 0 {e3 + 50p} {vdd} {e3 + high} {vdd} {e3 + high + 50p} 0)
vce ce_src 0 pwl(0 0 {tramp} {vdd})
vrst rst_src 0 pwl(0 0 600p 0 650p {vdd})

* addresses 65, 323 and 3 (rows 8, 40 and 0), each changed 2 ns ahead of its edge, past the address
* setup at slow (1.65 ns), as in the X benches
va0 a0_src 0 pwl(0 0 {tramp} {vdd})
va1 a1_src 0 pwl(0 0 {e2 - 2n} 0 {e2 - 2n + 50p} {vdd})
va2 a2_src 0 pwl(0 0)
va3 a3_src 0 pwl(0 0)
va4 a4_src 0 pwl(0 0)
va5 a5_src 0 pwl(0 0)
va6 a6_src 0 pwl(0 0 {tramp} {vdd} {e3 - 2n} {vdd} {e3 - 2n + 50p} 0)
va7 a7_src 0 pwl(0 0)
va8 a8_src 0 pwl(0 0 {e2 - 2n} 0 {e2 - 2n + 50p} {vdd} {e3 - 2n} {vdd} {e3 - 2n + 50p} 0)
va9 a9_src 0 pwl(0 0)

* source impedance
rclk_src clk_src CLK 100
rce_src ce_src CE 100
rrst_src rst_src RST_N 100
ra0_src a0_src A0 100
ra1_src a1_src A1 100
ra2_src a2_src A2 100
ra3_src a3_src A3 100
ra4_src a4_src A4 100
ra5_src a5_src A5 100
ra6_src a6_src A6 100
ra7_src a7_src A7 100
ra8_src a8_src A8 100
ra9_src a9_src A9 100

* victim segment left floating at 0 V, as leakage leaves it after standby
.ic v(xslice.xstrip.xarray.lbl3_2)=0

.save v(CLK) v(DOUT) v(VDD_LOGIC) v(xslice.sae) v(xslice.sa_in) v(xslice.sa_inn) v(xslice.start)
+ v(xslice.rbl) v(xslice.gbl1) v(xslice.gbl3) v(xslice.xstrip.xarray.lbl1_0)

.control
* A run passes when all three reads are right at the next rising edge (read 3 at the end of the
* run), each read strobes SAE before the next edge, min(SM0, SM1) is at least 60 mV, taken as in
* the X benches where SAE crosses 10% of VDD, and the precharge has restored what the last read
* swung before the next edge: the replica bitline and the read column's GBL to within 10% of VDD,
* and the read row's segment to within 10% of VDD of its level before the first edge. A lost read
* shows as a missing strobe. Search 1 bisects the clock high phase on a 7 ns cycle, from 0.1 to
* 1.7 ns in four steps (0.1 ns). Search 2 bisects the low phase after a 6 ns high phase, which
* every read ends inside of, from 0.2 to 3.4 ns in five steps (0.1 ns). Search 3 bisects the
* cycle with the shortest high phase, from 0.6 to 7 ns in six steps (0.1 ns), so the cycle that it
* publishes is one that passed. The pass end of each search runs first, as a case with a known
* answer.
* A let vector must not take a node's name: let dout would overwrite v(DOUT) for the next read.
set bracket_errors = 0
set release_passed = 0

foreach search 1 2 3
  if $search = 1
    set lo = 0.1e-9
    set hi = 1.7e-9
    set steps = 4
  end
  if $search = 2
    set lo = 0.2e-9
    set hi = 3.4e-9
    set steps = 5
  end
  if $search = 3
    set lo = 0.6e-9
    set hi = 7e-9
    set steps = 6
  end
  set step = -1
  while $step < $steps
    * step -1 runs the pass end
    let x = ($lo + $hi)/2
    if $step < 0
      let x = $hi
    end
    set x = "$&x"
    if $search = 1
      let h = $x
      let l = 7e-9 - $x
    end
    if $search = 2
      let h = 6e-9
      let l = $x
    end
    if $search = 3
      let h = $high_min
      let l = $x - $high_min
    end
    set h = "$&h"
    set l = "$&l"
    alterparam high = $h
    alterparam low = $l
    reset
    let tend = 5e-9 + 2*($h + $l) + 5e-9
    set tend = "$&tend"
    tran 0.2n $tend

    let last = length(time) - 1
    let vd = v(VDD_LOGIC)[last]
    let thr = 0.1*vd
    let errors = 0
    let lost = 0
    let dmax0 = -1
    let d2 = 0
    let release = 0
    let restore = 0
    let mb = time eq vecmin(time + 1*(time lt 5e-9))
    let segment_one = vecmax(v(xslice.xstrip.xarray.lbl1_0)*mb)
    foreach k 1 2 3
      let edge = 5e-9 + ($k - 1)*($h + $l)
      let next = edge + $h + $l
      if $k = 3
        let next = time[last] - 1e-12
      end

      * SAE's first 10% crossing after this edge, interpolated between the samples around it
      let crossed = (time ge edge)*(v(xslice.sae) ge thr)
      let ti = vecmin(time + 1*(1 - crossed))
      if ti gt next
        let lost = lost + 1
        let ti = next
      end
      let mi = time eq ti
      let tp = vecmax(time*(time lt ti))
      let mp = time eq tp
      let si = vecmax(v(xslice.sae)*mi)
      let sp = vecmax(v(xslice.sae)*mp)
      let f = (thr - sp)/(si - sp + 1e-12)
      let di = vecmax((v(xslice.sa_in) - v(xslice.sa_inn) + 2)*mi) - 2
      let dp = vecmax((v(xslice.sa_in) - v(xslice.sa_inn) + 2)*mp) - 2
      let d = dp + f*(di - dp)

      * DOUT at the next rising edge against the image's bit (0, 1, 0)
      let mo = time eq vecmin(time + 1*(time lt next))
      let level = vecmax(v(DOUT)*mo)
      if $k = 2
        let errors = errors + (level lt vd/2)
        let d2 = d
      else
        let errors = errors + (level gt vd/2)
        if d gt dmax0
          let dmax0 = d
        end
      end

      * precharge start (START falling once the read has lifted it), reads 1 and 2, since the
      * run may end before read 3's
      if $k < 3
        let lift = vecmin(time + 1*(1 - (time ge edge)*(v(xslice.start) gt vd/2)))
        let tr = vecmin(time + 1*(1 - (time gt lift)*(v(xslice.start) lt vd/2)))
        if tr - edge gt release
          let release = tr - edge
        end
      end

      * restore before the next edge: read 1 swung GBL1 and segment 0 of its column, read 2 (a
      * 1-read) the replica bitline; restore keeps the largest shortfall below target
      if $k < 3
        let gbl = v(xslice.gbl1)*($k eq 1) + v(xslice.gbl3)*($k eq 2)
        let shortfall = vd - vecmax((v(xslice.rbl) + 2)*mo) + 2
        let s = vd - vecmax((gbl + 2)*mo) + 2
        if s gt shortfall
          let shortfall = s
        end
        if $k = 1
          let s = segment_one - vecmax((v(xslice.xstrip.xarray.lbl1_0) + 2)*mo) + 2
          if s gt shortfall
            let shortfall = s
          end
        end
        if shortfall gt restore
          let restore = shortfall
        end
      end
    end
    let sm1 = 1000*d2
    let sm0 = -1000*dmax0
    let margin = sm0
    if sm1 lt sm0
      let margin = sm1
    end
    let restore_mv = 1000*restore
    let pass = (errors eq 0)*(lost eq 0)*(margin ge 60)*(restore lt 0.1*vd)
    echo "timing_cycle run: search $search high $h low $l errors $&errors lost $&lost sm0 $&sm0 sm1 $&sm1 release $&release restore_mv $&restore_mv pass $&pass"

    if $step < 0
      if pass = 0
        let b = $bracket_errors + 1
        set bracket_errors = "$&b"
      end
    end
    if $step ge 0
      if pass = 1
        set hi = $x
      else
        set lo = $x
      end
    end
    if pass = 1
      if $search = 1
        set release_passed = "$&release"
      end
      * the published cycle is the last that passed, so its run gives the check's figures
      if $search = 3
        set cycle_margin = "$&margin"
        set cycle_errors = "$&errors"
        set cycle_lost = "$&lost"
      end
    end
    let s = $step + 1
    set step = "$&s"
    destroy all
  end

  if $search = 1
    set high_min = $hi
  end
  if $search = 2
    set low_min = $hi
  end
  if $search = 3
    set cycle_min = $hi
  end
end

let high_ns = 1e9*$high_min
let low_ns = 1e9*$low_min
let cycle_ns = 1e9*$cycle_min
let release_ns = 1e9*$release_passed
echo "high_min_ns = $&high_ns"
echo "low_min_ns = $&low_ns"
echo "release_ns = $&release_ns"
echo "cycle_min_ns = $&cycle_ns"
echo "cycle_check_errors = $cycle_errors"
echo "cycle_check_lost = $cycle_lost"
echo "cycle_check_margin_mv = $cycle_margin"
echo "bracket_errors = $bracket_errors"
.endc
.end
