Wordline window longer than planned
===================================

The first pulse generator ended WLP through an SR latch and a two-inverter buffer after the
replica timing node fell. At slow the far wordline then stayed on for 1.9 ns against the 0.5 ns
planned, because the NOR latch, the buffer, the PCW gate and the wordline NAND each added 0.2 to
0.3 ns after the timing node. The cause was the gate chain behind the timing node, not the node.

The fix ends WLP directly from the timing node through a NAND3 (timing node, latch, START) and one
inverter, keeps the latch only to hold the end, and strengthens the NAND pull-ups whose rise ends
the window. The window was then 1.0 ns at slow (X benches, schematic), with a 6 fF timing
capacitor. For access after extraction the capacitor went to the kit's smallest MIM and the edges
that end the pulse were strengthened, and the window is 0.84 ns at slow (whole ``signoff run``,
extracted strip; note: Element table refit and VOFF).
The remaining chain still sets most of it, so the window follows logic delay more than cell
current, and every 0-read at slow discharges its bitline nearly fully.
