First read after power-up
=========================

In the ``powerup`` search at fast, 1.32 V and 105 C, the victim's 1-read of the X6 image came out 0
when the first rising CLK edge followed the end of the 1 us supply ramp, and the release of
RST_N, by 0.2 ns. With 0.3 ns it was right but SM1 was 56.9 mV, below the 60 mV of the
specification (``signoff sim timing/characterise.toml powerup --corner fast``, extracted strip in a
schematic slice). The victim's local segment was still at 0.015 V at the edge in both runs.

=========== ========= =================
Wait        SM1       Segment at CLK
=========== ========= =================
3.2 ns      199.6 mV  0.97 V
0.8 ns      181.6 mV  0.85 V
0.4 ns      111.2 mV  0.29 V
0.3 ns      56.9 mV   0.016 V
0.2 ns      -19.2 mV  0.015 V
=========== ========= =================

Cause: every node starts at 0 V, and the victim's segment floats until RST_N is released and the
latched row address turns on its segment select, which then charges it from the precharged
bitline. An edge soon after the release starts the read while the segment is still near 0 V, so
the segment takes charge from the bitline during the read. The X benches start the same segment
at 0 V, but their address arrives 1 ns before the edge, which gives it that time to charge. At
slow the same first read kept 98.3 mV with a 0.2 ns wait and passed at 0.1 ns, the shortest wait
tried. At tt the first 1-read needed 0.4 ns as well, with SM1 50.8 mV at 0.3 ns and 18.7 mV at
0.2 ns (``signoff sim timing/characterise.toml powerup --corner tt``).

Fix: none in the circuit. The datasheet gives the wait from the supplies being up, with RST_N
released, to the first rising edge at each corner (Pin timing, Results).
