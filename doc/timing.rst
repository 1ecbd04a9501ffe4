Pin timing
==========

The macro's pin timing is measured on transistors by four searches, each one ngspice deck that
bisects a single time with ``alterparam`` and ``reset`` and prints the figure it converged to.
``make characterise`` runs them at the corners below with ``timing/characterise.toml``, which lives
outside ``signoff/`` so that CI never runs it, and ``timing/table.py`` writes their figures into
``doc/datasheet/timing.csv``. Every source drives its pin through 100 ohm with 50 ps edges, as in
the slice benches, and every time is taken at 50% of VDD.

The sequencer in every search is the one that the slice simulates: the final netlist of the stock
flow's routed block, with its port buffers, clock tree and hold-delay cells, and each routed net's
extracted capacitance as a lumped capacitor (``flow/routed_to_spice.py``, note: Sequencer).

======== ============================= ========
Corner   Process, supply, temperature  Passives
======== ============================= ========
slow     ss, 1.08 V, 0 C               wcs
fast     ff, 1.32 V, 105 C             bcs
tt       tt, 1.2 V, 25 C               typical
======== ============================= ========

Benches
-------

================ ============================================== ===========================================
Bench            Circuit                                        Search
================ ============================================== ===========================================
``timing_setup`` The routed sequencer, with the buffers,       One input moves at a swept offset from the
                 lines and predecoder that it drives in the     only rising CLK edge, from -2.0 to 0.64 ns
                 slice                                          in eight steps (10 ps), for A0, A9 and CE,
                                                                rising and falling
``timing_first`` The slice with the X6 image's extracted        CE's lead ahead of CLK from the leaked state,
                 strip: a power-up with CE low, which leaves    0 to 6.4 ns in six steps (0.1 ns), for the
                 every segment and the replica segment at       first read to be as fast as an ordinary one
                 0 V, then the victim's 1-read, a 0-read and
                 the 1-read again
``timing_cycle`` The same slice, three reads as in the X        Clock high on a 7 ns cycle, 0.1 to 1.7 ns
                 benches                                        in four steps (0.1 ns). Clock low after a
                                                                6 ns high phase, 0.2 to 3.4 ns in five
                                                                steps. The cycle with the shortest high
                                                                phase, 0.6 to 7 ns in six steps
``powerup``      The same slice, every supply ramped from 0 V   Wait from the supplies reaching their level
                 over 1 us, RST_N held low until then and CE    and RST_N's release to the first rising CLK
                 high                                           edge, 0 to 3.2 ns in five steps (0.1 ns),
                                                                for a first 1-read and a first 0-read
================ ============================================== ===========================================

``timing_setup`` loads the sequencer with ``sequencer_loaded``, which ``timing/sequencer_loads.py``
builds from the same functions of ``netlist/make_slice.py`` that write the slice, so the loads
follow the slice. It holds the sequencer, the SEL_EN and column select buffers with their lines,
and the predecoder with its lines. The timing block and the precharge line that it drives are
left out, so WLP and PCH are inputs, held low as they are during a read, and SEL_EN and HOLD
are outputs. TAKEN is held low, so a read that starts stays in flight. A0 is seen at YSEL1 (the
column decode), A9 at RA6 (an input of the 3:8 predecoder, the most heavily loaded kind) and CE
at SEL_EN, the latched enable as it leaves its buffer.

Criteria
--------

A setup run counts the change as taken when the output is at its new level, within 10% of the
rail, from CLK to the end of the run. The read uses RA and YSEL as they stand at the edge, since
the row decode is static while CLK is low and WLP, launched from the edge, picks the row, and a
SEL_EN that is still high at CLK starts a read. A hold run counts the change as ignored when the
output stays at its old level from CLK onwards. Setup is the latest change that is taken and hold
the earliest that is ignored, each between the pins' 50% crossings, so a negative hold means that
the input may change before CLK. The first cut of this search took a change that arrived 1.5 ns
after CLK, which is a latch capture and not a read, and its address setup was late by the whole
path from the pin to RA.

