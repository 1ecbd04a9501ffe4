Design review
=============

The plan was reviewed before design work by reading and hand calculation, with only the
specification and the plan in hand. The table keeps what that review found, what we changed,
and which bench, test or run now covers each fault. A second reading of the plan later added
R11 to R13. No circuit was simulated for either review, so the numbers in the failing cases are
estimates that the first transistor cut replaced.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow, 1.08 V, far-column 0-read. SAE timed from the pulse generator leaves the far cell only
       about 0.1 ns of a 0.5 ns pulse, and the 0 reads as 1.
     - Blocks every read row
     - A replica wordline, driven and loaded like a real one, times the pulse from its far end, and
       DONE waits for its fall. The strip sits at the far end of the wordlines.
     - ``window_ns`` of every X bench (far wordline on-time before SAE)
   * - R2
     - StrongARM kickback lands on the bitline but not on a stiff VREF, costing SM1 about 28 mV per
       um of input width. Margins read at SAE 50% see none of it.
     - Blocks margin rows
     - INN sits on a replica gate and a MIM capacitor matched to the bitline, sampled from VREF and
       opened at SAE. VREF carries all 16 amplifiers in the slice. Margins are read at SAE 10% and
       the decision is judged on DOUT.
     - X benches with 16 amplifiers on VREF; ``sense_offset`` bench (offset and kick in both orders)
   * - R3
     - At a 0.51 um pitch Metal3 GBLs couple about 5 fF a side, so the X8 drop is about 225 mV and
       SM1 goes negative.
     - Blocks X8
     - 0.8 um column pitch, a grounded Metal3 track between GBLs and a VSS track between LBLs,
       Cc/C of 0.10 a side at most.
     - The strip configuration's coupling row on the extracted X8 strip
   * - R4
     - Aggressors are never selected, so they lack 3 fF of mux and sense load and swing about 1.39
       times the heaviest selected 0-read. A band on one capacitance never places a dummy.
     - Costs about 30 mV of SM1
     - The compiler's band is on swing, heaviest selected against lightest unselected, with
       coupling. Dummies lift light columns. VOFF is centred on V0min and the largest drop.
     - Compiler tests with unequal columns in both orders; ``aggressor_mv`` of the X benches
   * - R5
     - A switched victim segment sits at VDD - Vtn behind a switch at cut-off, so every victim is the
       bare GBL. Aggressor local lines pulling the victim's segment are refilled from its GBL.
     - Costs margin
     - Continuous columns are strapped to the GBL with no switch. The compiler carries a segmented
       victim as its GBL plus the refill term.
     - Compiler report (``victim_load_ff``, ``refill_mv``) and its tests
   * - R6
     - With a NAND output latch both StrongARM outputs near the NAND threshold glitch DOUT, and an X
       case that reads only 1s passes with a dead sense path.
     - Rows pass untested
     - Skewed inverters into the latch, RST_N clears DOUT to 0, every X bench resets and reads a 0
       before each 1.
     - X and readback benches; the planted fault that stalls the sense amplifier
   * - R7
     - A mismatch sample chosen by nominal margin may land where SM1 barely moves, and a budget of
       exactly 0.25 fails half the time with 40 samples.
     - Puts mismatch rows at risk
     - A mismatch image of its own, 0.3 um cells, a 2 um input pair, a design target of 0.18.
     - ``mismatch`` bench; a 200-sample run outside CI, not run yet
   * - R8
     - The slice carried a fraction of the PRE_N, SAE and YSEL loads, so access read optimistic and
       START did not wait for the far precharge device.
     - Access optimistic
     - Every control line carries its whole load with estimated wire. START returns from the far end
       of PRE_N.
     - ``readback`` access_ns
   * - R9
     - Quiet outer neighbours understate each aggressor's swing by about 40 mV.
     - Costs margin
     - The strip holds an outer neighbour column on each side, programmed like an aggressor.
     - ``aggressor_mv`` of the X benches
   * - R10
     - 90 X runs, mismatch, readback and fault reruns come to about 260 CPU-minutes.
     - Costs CI time
     - Short X and mismatch runs (three reads on a 4.5 ns cycle, only measured nodes saved),
       stand-ins for the unread wordline drivers and the quiet amplifiers, trapezoidal integration
       at reltol 2e-4 for the read benches, circuit faults aimed at single-run rows.
     - CI wall time printed by the CI script; ``make reference`` against the full slice
   * - R11
     - A victim segment left floating by standby leaks to 0 V. Selected 1 ns before the edge it
       recharges through its switch and steals about 30 mV from the victim's GBL, while the X
       benches read the victim at a row whose segment was already charged.
     - Overstates SM1
     - The X and mismatch benches start the victim's segment at 0 V and read another segment just
       before the measured 1-read.
     - X and mismatch benches (floating-segment start)
   * - R12
     - The mismatch margin is taken at the amplifier's inputs, where the amplifier's own offset
       never shows, so sigma leaves out the sense path.
     - Overstates the mismatch margin
     - Each sample's margin is min(SM0 + offset, SM1 - offset), with the offset from a trip search
       on the bit path after a 0-read on the 4.5 ns cycle, run with the sample's seed. The trip
       had kept the previous decision, through a strobe too short for the output latch (R14) and
       a slow latch at slow, 1.08 V, 0 C. The latch was widened to 2 um and 1.2 um, and the four
       trips now agree within 0.9 mV (note: Sense offset in the mismatch margin).
     - ``mismatch`` bench (``offset_mv``, ``margin_mv``); ``sense_history`` bench (``history_mv``);
       the short strobe is listed as ``sense_lost_read``
   * - R13
     - A NAND output latch is forced when both StrongARM outputs return high, so a 0 just read
       turns into a 1 for the whole low phase and through standby.
     - DOUT does not hold
     - A NOR latch after the skewed inverters, cleared to 0 by RST_N. Readback checks each word just
       before the next rising edge and through one CE-low cycle.
     - ``readback`` errors
