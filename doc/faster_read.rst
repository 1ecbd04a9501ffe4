Faster read
===========

The read used to run as one serial chain: the sequencer's clock gate released PRE_N, the pulse
generator waited for the far end of PRE_N, the pulse rose through the predecoder and the wordline
driver, a timeout ended it, DONE waited for the replica wordline to fall, and the sequencer's SAE
gate fired the amplifiers. At slow 1.08 V that left 64 ps of access margin and pushed VOFF below
the centre of the margins to win the 0-read's decision time (design review R23). The read is now
timed in parallel, from a timing block beside the decoder (``cells/pulse_gen.sp``) and a replica
bitline.

Read cycle
----------

While CLK is low the input latches are open and the whole row decode follows the address
statically: PA and PB as before, and the segment decode DEC[7:0] of RA[6:4]. Only WLP moves at the
edge, so PCW is one NAND2 and an inverter after WLP.

The timing block gates CLK with SEL_EN and READY itself, so the sequencer's routed clock tree is
off the access path. The gated clock, or the sequencer's HOLD until TAKEN, is the release. The
release drives PRE_N and, in parallel, WLP. The far precharge device is off about 380 ps before
the far wordline reaches a cell's threshold (``overlap_ps`` of the X benches, negative when clear).

The replica row's far end drives two replica cells, each behind its own switch like a segmented
column's 0-read, on a replica bitline loaded like the heaviest selected column (``REPLICA_CELLS``
and ``REPLICA_LINE_FF`` in ``netlist/make_slice.py``). The replica bitline drives the WLP gate
directly, so the pulse ends when it falls through that gate's trip, and one stage later an
inverter trip fires SAE through a local driver to the sixteen amplifiers. The window therefore
follows the cell current over corners, as in Amrutur and Horowitz, "A Replica Technique for
Wordline and Sense Control in Low-Power SRAM's" (IEEE Journal of Solid-State Circuits, 1998),
Section III. The wordline is still on when SAE rises and falls about 350 ps later, so the
bitlines stop swinging once the amplifiers have their inputs.

The output latch's set and reset pulses drive DOUT through their own pull-up and pull-down, and
the NOR latch keeps DOUT through a weak keeper between reads. The 0-read no longer passes the
latch's two NOR stages on its way out.

The read ends by itself. TAKEN cuts the hold in the timing block at once, which starts the
precharge without the round trip through the sequencer, and it also cuts SAE, so the amplifiers
reset while the columns precharge. The cut is latched until the replica bitline has recovered.

Segments and the first read after standby
-----------------------------------------

Every segment select is high while the columns precharge (PCH, the inverse of the release), so
every segment is charged through its switch in every low phase, and the selects of the unaddressed
segments fall at the release. A read in a run of reads therefore never meets a leaked segment,
whatever the address lead. After CE has been low for microseconds every segment has leaked, so the
timing block also waits for READY: a replica select line, raised by SEL_EN alone and loaded like the
farthest real one, charges a replica segment twice as heavy as the heaviest real one. The replica
floats and leaks like the real segments while CE is low, so a short gap in CE leaves it charged and
costs nothing, and after a long standby the release waits until it has charged past a trip just
above the NMOS threshold (design review R20, note: First read after standby).

Read chain at slow
------------------

Times are from the clock edge of the X6 victim's 1-read at slow 1.08 V 0 C, schematic slice with
the extracted strip. The column before is the note on the wordline strap (commit 356bb3a); the
column after is ``signoff sim signoff/arisegrom.toml xcase6 --corner slow --at vdd=1.08`` on commit
88608e6, rerun from a copy of its deck that saves these nodes.

=================================  ==============  ===============
Event                              Serial read     Faster read
=================================  ==============  ===============
release (START, far PRE_N)         396 ps          369 ps
WLP rises                          833 ps          336 ps
PCW rises                          1175 ps         522 ps
read row's far wordline rises      1528 ps         836 ps
replica far end rises              1579 ps         858 ps
replica bitline at VDD/2           (none)          1416 ps
SAE rises                          3251 ps         1894 ps
output latch set rises             (not timed)     2277 ps
DOUT rises                         3835 ps         2433 ps
=================================  ==============  ===============

Design failures on the way
--------------------------

The first cut measured 223 mV of SM0 with a 1.05 ns window, less swing than the serial read's
0.88 ns, because SAE now fires while the bitline is still falling and the 0.15 um mux NMOS and
0.4 um PMOS left SA_IN 270 mV behind GBL at slow (GBL 0.38 V, SA_IN 0.65 V at SAE). The mux is
now 0.6 um on both sides, with the amplifier's reference-side replicas to match, which narrowed
the lag to about 230 mV. The rest of the lag is bought back with window, and VOFF is centred on
the margins that result.

The X victims' segments, selected 1 ns before the edge, reached their select's far end only 0.12 ns
before the edge through the address path and were at 0.34 V at the release, so each 1-read drew
the refill of R20 from its floating GBL. Charging every segment in the precharge phase took SM1 of
X6 from 141 to 155 mV in the same run.

On a 4.5 ns cycle X3, X6 and X9 lost their 1-read: TAKEN of the first read fell 0.7 ns after the
next edge, so the sense latch was still set and the next read could not hold its precharge off.
The read end went through the completion gate (0.6 ns), the sequencer's HOLD (0.2 ns), the PRE_N
line and the replica's recovery before SAE fell. TAKEN now cuts the hold and SAE in the timing
block, and the X benches run on 5 ns. A 0.5 um precharge device then left the victim's GBL 20 mV
short after a 0-read in that low phase, so it is 1.0 um.

READY first sat on an inverter trip near 0.4 V, at which the replica segment tops out at 0.96 V
and slow, so the first read of the low-supply X run waited 1.2 ns and the run's later reads
collided. The trip is now just above the NMOS threshold, and the replica is twice the heaviest
segment, so a real segment has charged well past it when the replica trips.

At power-up SAE is high for about 1.2 ns, until the replica bitline has charged, and the
amplifiers' reference samples then need several nanoseconds at slow. The first X read, 2 ns after
power-up, saw INN 66 mV low, so every read bench's first edge now comes 5 ns after power-up.
