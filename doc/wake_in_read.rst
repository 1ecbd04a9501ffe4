Wake-up charge inside the first read
====================================

The first read after power-up, and the first after a standby long enough for the segments to leak,
missed the specification's 4.0 ns access at slow, and the read after it on the shortest cycle was
lost. Both were found at the figures of the pin timing table, by the ``powerup_read`` and
``standby_read`` benches (``signoff sim signoff/arisegrom.toml BENCH --corner slow``, X3 image,
schematic slice with the extracted strip, ss 1.08 V 0 C).

============== =============================================== ============= ====================
Bench          First read                                      Access        Read 2 of 4
============== =============================================== ============= ====================
powerup_read   supplies up in 1 us with RST_N low and CE high, 4.897 ns      lost (errors 1)
               first edge 0.4 ns after RST_N's release
standby_read   power-up with CE low, so every segment and the  4.351 ns      lost (errors 1)
               replica segment start at 0 V, CE 1175 ps ahead
============== =============================================== ============= ====================

The reads after the first came on the 6 ns cycle with 3 ns of clock high and the address at its
1649 ps setup. The lost read left DOUT at the first read's 1, so the bench judged read 2 on the strobe
of read 4.

Cause
-----

The wake-up charge started only when SEL_EN rose, and SEL_EN is the sequencer's latched CE. After
power-up it rose after RST_N's release, after standby after CE had passed the port buffer, the hold
delay cells and the latch, about 1.1 ns at slow. The charge then had to raise every select, charge
the replica segment from 0 V to READY's trip, drop the selects again and wait for their replica to
fall, all inside the read whose edge had already come. The first read's SAE came late enough that the
read was still in flight at the next edge, and that edge's read was never started. No bench had run
this case: the power-up search measured no access and ran one edge, and the first-read CE search
stood 3 us in standby, in which nothing leaks at 0 C and 25 C.

Fix
---

The timing block takes CE straight from its pin. PCH, the wake-up charge, is CE and not the release
and not READY and RST_N together, and a segment select is SEL_EN and its decode, or PCH. So the charge
starts as CE rises, while the clock is still low, and it runs through the whole of a reset with CE
high, so that after power-up every segment is already charged (First read after standby). The
replica select is SEL_EN or PCH, and READY's load NMOS follows CE.

The figures below are the first read's access in ``standby_read`` and ``powerup_read`` at slow, each
one run of the bench on the circuit named, and the standby current of ``column`` at fast.

======================================================================= ========= ========= ============
Circuit                                                                 standby   powerup   Standby
======================================================================= ========= ========= ============
Wake-up charge from SEL_EN (before the fix)                             4.351 ns  4.897 ns
PCH from CE as one complex gate, a stack of three 3 um PMOS             3.749 ns  2.804 ns
PCH as a NAND3 and an inverter, the release's own load lighter          3.477 ns  2.784 ns
The same with the NAND and the inverter wider                           3.386 ns            11.616 uA
PCH's pull-up stacked with one on CE's inverse, off in standby          3.541 ns  2.777 ns  11.587 uA
The stacking device on an inverter of its own (the circuit now)         3.489 ns            11.591 uA
======================================================================= ========= ========= ============

In copies of the ``standby_read`` deck that save the timing block's nodes, the first cut's PCH rose
0.37 ns after CE's inverse fell and fell 0.24 ns after READY rose, against 0.32 and 0.31 ns in the
circuit now. From CE's rise, the selects' far ends rose at 0.75 ns, READY at 1.56 ns, the replica
of the selects fell at 2.26 ns and the release came at 2.60 ns, about 1.4 ns after the edge. The
replica segment's charge, about 0.8 ns, is most of it, and it was left as it is, since it is what
stands for the real segments.

The stack cost the first read after standby 0.1 ns and saved 25 nA of standby current. It was kept,
because the standby row has the smaller share of room left (0.41 uA of 12 uA, against 0.51 ns of
4.0 ns). Before the fix, CI on a clean clone of 1019399 gave 11.54 uA, 51 nA less.

CI on a clean clone of fff43e0 gave the same 3.489 ns for ``standby_read`` and 3.078 ns for
``powerup_read`` at the power-up wait of 0.1 ns that the search then found, and SIGNOFF PASS. In that
run the X benches at slow and 0.96 V, which the stretch rows judge by their reads alone, all read
right, but their margins were up to 4.9 mV smaller than in CI on 1019399 (X8's SM0 17.2 mV against
21.7 mV), with the far wordline's window 0.02 ns shorter. That has not been traced.

The first-read CE lead that the search first gave at slow, 2.5 ns, missed its own promise by a hair.
The ``lead_read`` bench, which raises CE at that lead after a power-up with CE low and compares the
first read with the same word's ordinary read two cycles later, found it 10.24 ps behind, over the
10 ps that the search allows (one run at slow). The search had compared it with a separate run's
ordinary read, which was about 2 ps slower. It now reads the same word again in each run, as the
bench does, and gives 2.6 ns at slow, at which ``lead_read`` found 4.32 ps (and 1.41 ps at fast with
1.3 ns, 7.18 ps at tt with 1.6 ns).
