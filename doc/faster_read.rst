Faster read, first cut
======================

The read as built is serial: the sequencer's clock gate releases PRE_N, the pulse generator waits for
the far end of PRE_N, a timeout ends the pulse, DONE waits for the replica wordline to fall and the
sequencer's gate fires SAE (design review R23). A first cut of a parallel read was built and
simulated, and it met access and the X margins with room, but its read power at typical came out
at 1.43 mW against the specification's 1.2 mW. A design may not give up a row that it meets, so
the macro keeps the serial read and this note records what the first cut was and where it lost.
The figures below are from ``signoff sim`` runs of single benches on that cut (schematic slice with
the extracted strip); no whole sign-off ran on it.

The parallel read
-----------------

- The row decode is static while CLK is low: PA, PB and a segment decode DEC[7:0], so at the edge
  only WLP moves, and PCW is one NAND2 and an inverter after it.
- A timing block beside the decoder gates CLK with SEL_EN itself, so the sequencer's routed clock
  tree is off the access path, and drives PRE_N and WLP in parallel from the release (the gated
  clock, or the sequencer's HOLD until TAKEN). The far precharge device was off 380 to 435 ps before
  the far wordline reached a cell's threshold at slow.
- A replica bitline (two replica cells, each behind a switch, on the replica row's far end, on a
  line loaded like the heaviest selected column) fires SAE through a local driver; a second replica
  line on four cells ends WLP, so the wordline falls near SAE (Amrutur and Horowitz, "A Replica
  Technique for Wordline and Sense Control in Low-Power SRAM's", Section III).
- The output latch's set and reset pulses drive DOUT, with the NOR latch keeping it through a weak
  keeper. TAKEN cuts the hold and SAE in the timing block, so the amplifiers reset while the
  columns precharge.
- Every segment select is high while the columns precharge (PCH), so every segment is charged in
  every low phase, and a replica segment behind a replica select holds the first read after
  standby until it has charged (READY).
- The sequencer keeps its latches and the column select, and the slice simulates it as the stock
  flow routes it, with each routed net's capacitance from the flow's extraction (102 cells, 694
  transistors, 290 fF of routed nets).

What it gave
------------

At slow 1.08 V, on a 5 ns X cycle (10 ns at 0.96 V) with VOFF re-centred at 0.225 V. The serial read's access, margin
and power come from CI's sign-off of 7189d08, its chain times from the note on the wordline strap:

=================================  ====================  ========================
Figure                             Serial read           Parallel read, first cut
=================================  ====================  ========================
readback access                    3.936 ns              2.39 ns
X margins, smallest                156.2 mV (X6, SM1)    180 mV (X8, SM0)
clock to far wordline              1.53 ns               0.84 ns
clock to SAE                       3.25 ns               1.89 ns
X6 at 0.96 V                       second read lost      0 wrong reads, 145 mV
read power at typical (column)     1.186 mW              1.43 mW
=================================  ====================  ========================

Where the power went
--------------------

Against the serial read's own column bench at typical (``signoff sim signoff/arisegrom.toml column
--corner tt``), the strip supply stayed about the same (21 uA against 20 uA), the bit paths fell
(11.6 against 16.6 uA each, the completion gate now counted once), and the logic rose a little (117
against 107 uA, the routed sequencer). The row supply rose from 107 to 347 uA. Splitting it in a copy
of the deck gave 228 uA in the predecoder and 89 uA in the timing block. Holding PCH low in another
copy took 148 uA off the row supply, so charging every segment in every precharge phase, seven
select lines of about 110 fF each rising and falling every cycle, is most of the difference. The
timing block's share is PRE_N, SAE and WLP, moved from the logic supply, and the two replica lines.

The bitlines of the all-zero image still swing about 0.9 V at typical, because the wordline's fall
from WLP through PCW and the wordline driver takes about 0.35 ns. Ending the pulse on six or eight
replica cells, with the falling PCW and WLP twice as strong, cut the strip supply by 10 to 15%, but at
slow the pulse then ended before the far wordline had risen and every read failed.

What is still to do
-------------------

The segments must be kept charged for much less than 148 uA, for example one extra segment select
raised in each precharge phase by a counter, so that every segment is refreshed every eight cycles,
far inside the microseconds a floating segment takes to leak at fast. The wordline's fall must be
shortened at its source. The first read after standby also failed at fast (SM1 -306 mV), because the
pin timing then published was measured on the synthesis netlist of the sequencer: on the routed one
the address takes about 1.06 ns from its pin to RA at slow, through the flow's hold-delay cells, so
an address at the published setup decoded the previous row. The address and enable setups must be
measured as reads on the routed sequencer, not as latch captures.

At power-up the first cut's SAE stayed high for about 1.2 ns until its replica bitline had charged,
and the amplifiers' reference samples then needed several nanoseconds at slow, so its benches put
the first edge 5 ns after power-up. In the same cut, 0.15 um mux NMOS devices left SA_IN 270 mV behind
its GBL when SAE fired on a falling bitline; 0.6 um devices narrowed that to about 230 mV.

Second cut
----------

A second cut (git branch ``faster-read``, commit 1ed49ee) raised the selects of every segment only
after standby, until a replica segment has charged (READY), with the release also waiting for a
replica of those selects to fall; it widened the wordline's fall chain, put the replica bitline on
three cells and the pulse replica on five, took the pin timing setups at the clock edge on the routed
sequencer, and set VOFF to 0.155 V from the slow X margins. CI on a clean clone of 1ed49ee (1896 s,
11632 s of ngspice analysis in 220 runs) met read power (1.126 mW at typical), access (2.218 ns at
slow, inside the 2.5 ns stretch goal), every X read and margin (smallest 156.8 mV, X8 at slow),
standby (11.53 uA), the first read after standby (153.7 mV at fast) and the planted faults, but it
did not sign off. In the mismatch bench some samples' READY after power-up came so late at slow that
the first read ran into the second edge (sample 4 lost its second read), and signoff reported the
mismatch rows as giving no value. The model missed its bound at fast (23.0 mV) and fs (22.2 mV). So it
did not replace the serial read.

READY trips on an inverter that watches the replica segment climb towards its top, VDD less an NMOS
threshold, and at slow that top is close to the trip, so the device mismatch of the detector and the
switch moves the wait by nanoseconds. A trip that keeps its distance from the top at slow, or a
power-up wait that the benches and the datasheet allow for, is the next step, together with the
model's fast corner (note: Real-number model on that branch).
