First read after standby
========================

Between reads only the addressed segment of each column is selected, through a select that follows
the address while CLK is low, so it charges from its precharged GBL in the precharge phase. The other
segments float. When CE has been low for a few microseconds, SEL_EN is low, every select is off and
each segment floats. Leakage through its 0 cells then takes it to 0 V, in about 2 us at fast, 1.32 V
and 105 C. A first read after CE rises would find its segment empty and fill it from the floating
bitline during the read, which costs SM1 (design review R20).

The timing block answers this with a replica segment and a wake-up charge.

- A replica select line (``rss``), loaded like the farthest real one, drives both devices of a switch
  pair onto a replica segment (``rseg``) with eight times the cells and wire of the heaviest real
  segment, charged from its own precharged line (``rgbl``). SEL_EN or the wake-up charge raises it.
  While CE is low the replica leaks with the real segments.
- READY comes from ``rseg`` through a detector with a PMOS input, so its trips follow VDD - Vt like
  the replica's top. With CE high a load NMOS sets the wake trip at about half that top (0.30 V at
  ss 1.08 V 0 C, 0.58 V at ff 1.32 V 105 C). With CE low only a weak keeper holds READY, so in
  standby READY falls once the replica has leaked about an eighth below its top (0.50 V at ss, 0.87 V
  at ff), and then nothing in the detector draws current. While READY is low the clock gate and the
  hold path of the timing block stay shut.
- PCH raises every segment select and the replica's. It is CE, taken straight from its pin, and not
  the release, and not READY and RST_N together. So the wake-up charge starts as CE rises, while the
  clock is still low and about 1.1 ns at slow before the sequencer's latch raises SEL_EN, and ends
  when READY rises. While RST_N is low with CE high it runs throughout, so after a power-up or a reset
  every segment is charged when the first read comes.
- When PCH falls, a replica of the selects that it raised (``pss``, with its far end ``pssf`` back in
  the timing block) must also have fallen before the release, because an unaddressed segment still on
  its GBL when the precharge lets go takes charge from the floating GBL during the read.

A segment select is thus SEL_EN and its segment's decode, or PCH. In a run of reads READY stays high
and PCH low, so the wake-up charge costs nothing. A gap in CE short enough that the replica stays above
its standby trip leaves the real segments above that level too, since they leak no faster, and the
addressed one then charges through its select in the precharge phase.

A read whose edge comes before the wake-up charge has ended waits for it, so a first read after a long
standby is as fast as any other only if CE rises the first-read lead of the pin timing table ahead of
the edge. The ``lead_read`` bench holds such a first read at slow, with CE at that lead, to within
10 ps of the access of the same word's ordinary read two cycles later. With CE at its plain setup the
first read is later, and the ``standby_read`` bench holds it to the specification's 4.0 ns at slow. After a power-up the read after the end of reset waits only for the
raised selects to fall, which the ``powerup_read`` bench holds to the same limit (Wake-up charge
inside the first read).

The bench
---------

``first_read`` runs the slice with the extracted X6 strip, whose victim column 123 holds 127 zeros.
Its plan reads the victim's 1 at row 40, column 3, in segment 2.

======================== ==========================================================================
Step                     Inputs
======================== ==========================================================================
Reset and an ordinary    RST_N released at 0.6 ns, a 0-read of address 65 (row 8, column 1) at
read                     5 ns, so DOUT stays low and the first read moves it
Standby                  CLK stops low, CE falls 6 ns after that edge and stays low for 3 us
First read               CE rises and A moves to 323 (row 40, column 3) at the datasheet's CE and
                         A setups before the next rising edge
======================== ==========================================================================

The victim's segment is not set by an ``.ic``; it starts wherever the ordinary read leaves it and
leaks through the 3 us. The setups come from ``doc/datasheet/timing.csv`` through
``benches/first_read_stimulus.py``, which writes ``build/cases/xcase6/first_read.inc`` with each
characterised corner's values and picks them by the run's supply (a supply that no corner has
leaves CE low, so the run has no first read and fails). The deck prints ``first_read_margin_mv``
(SM1 where SAE crosses 10% of VDD, as in the X benches), ``errors`` (DOUT after the ordinary read,
at the end of standby and after the first read), ``first_read_access_ns`` and the victim segment's
level at the end of standby and at the precharge release (START rising). Gear carries the standby
with steps of at most 20 ns, and a run takes about a minute at fast.

Results
-------

The figures below come from the ``first_read`` runs of CI's ``signoff run signoff/arisegrom.toml`` on a
clean clone of commit fff43e0, whose pin timing table gives CE 639 ps and A 824 ps at fast and CE 804 ps
and A 1082 ps at tt (Pin timing). The slice is the schematic with the extracted strip and the routed
sequencer.

