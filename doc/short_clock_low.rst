Read lost to a short clock low phase
====================================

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