A ``timing_cycle`` or ``powerup`` run passes when every read is right at the next rising edge (at
the end of the run for the last), each read strobes SAE before the next edge, and the read's
margin is at least 60 mV. The margins are taken as in the X benches, where SAE crosses 10% of VDD.
A ``timing_cycle`` run must also find what the last read swung restored at the next edge: the
replica bitline and the read column's GBL within 10% of VDD, and the 0-read's segment within 10%
of VDD of its level before the first read. A first 0-read after power-up leaves DOUT at its reset
level, so its strobe and its SM0 show it. The decks find crossings and levels with ngspice's
vector functions, interpolating between the two samples around each strobe.

A ``timing_first`` run reads the victim's 1, then a 0 and then the same 1 again, an ordinary read of
the same word in the same run, and takes both 1-reads' access, from CLK to DOUT at 50%. A run with CE
low until its lead passes when every read is right, the first keeps 60 mV of SM1 and is no more than
10 ps slower than the ordinary one. The ``lead_read`` bench in CI judges the published lead the same
way. The address moves 2 ns ahead of each edge, past its setup at every corner. A ``powerup`` run of a 1-read
must also move DOUT within the specification's 4.0 ns, and the search prints that read's access at
the wait it found.

Every search first runs its pass end (and ``timing_setup`` also its fail end) as a case with a
known answer. An end that answers wrongly is counted in ``bracket_errors`` and the table script
then refuses the bench's figures. The shortest cycle is bisected directly, so the cycle that the
CSV gives is one at which all three reads passed, and ``cycle_check_errors``, ``cycle_check_lost``
and ``cycle_check_margin`` come from that run.

Results
-------

The committed CSV comes from the four searches of ``make characterise``. ``setup_a``, ``setup_ce``
and their holds come from ``signoff sim timing/characterise.toml timing_setup --corner slow,fast,tt
-j 3`` on the tree of commit e250cd0. They were kept in the table (``timing/table.py --keep
timing_setup``), because that search runs the sequencer with the predecoder and the lines it drives,
and neither they nor the gate loads on SEL_EN and the decode have changed since. The other figures
come from ``signoff sim timing/characterise.toml powerup --corner slow,fast,tt`` and ``signoff sim
timing/characterise.toml timing_cycle --corner slow,fast,tt -j 3`` on the tree of commit 04fad00, with
the wake-up charge from CE's pin, and from ``signoff sim timing/characterise.toml timing_first --corner
slow,fast,tt -j 3`` on the same circuit with the search that compares the first read with the same
word's ordinary read in its own run. An earlier form of that search compared it with a separate run's
ordinary read, which was about 2 ps slower at slow, and published 2.5 ns there, at which ``lead_read``
found the first read 10.24 ps behind the same word's ordinary read. Setup and hold come from the routed sequencer with the
slice's loads, and the other figures from the schematic slice with the extracted strip. The table
gives the datasheet's figures, each the worst of its bench's cases, and the CSV also holds every case
and the runs' commands.

============================================= ====== ======= ======= =======
Figure                                        Unit   slow    fast    tt
============================================= ====== ======= ======= =======
A setup (``setup_a``)                         ps     1649    824     1082
A hold (``hold_a``)                           ps     -61     -123    -92
CE setup (``setup_ce``)                       ps     1175    639     804
CE hold (``hold_ce``)                         ps     -53     -123    -92
CE lead for a full-speed first read after a   ps     2600    1300    1600
long standby (``setup_ce_first``)
Clock high, shortest passed (``high_min``)    ns     0.2     0.2     0.2
Clock low, shortest (``low_min``)             ns     1.0     2.4     2.0
Cycle, shortest (``cycle_min``)               ns     6.0     4.3     4.6
Power-up wait (``powerup_wait``)              ns     0.1     0.2     0.1
First 1-read's access at its shortest         ns     3.081   1.277   1.841
power-up wait (``powerup_access``)
============================================= ====== ======= ======= =======

The address setup is the path from the pin through the flow's port buffer and hold-delay cells and
the open latch to RA or YSEL at the edge, so it is long: 1.65 ns at slow for A0, which reaches the
column select through the decode and the YSEL buffers, and 1.15 ns for A9, which reaches RA6. The
holds are negative at every corner, because that path is longer than the clock's way to the latches'
gate: an address may change up to 61 ps before the edge at slow and still not be taken.

