Arisegrom CE setup for a first read after standby that is as fast as an ordinary read
.include build/cases/xcase6/strip.inc
.include benches/slice_bench.inc
.include benches/solver.inc

* The state after a long standby, every segment and the replica segment at 0 V, is the state after a
* power-up with CE low (standby=1), since at slow and tt the segments take milliseconds to leak. Then CE
* rises lead ahead of the edge e2 and the X6 victim's 1-read (address 323, row 40) is the first read.
* With CE high from the start (standby=0), the edge e1 reads a 0 (address 65, row 8) and e2 the same
* 1-read is an ordinary one. In either case e3 reads a 0 (address 3, row 0) and e4 reads 323 again, an
* ordinary read of the same word in the same run. A moves 2 ns ahead of each edge, past its setup at
* every corner (source starts, 50 ps edges). e2 is far enough after e1 that CE never rises before e1
* with the longest lead.
.param lead=6.4n standby=1
.param e1=5n high=2.9n e2=15n e3={e2 + 7n} e4={e3 + 7n} tramp=200p tail=5n stimulus_end={e4 + tail}

vclk clk_src 0 pwl(0 0 {e1} 0 {e1 + 50p} {vdd} {e1 + high} {vdd} {e1 + high + 50p} 0
+ {e2} 0 {e2 + 50p} {vdd} {e2 + high} {vdd} {e2 + high + 50p} 0
+ {e3} 0 {e3 + 50p} {vdd} {e3 + high} {vdd} {e3 + high + 50p} 0
+ {e4} 0 {e4 + 50p} {vdd} {e4 + high} {vdd} {e4 + high + 50p} 0)
vce ce_src 0 pwl(0 0 {tramp} {vdd*(1 - standby)} {e2 - lead} {vdd*(1 - standby)} {e2 - lead + 50p} {vdd})
vrst rst_src 0 pwl(0 0 600p 0 650p {vdd})

va0 a0_src 0 pwl(0 0 {tramp} {vdd})
va1 a1_src 0 pwl(0 0 {e2 - 2n} 0 {e2 - 2n + 50p} {vdd})
va2 a2_src 0 pwl(0 0)
va3 a3_src 0 pwl(0 0)
va4 a4_src 0 pwl(0 0)
va5 a5_src 0 pwl(0 0)
va6 a6_src 0 pwl(0 0 {tramp} {vdd} {e3 - 2n} {vdd} {e3 - 2n + 50p} 0 {e4 - 2n} 0 {e4 - 2n + 50p} {vdd})
va7 a7_src 0 pwl(0 0)
va8 a8_src 0 pwl(0 0 {e2 - 2n} 0 {e2 - 2n + 50p} {vdd} {e3 - 2n} {vdd} {e3 - 2n + 50p} 0 {e4 - 2n} 0 {e4 - 2n + 50p} {vdd})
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

.save v(DOUT) v(VDD_LOGIC) v(xslice.sae) v(xslice.sa_in) v(xslice.sa_inn)

.control
* Each run takes the access of the 1-reads at e2 and e4, clock edge to DOUT at 50%. A run passes when
* every read is right, SAE strobes after e2, the first read's SM1 is at least 60 mV (taken as in the X
* benches, where SAE crosses 10% of VDD) and its access is at most 10 ps longer than that of the same
* word's ordinary read at e4. The lead of CE is bisected from 0 to 6.4 ns in six steps (0.1 ns), after
* two runs as cases with a known answer: CE high from the start, and CE low until the pass end.
* A let vector must not take a node's name: let dout would overwrite v(DOUT) for the next read.
set bracket_errors = 0
set ordinary = 0
set lo = 0
set hi = 6.4e-9
set first_access = 0
set step = -2
while $step < 6
  let x = ($lo + $hi)/2
  if $step < 0
    let x = $hi
  end
  set x = "$&x"
  let s = $step ge -1
  alterparam standby = $&s
  alterparam lead = $x
  reset
  tran 0.2n 34n

  let last = length(time) - 1
  let vd = v(VDD_LOGIC)[last]
  let thr = 0.1*vd
  let edge = 15e-9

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
  let margin = 1000*(dp + f*(di - dp))

  * DOUT's rise through VDD/2 after e2 and after e4, interpolated, against the clock's 50% point
  let errors = 0
  foreach k 2 4
    let edge = 15e-9 + ($k - 2)*7e-9
    let up = (time ge edge)*(v(DOUT) ge vd/2)
    let tu = vecmin(time + 1*(1 - up))
    let mu = time eq tu
    let tq = vecmax(time*(time lt tu))
    let mq = time eq tq
    let du = vecmax(v(DOUT)*mu)
    let dq = vecmax(v(DOUT)*mq)
    let a = tq + (vd/2 - dq)/(du - dq + 1e-12)*(tu - tq) - edge - 25e-12
    let errors = errors + (tu gt edge + 7e-9)
    if $k = 2
      let access = a
    else
      let again = a
    end
  end

  * DOUT before e3 and e4 and at the end: 1, 0, 1
  let m3 = time eq vecmin(time + 1*(time lt 22e-9 - 0.1e-9))
  let m4 = time eq vecmin(time + 1*(time lt 29e-9 - 0.1e-9))
  let errors = errors + (vecmax(v(DOUT)*m3) lt vd/2) + (vecmax(v(DOUT)*m4) gt vd/2) + (v(DOUT)[last] lt vd/2)
  let pass = (errors eq 0)*(lost eq 0)*(margin ge 60)*(access le again + 10e-12)
  echo "timing_first run: standby $&s lead $x errors $&errors lost $&lost sm1 $&margin access $&access ordinary $&again pass $&pass"

  if $step < 0
    if pass = 0
      let b = $bracket_errors + 1
      set bracket_errors = "$&b"
    end
    if $step = -1
      set first_access = "$&access"
      set ordinary = "$&again"
    end
  else
    if pass = 1
      set hi = $x
      set first_access = "$&access"
      set ordinary = "$&again"
    else
      set lo = $x
    end
  end
  let n = $step + 1
  set step = "$&n"
  destroy all
end

let setup_ps = 1e12*$hi
let ordinary_ns = 1e9*$ordinary
let first_ns = 1e9*$first_access
echo "setup_ce_first_ps = $&setup_ps"
echo "access_ordinary_ns = $&ordinary_ns"
echo "access_first_ns = $&first_ns"
echo "bracket_errors = $bracket_errors"
.endc
.end
