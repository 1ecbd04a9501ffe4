Pin timing
==========

The macro's pin timing is measured on transistors by three searches, each one ngspice deck that
bisects a single time with ``alterparam`` and ``reset`` and prints the figure it converged to.
``make characterise`` runs them at the corners below with ``timing/characterise.toml``, which lives
outside ``signoff/`` so that CI never runs it, and ``timing/table.py`` writes their figures into
``doc/datasheet/timing.csv``. Every source drives its pin through 100 ohm with 50 ps edges, as in
the slice benches, and every time is taken at 50% of VDD. The committed CSV comes from one
``signoff sim timing/characterise.toml BENCH --corner CORNER`` run of each bench at each corner,
as its run column says, tabulated by the same script. ``make characterise
CHARACTERISE_CORNERS=fast`` gave the same fast rows in 1544 s with two jobs. The committed CSV
is from a whole ``make characterise CHARACTERISE_JOBS=4`` at slow, fast and tt on the strapped strip,
with the sense latch clear that takes TAKEN (note: Sense latch clear racing its set) and the wider
DONE driver (note: Access after the wordline strap). Setup and hold came out as before. The clock
phase, cycle and power-up figures moved, and the cycle check at slow failed (Shortest cycle at slow,
below).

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
``timing_setup`` The sequencer as kit standard cells             One input moves at a swept offset from the
                 (schematic), with the buffers, lines and        only rising CLK edge, from -0.64 to 0.64 ns
                 predecoder that it drives in the slice          in seven steps (10 ps), for A0, A9 and CE,
                                                                 rising and falling
``timing_cycle`` The slice with the X6 image's extracted strip,  Clock high on a 7 ns cycle, 0.1 to 1.7 ns
                 three reads as in the X benches                 in four steps (0.1 ns). Clock low after a
                                                                 6 ns high phase, 0.2 to 3.4 ns in five
                                                                 steps (0.1 ns)
``powerup``      The same slice, every supply ramped from 0 V    Wait from the supplies reaching their level
                 over 1 us, RST_N held low until then            to the first rising CLK edge, 0 to 3.2 ns
                                                                 in five steps (0.1 ns), for a first 1-read
                                                                 and a first 0-read
================ ============================================== ===========================================

``timing_setup`` loads the sequencer with ``sequencer_loaded``, which ``timing/sequencer_loads.py``
builds from the same functions of ``netlist/make_slice.py`` that write the slice, so the loads
follow the slice. DONE and TAKEN are held low, so a read that starts stays in flight. A0 is seen
at YSEL1 (the column decode), A9 at RA6 (an input of the 3:8 predecoder, the most heavily
loaded kind) and CE at CLKG.

Criteria
--------

A setup run counts the change as taken when the output is at its new level, within 10% of the
rail, from 1.5 ns after CLK to the end of the run. A hold run counts it as ignored when the output
stays at its old level from CLK onwards. Where CLKG must stay low its window starts at CLK, so a
runt pulse fails both. Setup is the latest change that is taken and hold the earliest that is
ignored, each between the pins' 50% crossings, so a negative setup means that the change may come
after CLK.

A ``timing_cycle`` or ``powerup`` run passes when every read is right at the next rising edge (at
the end of the run for the last), each read strobes SAE before the next edge, and the read's
margin is at least 60 mV. The margins are taken as in the X benches, where SAE crosses 10% of VDD.
A first 0-read after power-up leaves DOUT at its reset level, so its strobe and its SM0 show it.
The decks find crossings and levels with ngspice's vector functions, interpolating between the
two samples around each strobe. In its 1.7 ns run at slow, ``timing_cycle`` gave SM1 158.7 mV
for the X6 victim, against 158.8 mV from ``xcase6`` with 2.9 ns of high in the whole sign-off run
of commit 735d47d.

Every search first runs its pass end (and ``timing_setup`` also its fail end) as a case with a
known answer. An end that answers wrongly is counted in ``bracket_errors`` and the table script
then refuses the bench's figures. The minimum cycle is not searched. It is the latest precharge
release after the rising edge at the shortest high phase, plus the shortest low phase less its own
delay from the falling CLK to the release, rounded up to 0.1 ns, and one more run checks it.

Results
-------

The table gives the datasheet's figures, each the worst of its bench's cases. The CSV also holds
every case and the runs' commands. Setup and hold come from the schematic sequencer, and the
other figures from the schematic slice with the extracted strip.

