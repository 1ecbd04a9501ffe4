Read ended by the clock
=======================

The first sequencer fired SAE as CLKG and DONE, so the strobe fell with CLK. In xcase6 at slow
and 1.08 V, with 2.9 ns of clock high, SAE rose 0.12 ns before CLK fell and lasted 0.5 ns, and
DOUT crossed about 50 ps before the amplifier's reset reached the output latch's trip, while
the precharge was already lifting SA_IN. A smaller input regenerates more slowly, and at
0.96 V no strobe came at all, because DONE arrived after CLK had fallen.

Fix
---

The read now ends by itself (design review R14). A read latch is set by CLKG and holds the
precharge off and the input latches shut; SAE rises with DONE and falls once the bit path's
output latch reports TAKEN, the set or reset pulse that has reached the latch's far side. The
sequencer's equations, its gate netlist and its agreement test changed together
(Read sequencer, Equations). The slice joins the bit's TAKEN through the nand4 and nor4 of a
sixteen-bit completion gate and a buffer, and carries about 100 um of wire back to the
sequencer.

The X benches measure ``capture_ns``, the time from the output latch's set or reset pulse to
the precharge release at the far column (START falling), the least of the three reads. Before
the fix this slack was about 50 ps; it is now set by the completion path and cannot go
negative, because the precharge waits for TAKEN.

========================================== ========= ========= ============ =========
Run (schematic, slow, 1.08 V)              Clock     SM1       capture_ns   Errors
========================================== ========= ========= ============ =========
xcase6, clock high before the change       2.9 ns    200.7 mV  (not built)  0
xcase6                                     2.9 ns    178.2 mV  1.31         0
xshort (X6 image)                          1.8 ns    179.0 mV  1.31         0
========================================== ========= ========= ============ =========

Cost in cycle time
------------------

The first cut of the completion path, two and4 gates and the read latch in series, took
1.3 ns from the latch's pulse to the precharge release. On the 4.5 ns cycle that the X benches
used, read 1's precharge had not started when the next rising edge came, and read 2 failed
(``xshort`` and ``xcase6`` at slow, schematic). The completion gate became nand4, nor4 and a
buffer, and TAKEN now also acts directly on PRE_N, SAE and the input latches, with its latch
only holding the end of the read. The path is still about 1.3 ns at slow (0.25 ns in the
output latch's TAKEN gate, 0.55 ns in the completion gate, 0.5 ns in the sequencer, the PRE_N
buffer and the line), so the read needs about 4.8 ns from the rising edge to the precharge
release at slow and 1.08 V, and the X and mismatch benches moved to a 6 ns cycle, and later to
7 ns (below).

On that cycle the next address reaches the segment select at about the rising edge, against
about 0.2 ns before it on the old 4.5 ns cycle, so the victim's floating segment is joined to
its bitline slightly later and SM1 of X6 was 22 mV lower.

With the extracted strip the bitlines are about 45 fF, and a 0-read of X3 leaves every strip
bitline near 0.3 V. On the 6 ns cycle read 1's precharge started only 0.5 ns before the next
edge, the victim's bitline reached 0.83 V at the edge and 1.03 V when the precharge ended, and
SM1 of X3 fell to 128 mV (``signoff sim signoff/arisegrom.toml xcase3 --corner slow --at
vdd=1.08``, extracted strip, traced by hand in ngspice on its deck). The X and mismatch benches
now read on a 7 ns cycle, which leaves the precharge about 1.2 ns, and each run stops 5 ns after
its last rising edge, since the last read only has to be taken, so a run lasts 21 ns. SM1 of X3
came back to 258 mV at VOFF 0.30 V.
