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
``timing_first`` The slice with the X6 image's extracted        CE's lead ahead of CLK after 3 us of standby,
                 strip: a 0-read, 3 us with the clock stopped   0 to 6.4 ns in six steps (0.1 ns), for the
                 low, then the victim's 1-read                  first read to be as fast as an ordinary one
``timing_cycle`` The same slice, three reads as in the X        Clock high on a 7 ns cycle, 0.1 to 1.7 ns
                 benches                                        in four steps (0.1 ns). Clock low after a
                                                                6 ns high phase, 0.2 to 3.4 ns in five
                                                                steps. The cycle with the shortest high
                                                                phase, 0.6 to 7 ns in six steps
``powerup``      The same slice, every supply ramped from 0 V   Wait from the supplies reaching their level
                 over 1 us, RST_N held low until then           to the first rising CLK edge, 0 to 3.2 ns
                                                                in five steps (0.1 ns), for a first 1-read
                                                                and a first 0-read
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

A ``timing_first`` run first keeps CE high through the 3 us and takes the ordinary read's access,
from CLK to DOUT at 50%. A run with CE low through the 3 us passes when its 1-read is right, keeps
60 mV of SM1 and is no more than 10 ps slower than the ordinary read.

Every search first runs its pass end (and ``timing_setup`` also its fail end) as a case with a
known answer. An end that answers wrongly is counted in ``bracket_errors`` and the table script
then refuses the bench's figures. The shortest cycle is bisected directly, so the cycle that the
CSV gives is one at which all three reads passed, and ``cycle_check_errors``, ``cycle_check_lost``
and ``cycle_check_margin`` come from that run.

Results
-------

The committed CSV comes from ``make characterise CHARACTERISE_JOBS=3`` on commit f6c023f,
except the ``timing_first`` rows, which come from ``signoff sim timing/characterise.toml
timing_first --corner slow,fast,tt -j 3`` on commit 32c1007. In the first run the deck's
reference read took the standby and the searched runs kept CE high, so its figures were thrown
away. Setup and hold come from the schematic sequencer, and the other figures from the schematic
slice with the extracted strip. The table gives the datasheet's figures, each the worst of its
bench's cases, and the CSV also holds every case and the runs' commands.

============================================= ====== ======= ======= =======
Figure                                        Unit   slow    fast    tt
============================================= ====== ======= ======= =======
A setup (``setup_a``)                         ps     -80     -30     -50
A hold (``hold_a``)                           ps     190     80      120
CE setup (``setup_ce``)                       ps     440     220     290
CE hold (``hold_ce``)                         ps     190     80      110
CE setup for a full-speed first read          ps     3500    1200    1100
(``setup_ce_first``)
Clock high, shortest passed (``high_min``)    ns     0.2     0.2     0.2
Clock low, shortest (``low_min``)             ns     1.6     0.8     1.0
Cycle, shortest (``cycle_min``)               ns     7.0     2.8     4.0
Power-up wait (``powerup_wait``)              ns     0.8     1.0     1.2
============================================= ====== ======= ======= =======

The input latches are open while CLK is low and close at its rising edge, through the gate that
also holds them shut while a read is in flight. A rising A or CE is still taken up to 180 ps
after CLK at slow and a falling A up to 80 ps, and the hold is the same time plus one step of
the search. A0 and A9 gave the same figures at every corner, so the latch and not the decode
load sets them. A negative setup does not mean that the address may come late in use. The access
time of the specification is measured with the address 1 ns ahead of CLK, and a late address
reaches the predecoder later.

The CE figures mean different things. ``setup_ce`` is the latest CE change that the enable latch
takes, and it is set by a falling CE: CE must be low 440 ps before CLK at slow for SEL_EN to be low
at the edge, since the change has to pass the open latch and the SEL_EN buffer first. A rising CE
is taken up to 180 ps after CLK, and a late rise only delays the read, because CLK is still high
when SEL_EN rises. ``setup_ce_first`` is the lead that a rising CE needs after standby for the
first read to be as fast as an ordinary read. With less lead the first read still starts, but
later, and at fast it can read wrong (First read after standby). At fast a lead of 1.1 ns kept 80.1
mV of SM1 but was 12 ps slower than the ordinary read (1.006 ns), and 0.8 ns read the victim's 1 as
0. At slow the first read was 145 ps slower with 3.2 ns of lead. READY comes about 2.7 ns after
SEL_EN there, and until then the release waits for HOLD, which comes later than the gated clock
(First read after standby).

The shortest high phase tried, 0.2 ns, read every word at every corner. The precharge sets the
shortest low phase, because it only starts once CLK is low and the read has ended. At the shortest
low phase that passed at slow (1.6 ns), what the last read had swung was back within 83 mV of its
target at the next edge, and 1.5 ns failed. At slow the shortest cycle is not the read plus that
low phase. The read ends 4.59 ns after the edge there (START falling), and a 6.9 ns cycle lost one
of the three reads while the lines were restored within 4 mV and the reads that strobed kept 175
mV, so something other than the precharge sets the slow cycle. It has not been traced. The search
passed 7.0 ns at slow (175.6 mV), 2.8 ns at fast (138.5 mV) and 4.0 ns at tt (145.4 mV).

After power-up every segment starts at 0 V, so the first read after power-up meets the case of the
first read after standby, and it now sets the power-up wait at every corner. A first 1-read
needed 1.0 ns at fast (SM1 73.2 mV, 42.2 mV with 0.9 ns), 0.8 ns at slow (61.4 mV, 34.4 mV with
0.7 ns) and 1.2 ns at tt (72.3 mV, 46.0 mV with 1.1 ns). Before the re-timed read the waits were
0.4, 0.1 and 0.3 ns (note: First read after power-up). The first 0-read passed at 0.1 ns, the
shortest wait tried, at every corner.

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