=========================================== ====== ======= ======= =======
Figure                                      Unit   slow    fast    tt
=========================================== ====== ======= ======= =======
A setup (``setup_a``)                       ps     -100    -50     -70
A hold (``hold_a``)                         ps     230     110     150
CE setup (``setup_ce``)                     ps     190     90      120
CE hold (``hold_ce``)                       ps     230     110     150
Clock high, shortest passed (``high_min``)  ns     0.3     0.2     0.2
Clock low, shortest (``low_min``)           ns     1.0     0.6     0.7
Cycle, shortest (``cycle_min``)             ns     6.3     3.0     4.0
Power-up wait (``powerup_wait``)            ns     0.1     0.4     0.3
=========================================== ====== ======= ======= =======

The input latches close when their gate signal rises, and that gate is one ``o21ai_1`` driving
all eleven latches, so it rises about 0.19 ns after CLK at slow (one run of the ``timing_setup``
deck with A0 moving 0.2 ns ahead of CLK, traced by hand). A rising A or CE is therefore still taken
up to 220 ps after CLK at slow and a falling one up to 100 ps, and the hold is the same time plus
one step of the search. A0 and A9 gave the same figures at every corner, so the latch and not the
decode load sets them. A negative setup does not mean that the address may come late in use.
The access time of the specification is measured with the address 1 ns ahead of CLK, and a late
address reaches the predecoder later.

CE falling is the exception. CLKG is CLK gated by the latched enable, so CE must be low 190 ps
before CLK at slow for CLKG to stay low, and must stay high 110 ps after CLK for a clean read.
Between the two, CLKG pulses or rises late.

On the earlier circuit, the paragraphs below, no clock high search failed. On the present one the
search at slow lost a read at 0.2 ns and passed 0.3 ns. The read latch holds a read that a short CLKG pulse has started, so
0.2 ns, the shortest high phase that the search tried, reads every word at every corner. A run
of the same deck by hand at slow with 0.1 ns of high lost all three reads (note: Reads lost to
short clock phases), so at slow the limit lies between the two. With 0.2 ns at slow the read
also changes, with the precharge release 0.57 ns later and SM1 187 mV instead of 159 mV, and we
have not traced why. At 0.3, 0.5 and 0.9 ns the read was the same as with 1.7 ns.

The precharge sets the shortest low phase, because it only runs once CLK is low and the read has
ended (note: Reads lost to short clock phases). With 1.0 ns at slow, SM1 is 72.8 mV. The
shortest cycle is set by the read itself, from the rising edge to the precharge release (6.12 ns
at slow with the 0.2 ns high phase, 5.55 ns with longer ones, 2.51 ns at fast and 3.46 ns at tt),
plus that low phase. The check run at that cycle read all three words at every corner, with
at least 174 mV of margin.

Shortest cycle at slow
----------------------

On the present circuit the check run at slow failed. With 0.3 ns of high and 6.0 ns of low (the
6.3 ns cycle that the rule gives from the 5.58 ns release and the 1.0 ns low phase), it lost one
of the three reads, while the other two kept 154.7 mV (``make characterise``, slice with the
extracted strip). The checks at fast (3.0 ns) and tt (4.0 ns) passed with 174.8 and 170.7 mV. The
cause is in the rule rather than the circuit. The 1.0 ns low phase is the shortest that still
reads, with SM1 at only 70 mV, so the precharge that the rule leaves after the release has almost
no slack, and a read that ends slightly differently loses the next one. The 6.3 ns figure at slow
is therefore not a valid minimum cycle. The rule needs a low phase with full margin (SM1 is back
to 155 mV at 1.8 ns), which would give about 7.1 ns. That change and its check have not been run,
so the item stays open in the pending list.

After power-up the victim's local segment has to charge before its first read, which sets the wait
at fast and tt (note: First read after power-up). At slow no search run failed, down to 0.1 ns.
The first 0-read passed at 0.1 ns, the shortest wait tried, at every corner, and its reference
sample INN was already at VREF at the edge, since it has the whole 1 us ramp to follow it.

What was not measured
---------------------

The address searches cover A0 and A9. The other address bits use the same latch cell and drive
either the column decode (A1, A2) or a predecoder input (A3 to A8), but they were not run. Setup
and hold were measured on the sequencer with the slice's loads and no wire load of their own on
CLK, A and CE, and not on the whole slice. The clock phases and the power-up wait were measured
on the X6 image only, which has the smallest SM1 of the nine X images at slow. No search was run
with mismatch, at the skewed corners (sf and fs) or below 1.08 V, and the output hold time after
the next edge and the reset pulse width were not measured.
