Reads lost to short clock phases
================================

Clock low
---------

In the clock low search of ``timing_cycle`` at slow, 1.08 V and 0 C, the victim's 1-read of the
X6 image came out 0 with 0.6 ns of clock low after a 6 ns high phase. SM1 was -38.7 mV, against
158.7 mV with 3.4 ns of low (``signoff sim timing/characterise.toml timing_cycle --corner slow``,
extracted strip in a schematic slice). With 0.8 and 0.9 ns the read was right but SM1 was 23.5 and
45.3 mV, and with 1.0 ns it was 72.8 mV.

Cause: the precharge only runs while CLK is low once the read has ended, because PRE_N is CLKG
when no read is in flight. The preceding 0-read leaves the extracted bitlines near 0.3 V, and
after a 6 ns high phase the precharge starts about 0.37 ns after CLK falls, so a short low phase
leaves the victim's bitline below its level at the next rising edge.

Fix: none in the circuit. The minimum clock low phase in the datasheet is the shortest one at which
every read keeps 60 mV of margin (Pin timing, Results), and the minimum cycle follows from it.

Clock high
----------

The clock high search of ``timing_cycle`` read every word down to 0.2 ns, its shortest step, at
every corner. One run of the same deck at slow with 0.1 ns of high and a 7 ns cycle, made by hand
outside the search, lost all three reads: SAE never rose after any of the edges.

Cause: not traced. A CLKG pulse that short may end before the read latch has been set, so no read
is held in flight.

Fix: none in the circuit. The datasheet gives 0.2 ns, the shortest high phase that was shown to
read, as the minimum.
