Arisegrom first read after power-up on the X6 image, at a swept wait after VDD is up
.include build/cases/xcase6/strip.inc
.include benches/slice_bench.inc
.include benches/solver.inc

* Every supply, the reference source, CE and the address rise from 0 V over tramp. RST_N is held
* low until the supplies are up, and the only rising CLK edge comes wait later (source start, 50 ps).
.param tramp=1u wait=3.2n tail=5n row40=1
.param e1={tramp + wait} stimulus_end={e1 + tail}

vclk clk_src 0 pwl(0 0 {e1} 0 {e1 + 50p} {vdd})
vce ce_src 0 pwl(0 0 {tramp} {vdd})
vrst rst_src 0 pwl(0 0 {tramp} 0 {tramp + 50p} {vdd})

* address 323 (row 40, column 3), the victim's 1-read, or with row40=0 address 3 (row 0), a 0-read
* of the same column; the victim's segment starts at 0 V like every node
va0 a0_src 0 pwl(0 0 {tramp} {vdd})
va1 a1_src 0 pwl(0 0 {tramp} {vdd})
va2 a2_src 0 pwl(0 0)
va3 a3_src 0 pwl(0 0)
va4 a4_src 0 pwl(0 0)
va5 a5_src 0 pwl(0 0)
va6 a6_src 0 pwl(0 0 {tramp} {vdd*row40})
va7 a7_src 0 pwl(0 0)
va8 a8_src 0 pwl(0 0 {tramp} {vdd*row40})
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

.save v(DOUT) v(VDD_LOGIC) v(VREF) v(xslice.sae) v(xslice.sa_in) v(xslice.sa_inn) v(xslice.gbl3)
+ v(xslice.xstrip.xarray.lbl3_2)

.control
* A run passes when SAE rises after the edge, DOUT is right at the end of the run, and the read's
* margin (SM1 of the 1-read, SM0 of the 0-read), taken where SAE crosses 10% of VDD as in the X
* benches, is at least 60 mV. A 1-read must also move DOUT within the specification's 4.0 ns of
* access. A 0-read leaves DOUT at its level after reset, so its strobe and margin are what show it.
* For each kind of first read the wait is bisected from 0 to 3.2 ns in
* five steps (0.1 ns), after a first run at 3.2 ns, the pass end, as a case with a known answer.
* The steps during the ramp may be up to 1 ns long, because nothing switches there.
* A let vector must not take a node's name: let dout would overwrite v(DOUT) for the next read.
set bracket_errors = 0
set first_access = 0
foreach kind 1 0
  alterparam row40 = $kind
  set lo = 0
  set hi = 3.2e-9
  set step = -1
  while $step < 5
    let x = ($lo + $hi)/2
    if $step < 0
      let x = $hi
    end
    set x = "$&x"
    alterparam wait = $x
    reset
    let tend = 1e-6 + $x + 5e-9
    set tend = "$&tend"
    tran 0.2n $tend 0 1n

    let last = length(time) - 1
    let vd = v(VDD_LOGIC)[last]
    let thr = 0.1*vd
    let edge = 1e-6 + $x

    * SAE's first 10% crossing after the edge, interpolated between the samples around it
    let crossed = (time ge edge)*(v(xslice.sae) ge thr)
    let ti = vecmin(time + 1*(1 - crossed))
    let lost = ti gt time[last]
    if lost
      let ti = time[last]
    end
    let mi = time eq ti
    let tp = vecmax(time*(time lt ti))
    let mp = time eq tp
    let si = vecmax(v(xslice.sae)*mi)
    let sp = vecmax(v(xslice.sae)*mp)
    let f = (thr - sp)/(si - sp + 1e-12)
    let di = vecmax((v(xslice.sa_in) - v(xslice.sa_inn) + 2)*mi) - 2
    let dp = vecmax((v(xslice.sa_in) - v(xslice.sa_inn) + 2)*mp) - 2
    let margin = 1000*(dp + f*(di - dp))*(2*$kind - 1)

    * levels at the edge, to tell what binds
    let me = time eq vecmin(time + 1*(time lt edge))
    let gbl_edge = vecmax(v(xslice.gbl3)*me)
    let segment_edge = vecmax(v(xslice.xstrip.xarray.lbl3_2)*me)
    let inn_edge = vecmax(v(xslice.sa_inn)*me)
    * the 1-read's access, DOUT's rise through VDD/2 after the edge, interpolated, against the clock's 50% point
    let up = (time ge edge)*(v(DOUT) ge vd/2)
    let tu = vecmin(time + 1*(1 - up))
    let mu = time eq tu
    let tq = vecmax(time*(time lt tu))
    let mq = time eq tq
    let du = vecmax(v(DOUT)*mu)
    let dq = vecmax(v(DOUT)*mq)
    let access = tq + (vd/2 - dq)/(du - dq + 1e-12)*(tu - tq) - edge - 25e-12
    let slow_read = (access gt 4e-9)*$kind

    let level = v(DOUT)[last]
    let errors = (level gt vd/2) ne $kind
    let pass = (errors eq 0)*(lost eq 0)*(margin ge 60)*(slow_read eq 0)
    echo "powerup run: kind $kind wait $x errors $&errors lost $&lost margin $&margin access $&access gbl3 $&gbl_edge segment $&segment_edge inn $&inn_edge pass $&pass"

    if $step < 0
      if pass = 0
        let b = $bracket_errors + 1
        set bracket_errors = "$&b"
      end
      if $kind = 1
        set first_access = "$&access"
      end
    else
      if pass = 1
        set hi = $x
        if $kind = 1
          set first_access = "$&access"
        end
      else
        set lo = $x
      end
    end
    let s = $step + 1
    set step = "$&s"
    destroy all
  end
  if $kind = 1
    set wait_one = $hi
  else
    set wait_zero = $hi
  end
end

let wait_one_ns = 1e9*$wait_one
let wait_zero_ns = 1e9*$wait_zero
echo "powerup_wait_one_ns = $&wait_one_ns"
echo "powerup_wait_zero_ns = $&wait_zero_ns"
let first_access_ns = 1e9*$first_access
echo "powerup_access_ns = $&first_access_ns"
echo "bracket_errors = $bracket_errors"
.endc
.end
