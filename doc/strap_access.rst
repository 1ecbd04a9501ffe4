Access after the wordline strap
===============================

Drawing the Metal4 strap over every wordline (Drawn strip, Wordline straps) raised each row's wire
from the 0.130 fF/um that the slice had assumed for a Metal1 line to the 0.254 fF/um of the
extracted strap, about 16 fF more a row, and the same on the replica row. Readback at slow 1.08 V
then gave an access of 4.005 ns, over the 4.0 ns limit (``signoff sim signoff/arisegrom.toml
readback --corner slow --at vdd=1.08``, schematic slice with the extracted strip; 3.958 ns before
the strap).

Cause
-----

We timed the read chain of xcase6 at slow 1.08 V in ngspice on the deck that ``signoff sim`` wrote,
with extra nodes saved. Times are from the clock edge of the 1-read.

=================================  =============  ==========
Event                              Before strap   With strap
=================================  =============  ==========
PRE_N far end (START) rises        398 ps         396 ps
WLP rises                          835 ps         833 ps
PCW rises                          1176 ps        1175 ps
read row's far wordline rises      1506 ps        1528 ps
replica far end rises              1559 ps        1579 ps
WLP falls (end of T_WL)            1996 ps        2035 ps
replica far end falls              2380 ps        2428 ps
DONE rises                         2652 ps        2707 ps
SAE rises                          3205 ps        3251 ps
DOUT rises                         3788 ps        3835 ps
=================================  =============  ==========

The heavier rows delay every wordline edge by about 20 ps, and the replica's rise and fall both
lie on the access path, so DONE came 55 ps later. The chain after DONE was unchanged. From the
replica's fall, DONE took 279 ps through the NOR of the replica and the timeout latch, whose
1.0 um series PMOS pulled up the next stage, and a 1.2 um inverter driving the sequencer's gate and
100 um of wire. That slow DONE edge also slowed the sequencer's SAE gate, 241 ps from DONE to its
output.

Fix
---

The DONE path in ``pulse_gen`` is widened: the series PMOS of the NOR to 2.0 um, its pull-downs to
0.6 um, the buffer to 1.0/0.5 um and the output inverter to 2.4/1.2 um. In the same run DONE came
46 ps earlier and SAE 77 ps earlier, and xcase6's access fell from 3.984 to 3.919 ns. Readback at
slow 1.08 V now gives 3.936 ns with no wrong read, and xcase6 at fast reads correctly at both
supplies (both ``signoff sim``, schematic slice with the extracted strip).

Two other changes were tried in the same way and dropped. A buf_4 in place of the buf_2 that
drives the SAE line's buf_16 loaded the sequencer's gate more than it sped the line, and made access
18 ps longer. Wider wordline drivers (5.6 and 7.2 um in place of 4 um) loaded each NAND3 more than
they sped the row, and made access 6 and 12 ps longer.
