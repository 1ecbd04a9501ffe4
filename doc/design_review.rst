Design review
=============

The plan was reviewed before design work by reading and hand calculation, with only the
specification and the plan in hand. The table keeps what that review found, what we changed,
and which bench, test or run now covers each fault. A second reading of the plan later added
R11 to R13. No circuit was simulated for either review, so the numbers in the failing cases are
estimates that the first transistor cut replaced. R14 to R18 came from a review of the first
circuit, by reading its netlists and benches and re-running xcase4 and xcase6 at slow. R19 came from
the logic bench around the real-number model. R20 to R23 came from a review of the design with its
strip drawn and extracted, by reading its cells, slice, layout script, benches, model and notes and
running xcase6 at slow; they led to the faster read (note: Faster read).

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
     - A 1.00 um column pitch (0.82 um is the rules' least), a grounded Metal3 track between GBLs
       and a VSS track between LBLs, Cc/C of 0.10 a side at most.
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
       victim as its GBL plus the refill term. The model takes the refill from a block run of the
       extracted strip, and it turned out to be the largest drop of a 1-read, since a segment
       selected from 0 V is still charging from its GBL at the strobe (note: Real-number model).
     - Compiler report (``victim_load_ff``, ``refill_mv``) and its tests; ``model_agreement``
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
     - ``mismatch`` bench; ``make mismatch-long``, 200 samples outside CI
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
     - Short X and mismatch runs (three reads on the 5 ns cycle of the faster read, cut two thirds
       of a cycle after the last edge, only measured nodes saved), stand-ins for the unread
       wordline drivers and the quiet amplifiers, trapezoidal integration at reltol 2e-4 and a
       truncation factor of 10 for the read benches, circuit faults aimed at single-run rows, and
       the tests and the strip's sign-off run beside the macro's.
     - CI wall time and the summed ngspice analysis time, both printed by the CI script;
       ``make reference`` against the full slice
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
       trips now agree within 1 mV (note: Sense offset in the mismatch margin). The strobe now
       lasts until the output latch has captured (R14).
     - ``mismatch`` bench (``offset_mv``, ``margin_mv``); ``sense_history`` bench (``history_mv``);
       ``make mismatch-long`` (200 samples, R7)
   * - R13
     - A NAND output latch is forced when both StrongARM outputs return high, so a 0 just read
       turns into a 1 for the whole low phase and through standby.
     - DOUT does not hold
     - A NOR latch after the skewed inverters, cleared to 0 by RST_N. Readback checks each word just
       before the next rising edge and through one CE-low cycle.
     - ``readback`` errors
   * - R14
     - Slow, 1.08 V, 2.9 ns of clock high. SAE was CLKG and DONE, so it fell with CLK; DOUT crossed
       about 50 ps before the amplifier's reset reached the output latch, while the precharge was
       already lifting SA_IN. Near a 60 mV input, or with extracted wires, the read is lost.
     - Blocks slow reads after extraction and the low-supply stretch
     - The read ends by itself. A read latch holds precharge off and the input latches shut from
       CLKG until the output latch reports TAKEN, and SAE rises with DONE and falls with TAKEN,
       whatever CLK does (note: Read ended by the clock). The X benches moved to a 7 ns cycle.
     - ``capture_ns`` of every X bench and of the crossings; ``xshort`` with 1.8 ns of clock high
       (rows ``short_clock_reads`` and ``short_clock_capture``); the sequencer's agreement test
   * - R15
     - A cell took half a drain shared with the next row, so a via on that drain programs both
       cells and a 1 beside a 0 reads 0 on silicon, which a schematic with a drain node a cell
       never shows.
     - Wrong data on silicon
     - Rows are drawn in mirrored pairs that share sources, never drains, so every drain via is
       one cell's (note: Drawn strip). Junction areas follow the drawn cell.
     - LVS of all twelve drawn strips against the compiler's netlists in ``signoff/strip.toml``,
       and its planted fault (the via map read from the wrong row of each pair)
   * - R16
     - The compiler's element table (0.5 ns, 3 fF selected, 9 fF of GBL) predicted swings that
       the circuit never had, so the band and the dummies moved no figure.
     - The technique does nothing
     - The table was refitted once from the extracted strip and the ``element_fit`` bench, each
       value with its run (note: Element table refit and VOFF). The compiler now also reads the
       model's values fitted at slow (``make element-table``), reports each column's predicted
       worst margin, and fails an image with a column under 75 mV. Its segmentation and dummies
       still follow the refitted table.
     - ``model_agreement`` at every corner; ``tests/test_model.py`` (the compile check, Python
       against SystemVerilog)
   * - R17
     - The shield did not fit the planned 0.8 um pitch, and the slice's wires were estimated at
       0.1 fF/um and lacked WLP, DONE and the PCW climbs.
     - Margin and access optimistic
     - The strip is drawn at a 1.00 um column pitch with a grounded Metal3 shield between GBLs;
       the extracted strip replaces its estimates; the slice's other wires take the kit's Magic
       values at the drawn spacing (note: Wire loads of the slice). VOFF was set once from the
       extracted slow margins and access. Each wordline and segment select is strapped on Metal4,
       and the slice's rows take the strap's extracted 0.254 fF/um; DONE's driver was widened to
       win back the access that the strap cost (note: Access after the wordline strap).
     - ``coupling`` row of ``signoff/strip.toml`` (0.004 a side); the X rows on the extracted strip
   * - R18
     - Standby was averaged 25 to 35 ns after CE fell, before the floating local lines settle, and
       an image heavy in dummies was never run.
     - Standby optimistic
     - The column bench takes standby in the sixth microsecond after CE falls, with the current
       settled, and a second column bench runs X7, whose 112 columns each carry a dummy.
     - ``column`` (``standby_leakage``) and ``column_dummies`` (row ``standby_dummies``)
   * - R19
     - The sense latch was cleared while DONE was low. A read that outlasts the clock's high phase
       ends with TAKEN, which drops PRE_N and then DONE, so the clear raced the set; the slice
       won by a few gate delays that nothing checked.
     - A read repeated or lost
     - The latch is cleared only while DONE and TAKEN are both low (note: Sense latch clear
       racing its set). Found by the logic bench around the model, where DONE falls with PRE_N.
     - ``logic_bench``; ``tests/test_logic.py`` keeps the old clear as a case that must fail
   * - R20
     - Fast, 1.32 V, 105 C: the first read after CE has been low for microseconds, with CE and A
       at the published setup. Every segment has leaked to 0 V, its select rises after the
       precharge release, and the segment charges from the floating bitline during the read
       (SM1 -19 mV in the power-up runs at fast).
     - Wrong data at the published timing
     - A replica segment, eight times the heaviest and behind a replica select line loaded like
       the farthest one, leaks in standby with the real segments. Once it has fallen through its
       trip (READY low), every select is raised in the precharge phase (PCH) and the timing block
       holds the release until the replica has charged again and a replica of the raised selects
       has fallen. Between reads only the addressed segment is selected, and its select follows
       the address while CLK is low. The address and enable setups are taken at the clock edge.
     - ``first_read`` bench (row ``first_read_margin`` at fast and tt); the X benches, whose
       victim segment starts at 0 V; ``mismatch`` at slow, whose first read after power-up waits
       for READY on each of the 40 samples
   * - R21
     - Access and pin timing came from the 47-cell synthesis netlist of the sequencer with no
       wire, while the routed block has port buffers, a clock tree and hold-delay cells.
     - Access and pin timing optimistic
     - The access path leaves the sequencer: the timing block gates the clock and drives PRE_N,
       WLP and SAE itself. The slice simulates the routed sequencer, with each routed net's
       capacitance from the flow's extraction (note: Sequencer). HOLD is bounded in the flow's
       constraints. The pin timing searches run on the routed sequencer and take an input at the
       edge, where the read uses it (note: Pin timing).
     - ``readback`` and X access on the routed sequencer; ``make characterise``
   * - R22
     - The model's SM1 base and SM0 window were fitted to slice runs of the X6 plan and compared
       with the slice at X6, so the agreement tested only about 9 mV of coupling and refill.
     - Model weaker than reported
     - Fit from block runs only, compare on the model's worst X image and on the compiler's worst
       column of the default image (note: Real-number model).
     - ``model`` bench (``error_mv``)
   * - R23
     - Slow, 1.08 V: access 3.936 ns against 4.0 and read power 1.186 mW against 1.2, each inside
       its own accounting error, because the read was serial (clock gate, PRE_N far end, pulse,
       wordline, window, replica fall, DONE, sequencer gate, SAE, output latch).
     - No margin on two rows
     - The faster read: static segment decode, the pulse launched from the gated clock beside the
       precharge release, SAE from a replica bitline through a local driver, the output latch's
       pulses on DOUT, VOFF re-centred, and read power scaled from what the macro repeats
       (note: Faster read).
     - ``readback`` access at slow (rows ``access_time`` and ``access_stretch``); ``column``
       read power with PA, PB, the selects and DOUT moving on every read
   * - R25
     - Slow: the first read after power-up or a leaked standby took 4.9 ns, and the next read on
       the 6 ns cycle was lost.
     - Access, data
     - Wake-up charge from the CE pin, held through reset.
     - ``powerup_read``, ``standby_read``, ``lead_read``
