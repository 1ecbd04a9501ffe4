Arisegrom sequencer setup and hold of A and CE against the rising CLK
.include build/timing/sequencer_loaded.sp
.include benches/solver.inc

* One input moves at edge + offset (source start), the others hold. A move_ parameter picks
* the input, and old_ gives its level before the move.
.param tramp=200p edge=3n slew=50p
.param offset=-1n
.param move_a0=1 move_a9=0 move_ce=0
.param old_a0=0 old_a9=0 old_ce=1

* supply and reset, rising together as in the slice benches
vvdd VDD 0 pwl(0 0 {tramp} {vdd})
vrst rst_src 0 pwl(0 0 600p 0 650p {vdd})

* clock, one rising edge, high to the end
vclk clk_src 0 pwl(0 0 {edge} 0 {edge + slew} {vdd})

* inputs under test
va0 a0_src 0 pwl(0 0 {tramp} {vdd*old_a0} {edge + offset} {vdd*old_a0} {edge + offset + slew} {vdd*(old_a0 + move_a0*(1 - 2*old_a0))})
va9 a9_src 0 pwl(0 0 {tramp} {vdd*old_a9} {edge + offset} {vdd*old_a9} {edge + offset + slew} {vdd*(old_a9 + move_a9*(1 - 2*old_a9))})
vce ce_src 0 pwl(0 0 {tramp} {vdd*old_ce} {edge + offset} {vdd*old_ce} {edge + offset + slew} {vdd*(old_ce + move_ce*(1 - 2*old_ce))})

* source impedance, as the slice benches drive the macro
rclk clk_src CLK 100
rrst rst_src RST_N 100
ra0 a0_src A0 100
ra9 a9_src A9 100
rce ce_src CE 100
ra1 A1 0 100
ra2 A2 0 100
ra3 A3 0 100
ra4 A4 0 100
ra5 A5 0 100
ra6 A6 0 100
ra7 A7 0 100
ra8 A8 0 100

* TAKEN stays low, so a read that starts stays in flight and the input latches stay shut; WLP and
* PCH, which the timing block drives, stay low, as they are during a read
rtaken taken 0 100
rwlp wlp 0 100
rpch pch 0 100

xdut CLK CE RST_N A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 taken wlp pch sel_en hold_out VDD 0 sequencer_loaded

.save v(CLK) v(A0) v(A9) v(CE) v(xdut.ysel_d1) v(xdut.ra6) v(sel_en) v(VDD)

.control
* A run takes the change when the output is at its new level (within 10% of the rail) from CLK to
* the end of the run, and ignores it when the output stays at its old level from CLK to the end.
* The read uses RA and YSEL as they stand at the edge: the row decode is static while CLK is low,
* and WLP, launched from the edge, picks the row. A SEL_EN that rises late or dips while CLK is
* high would start a read late or start one that was not asked for.
* Setup is the latest change that is taken, hold the earliest that is ignored, each against CLK at
* the pins' 50% crossings. Each is bisected in eight steps over 2.64 ns (10 ps) after two runs
* with a known answer: a change 2 ns ahead of CLK must be taken and one 0.64 ns after it must
* be ignored. An end that answers wrongly counts in bracket_errors and voids the case's figures.
* Every run narrows whichever interval it falls in, so where each change is either taken or
* ignored the setup runs already fix the hold and its search stops.
set bracket_errors = 0

