First read after standby
========================

While CE is high and the clock is low, the precharge is on and PCH is high, so every segment
select is high and each segment charges through its switch from its precharged GBL. At the
release PCH falls and only the addressed segment stays on its GBL. When CE has been low for a
few microseconds, SEL_EN is low, every select is off and each segment floats. Leakage through its
0 cells then takes it to 0 V, in about 2 us at fast, 1.32 V and 105 C. The first read after CE
rises would then find its segment empty and fill it from the bitline during the read, which
costs SM1 (design review R20).

The timing block answers this with a replica segment. A replica select line (``rss``), raised
by SEL_EN alone and loaded like the farthest real select, drives a replica switch onto a replica
segment (``rseg``) as heavy as the heaviest real one, charged from its own precharged line
(``rgbl``). While SEL_EN is low the segment is held at 0 V. READY, an inverter that trips near
0.4 V on ``rseg``, gates the clock in the timing block, so after CE rises the precharge release
should wait until a leaked segment would have charged.

The bench
---------

``first_read`` runs the slice with the extracted X6 strip, whose victim column 123 holds 127
zeros. Its plan reads the victim's 1 at row 40, column 3, in segment 2.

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

The figures below come from ``signoff sim signoff/arisegrom.toml first_read --corner fast`` and
``--corner tt`` on commit 34f9ead, whose pin timing table gives CE 220 ps and A -30 ps at fast
and CE 290 ps and A -50 ps at tt (Pin timing). The slice is the schematic with the extracted
strip, and the sequencer its synthesis netlist.

=========================================== ============ ============
Figure                                      fast         tt
=========================================== ============ ============
``first_read_margin_mv`` (SM1)              -343.5 mV    158.3 mV
``errors``                                  1            0
``first_read_access_ns``                    no DOUT rise 1.867 ns
Victim segment at the end of standby        12.4 mV      733.2 mV
Victim segment at the precharge release     738.4 mV     770.5 mV
=========================================== ============ ============

At fast the row misses and the first read returns 0, so it is in the pending list. At tt the
segment has hardly leaked in 3 us at 25 C, and the read keeps its margin. An earlier run at fast
on the previous table (CE 90 ps, A -50 ps) gave -419.3 mV with the same segment level at the end
of standby.

What fails
----------

A copy of the fast run deck that saves the timing block's nodes shows the order of events, each
time from CLK at 50%. SEL_EN rises at the edge, and the segment selects reach 50% at 171 ps. The
precharge is still on and PCH is high, so every segment of every column now connects to its GBL,
and all eight segments of the victim column have leaked. GBL3 falls to 0.72 V at 0.34 ns, since
the 0.5 um precharge device cannot keep up with that charge. The replica segment crosses 0.4 V at
267 ps and READY reaches 50% at 395 ps, but HOLD has already risen at 266 ps and the release at
371 ps. START rises at 467 ps with GBL3 at 0.87 V, and the addressed segment, at 0.74 V, goes on
taking charge from the floating GBL during the read. At SAE (1.07 ns) SA_IN is 0.776 V against
1.120 V on INN, which reads as 0.

Two things in the timing block fail.

1. HOLD bypasses READY. The release is the gated clock or HOLD, and the sequencer sets its read
   latch from CLK and its latched enable, without READY, so HOLD releases the precharge whatever
   READY does. It rose 0.27 ns after CLK at fast. At slow it rose after 0.60 ns with READY still
   low (a copy of a ``timing_first`` run at slow with 1.6 ns of CE lead).
2. READY does not wait for what the first read needs. Every real GBL charges eight leaked
   segments at once in the precharge phase, while the replica line charges one, and READY trips
   when that one passes about 0.4 V. In a copy of the fast run deck on the previous table with
   HOLD gated by READY inside the timing block (HOLD and READY into the release), the release came
   at 0.65 ns, GBL3 had only recovered to about 1.0 V, and SM1 was still -222 mV. At slow the
   trip sits near the level at which the replica segment levels off (about 0.53 V), so READY came
   2.7 ns after SEL_EN, which the long CE lead of the pin timing shows (``setup_ce_first``, 3.5 ns
   at slow).

What would mend it: HOLD must act only once READY is high (HOLD and READY into the release in
the timing block, or READY into the sequencer's read latch), and READY must follow the GBLs'
recovery. The replica line would then carry eight replica segments as a column does, and READY
would wait until that line is back near VDD with its segments charged, with a trip that stays
below the segments' final level at slow. Charging the segments from VDD through their own
devices in the precharge phase would take the charge off the GBLs altogether. With CE early
enough the circuit reads the first word correctly: ``timing_first`` at fast passed with 1.2 ns
of CE lead (SM1 97.0 mV, 1.015 ns against 1.006 ns for an ordinary read), and 0.8 ns read the
victim's 1 as 0 (SM1 -51.7 mV). The circuit has not been changed.