=========================================== ============ ============
Figure                                      fast         tt
=========================================== ============ ============
``first_read_margin_mv`` (SM1)              157.0 mV     163.4 mV
``errors``                                  0            0
``first_read_access_ns``                    1.565 ns     1.362 ns
Victim segment at the end of standby        12.4 mV      644.3 mV
Victim segment at the precharge release     914.3 mV     660.8 mV
=========================================== ============ ============

At fast the victim's segment has leaked to near 0 V, the wake-up charge runs from CE's rise, and the
first read comes 0.6 ns later than an ordinary one (0.96 ns at fast). At tt the segment has hardly
leaked in 3 us at 25 C.

The same CI run gave, at slow 1.08 V on the X3 image, 3.489 ns of access for the first read after
standby from fully leaked segments with CE at its 1175 ps setup (``standby_read``) and 3.078 ns for the
first read after power-up at the 0.1 ns wait (``powerup_read``), each followed by three reads on the
6 ns cycle, with no wrong read and at least 157.0 mV of margin.

Attempts
--------

On the first cut of the parallel read every select was raised in every precharge phase and READY
held the clock gate, but the first read still failed at fast (-306 mV) and at tt (-228 mV). The pin
timing then published came from the synthesis netlist of the sequencer and took an address that
reached RA 1.5 ns after CLK, while on the routed sequencer the address needs about 1.06 ns at slow
from its pin to RA, so the first read decoded the previous row. The address and enable setups are
now taken at the clock edge (Pin timing).

With PCH only after standby, the following runs of ``first_read`` at fast used a provisional setup
table (CE 500 ps and A 800 ps at fast, CE 700 ps and A 1100 ps at tt) while the searches ran.

============================================================  =========  ==================
Circuit                                                       SM1 fast   Segment at release
============================================================  =========  ==================
VOFF 0.155 V, replica on both switch devices                  22.0 mV    846 mV
Replica on one switch device                                  56.1 mV    866 mV
Replica segment wire 96 fF instead of 32 fF                   53.3 mV    864 mV
VOFF 0.18 V, replica on both switch devices                   47.0 mV    846 mV
Release also waits for ``pssf`` (the circuit above), VOFF     154.0 mV   898 mV
0.155 V
============================================================  =========  ==================

A copy of the first of these decks that saves the timing block's nodes showed why. READY rose 0.7 ns
after SEL_EN, PCH fell with it, and the release followed 0.1 ns later, while the unaddressed selects
were still at VDD and fell only 0.1 to 0.2 ns after the release. The victim's GBL, still 40 mV short
of VDD from charging eight segments, then gave charge to the segments that were still on, and stood
at 1.22 V at SAE against 1.165 V on INN. Waiting for the segments to charge longer did not help, since
the segment was already near the level to which its NMOS switch can take it. Waiting for the raised
selects to fall did.

The READY detector under mismatch
---------------------------------

The detector was first an inverter on ``rseg`` with a weak, long PMOS pull-up, tripping at 0.43 V at
ss and 0.31 V at ff in DC. In CI on a clean clone of 1ed49ee, two of the forty mismatch samples at
slow (4 and 16) lost their second read, so signoff had no value for the mismatch rows. A copy of
sample 4's deck that saves the timing block's nodes showed READY rising only at 6.0 ns, 4 ns after
SEL_EN, with ``rseg`` at 0.49 V. The replica charges through an NMOS toward VDD - Vtn, about 0.6 V
at ss 0 C, and spends nanoseconds in its last 100 mV. An NMOS-input trip sits near Vtn, in that tail,
and under mismatch and a slow ramp it came later still. The first read of the sample then ended
after the second clock edge, and the second read was merged into it.

The input is now a PMOS, whose trip is set by the ratio against its load and moves with VDD - Vt.
The trips above come from DC sweeps of the detector alone at ss, tt and ff with six mismatch samples
each (spread within 6 mV), run while sizing it. With it, the forty samples of ``signoff sim
signoff/arisegrom.toml mismatch --corner slow`` (schematic slice with the extracted strip) made no
errors, took the first read's TAKEN at 7.07 to 7.18 ns and gave an access of 2.18 to 2.28 ns, and
``first_read`` gave 157.6 mV at fast and 163.4 mV at tt.

The clock stopped with CE high
------------------------------

With CE high the replica segment stays on ``rgbl`` and READY stays high, so a segment that is not
addressed while the clock is stopped leaks without a wake-up charge, and a read of it charges it
through its select only in the time that the address setup leaves. A copy of the ``first_read`` deck
at fast with CE held high through the 3 us, on the provisional table above (A 800 ps), read the
victim's 1 correctly with 60.8 mV of SM1, against about 181 mV for an ordinary read at fast; the
segment was at 579 mV at the release. No row covers this case, and it is on the pending list.