* inputs 0 to 2 are A0, A9 and CE, seen at YSEL1, RA6 and SEL_EN; A0 feeds the column decode and
* A9 an input of the 3:8 predecoder, the most heavily loaded kind
foreach signal 0 1 2
  foreach rising 1 0
    let m0 = $signal eq 0
    let m9 = $signal eq 1
    let mce = $signal eq 2
    let o0 = m0*(1 - $rising)
    let o9 = m9*(1 - $rising)
    let oce = 1 - mce*$rising
    alterparam move_a0 = $&m0
    alterparam move_a9 = $&m9
    alterparam move_ce = $&mce
    alterparam old_a0 = $&o0
    alterparam old_a9 = $&o9
    alterparam old_ce = $&oce

    * search 0 runs the two ends, search 1 bisects setup and search 2 hold
    set setup_lo = -2.0e-9
    set setup_hi = 0.64e-9
    set hold_lo = -2.0e-9
    set hold_hi = 0.64e-9
    set setup_skew = 0
    set hold_skew = 0
    foreach search 0 1 2
      set steps = 8
      if $search = 0
        set steps = 2
      end
      set step = 0
      while $step < $steps
        * a hold interval already narrowed to 10 ps by the setup runs needs no more
        if $search = 2
          let width = $hold_hi - $hold_lo
          if width < 10.5e-12
            break
          end
        end
        let x = ($setup_lo + $setup_hi)/2
        if $search = 2
          let x = ($hold_lo + $hold_hi)/2
        end
        if $search = 0
          let x = -2.0e-9 + 2.64e-9*$step
        end
        set x = "$&x"
        alterparam offset = $x
        reset
        tran 5p 5e-9 0 5p

        let m0 = $signal eq 0
        let m9 = $signal eq 1
        let mce = $signal eq 2
        let last = length(time) - 1
        let vd = v(VDD)[last]
        let new = $rising
        let y = (v(xdut.ysel_d1)*m0 + v(xdut.ra6)*m9 + v(sel_en)*mce) / vd
        let t_clk = vecmin(time + 1*(v(CLK) lt vd/2))
        let pin = v(A0)*m0 + v(A9)*m9 + v(CE)*mce
        let moved = (pin gt vd/2)*new + (pin lt vd/2)*(1 - new)
        let t_pin = vecmin(time + 1*(1 - moved*(time gt 1e-9)))
        let skew = t_pin - t_clk

        * taken: at the new level from CLK
        let start = t_clk
        let inside = time ge start
        let low_end = vecmin(y + 10*(1 - inside))
        let high_end = vecmax(y*inside)
        let taken = (low_end gt 0.9)*new + (high_end lt 0.1)*(1 - new)

        * ignored: at the old level from CLK
        let start = t_clk
        let inside = time ge start
        let low_end = vecmin(y + 10*(1 - inside))
        let high_end = vecmax(y*inside)
        let ignored = (low_end gt 0.9)*(1 - new) + (high_end lt 0.1)*new
        echo "timing_setup run: signal $signal rising $rising search $search offset $x skew $&skew taken $&taken ignored $&ignored"

        if $search = 0
          let known = taken*(1 - ignored)
          if $step = 1
            let known = ignored*(1 - taken)
          end
          if known = 0
            let b = $bracket_errors + 1
            set bracket_errors = "$&b"
          end
          if $step = 0
            set setup_skew = "$&skew"
          else
            set hold_skew = "$&skew"
          end
        end
        * every run narrows whichever search's interval it falls in
        if $x > $setup_lo
          if $x < $setup_hi
            if taken = 1
              set setup_lo = $x
              set setup_skew = "$&skew"
            else
              set setup_hi = $x
            end
          end
        end
        if $x > $hold_lo
          if $x < $hold_hi
            if ignored = 1
              set hold_hi = $x
              set hold_skew = "$&skew"
            else
              set hold_lo = $x
            end
          end
        end
        let s = $step + 1
        set step = "$&s"
        destroy all
      end
    end

    let setup = -1e12*$setup_skew
    let hold = 1e12*$hold_skew
    set name = "a0"
    if $signal = 1
      set name = "a9"
    end
    if $signal = 2
      set name = "ce"
    end
    if $rising = 1
      set name = "{$name}_rise_ps"
    else
      set name = "{$name}_fall_ps"
    end
    echo "setup_$name = $&setup"
    echo "hold_$name = $&hold"
  end
end
echo "bracket_errors = $bracket_errors"
.endc
.end