``setup_ce`` is the latest CE change that reaches SEL_EN by the edge. ``setup_ce_first`` is the lead
that a rising CE needs after a standby long enough for every segment and the replica segment to leak
to 0 V, for the first read to be as fast as an ordinary one: 2.6 ns at slow, 1.3 ns at fast and 1.6 ns
at tt. The wake-up charge starts as CE reaches the timing block from its pin and must have ended, with
the raised selects fallen again, by the edge (First read after standby). A shorter standby leaves the
replica above its trip, and the first read then needs no wake-up charge. With less lead the
first read still reads correctly, but later. At CE's setup, the ``standby_read`` bench (X3 image, four
reads on the shortest cycle, address at its setup) took 3.489 ns for the first read at slow,
1.552 ns at fast (1.32 V) and 2.122 ns at tt (1.2 V), each one run of ``signoff sim
signoff/arisegrom.toml standby_read`` at that corner and supply on the circuit of commit 04fad00 with
the figures of this table, every read right with at least 156 mV. The row ``standby_read_access`` holds
the slow figure to the specification's 4.0 ns in CI. With CE at the lead of the table, the
``lead_read`` bench found the first read 4.32 ps behind the same word's ordinary read two cycles
later at slow, 1.41 ps at fast (1.32 V) and 7.18 ps at tt (1.2 V), every read right with at least
154 mV, in one run at each corner; its row ``lead_read_slowdown`` holds the slow figure to 10 ps in CI.

The shortest high phase tried, 0.2 ns, read every word at every corner, because the read ends by
itself. The low-phase search runs after a 6 ns high phase with the address 2 ns ahead of each edge,
so a low phase under 2 ns moves the address while CLK is still high. The shortest cycle passed at
6.0 ns at slow (SM 159.9 mV in its check run), 4.3 ns at fast (162.3 mV) and 4.6 ns at tt
(162.1 mV), with no read lost. This cycle holds for a clock high phase as short as 0.2 ns, where the
whole read and its precharge fall in the low phase. With the clock high for half the cycle, as in the
X benches and readback, a 5 ns cycle reads correctly at slow.

At fast and tt the low phase and the cycle are set by the restore of the first 0-read's segment, which
must come back within 10% of VDD of its level before the first edge. That segment charges through its
NMOS select toward VDD - Vtn, and its restore in the low phase is in the slow tail of that charge, so a
few millivolts move the figure by a nanosecond. On the earlier circuit, where the wake-up charge
started only at RST_N's release, the same searches gave 2.3 and 4.1 ns at fast and 0.7 and 3.7 ns at
tt (tree of commit 48c784b). Two copies of the tt deck with a 1.8 ns low phase, one on each circuit
(trees of commits 36756d3 and 04fad00), showed why: the segment stood at 781.5 and 788.9 mV before the
first edge, and at 667.4 and 668.2 mV at the next edge, so the restore is the same and only its
reference rose by the 7 mV of a longer charge from power-up. The reads of every run were right with
at least 160 mV at tt. The table keeps the figures that the criterion gives on this circuit.

The power-up wait is the time from the supplies reaching their level, with RST_N released, to the
first rising edge. While RST_N is low with CE high every segment and the replica segment are held
charged, so the first read only waits for the raised selects to fall after the release. The search
passed 0.1 ns, its shortest step, at slow and tt, and 0.2 ns at fast, where a first 0-read failed
at 0.1 ns. A first 1-read at its shortest wait took 3.081 ns at slow, 1.277 ns at fast and 1.841 ns at
tt. At the published wait, with the three reads after it on the shortest cycle, the ``powerup_read``
bench (X3 image) took 3.078 ns at slow, 1.175 ns at fast (1.32 V) and 1.841 ns at tt (1.2 V) for the
first read, every read right with at least 157 mV, in one run at each corner as above. Its rows hold
the slow figures to the specification's access and margin in CI.

What was not measured
---------------------

The address searches cover A0 and A9. The other address bits use the same latch cell and drive
either the column decode (A1, A2) or a predecoder input (A3 to A8), but they were not run. Setup
and hold were measured on the sequencer with the slice's loads and no wire load of their own on
CLK, A and CE, and not on the whole slice. The SEL_EN line carries the predecoder's select gates
but not the timing block's and the replica select's gates. The clock phases, the cycle, the first
read's CE lead and the power-up wait were measured on the X6 image only, which has the smallest
SM1 of the nine X images at slow. No search was run with mismatch, at the skewed corners (sf and
fs) or below 1.08 V, and the output hold time after the next edge and the reset pulse width were
not measured.
