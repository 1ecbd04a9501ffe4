Faster read
===========

The read used to run as one serial chain: the sequencer's clock gate released PRE_N, the pulse
generator waited for the far end of PRE_N, the pulse rose through the predecoder and the wordline
driver, a timeout ended it, DONE waited for the replica wordline to fall, and the sequencer's SAE
gate fired the amplifiers. At slow 1.08 V that left 64 ps of access margin, and read power sat
14 uW under its limit (design review R23). The read is now timed in parallel, from a timing block
beside the decoder (``cells/pulse_gen.sp``) and two replica bitlines.

Read cycle
----------

While CLK is low the input latches are open and the whole row decode follows the address
statically: PA and PB as before, and the segment decode DEC[7:0] of RA[6:4], which also holds the
addressed segment's select. Only WLP moves at the edge, so PCW is one NAND2 and an inverter after
WLP.

The timing block gates CLK with SEL_EN and READY itself, so the sequencer's routed clock tree is
off the access path. The gated clock, or the sequencer's HOLD until TAKEN, is the release. The
release drives PRE_N and, in parallel, WLP. The far precharge device is off about 440 ps before
the far wordline reaches a cell's threshold at slow (``overlap_ps`` of the X benches, negative when
clear).

The replica row's far end drives two replica lines, each loaded like the heaviest selected column
and each cell behind its own switch like a segmented column's 0-read (``netlist/make_slice.py``).
The pulse replica line has five cells, and its fall through the WLP gate's trip ends the pulse, so
the pulse generator is current-starved by cell-sized devices: its delay is a line that only five
cells discharge.
The replica bitline has three, and one inverter trip after it fires SAE through a local driver to
the sixteen amplifiers. Both follow the cell current over corners, as in Amrutur and Horowitz, "A
Replica Technique for Wordline and Sense Control in Low-Power SRAM's", Section III. WLP starts to
fall before SAE, so the far wordline falls close to SAE: the bitlines stop, SA_IN catches up with
its GBL through the mux, and the light columns of an image stop well short of the rail at typical.

The output latch's set and reset pulses drive DOUT through their own pull-up and pull-down, and
the NOR latch keeps DOUT through a weak keeper between reads. The read ends by itself. TAKEN cuts
the hold in the timing block at once, which starts the precharge without the round trip through
the sequencer, and it also cuts SAE, so the amplifiers reset while the columns precharge. The cut
is latched until the replica bitline has recovered.

Segments and the first read after standby
-----------------------------------------

Between reads only the addressed segment is selected. Its select follows the address while CLK is
low, so the segment charges through its switch in the precharge phase, and the address setup is
taken at the edge (note: Pin timing). The other segments float.

While CE is low every select is off and every segment leaks, to 0 V in about 2 us at fast, 1.32 V
and 105 C. A replica select line, raised by SEL_EN or the wake-up charge and loaded like the farthest
real one, holds a replica segment with eight times the cells and wire of the heaviest real one. It
floats and leaks with the real segments while CE is low. Once it has fallen through the trip of its
detector (READY low), CE's rise, taken from the pin, raises every select (PCH) while the columns
precharge, and the timing block holds the release until the replica has charged again through the
two devices of its switch pair, where a real column has eight. PCH falls with READY, so an ordinary
read costs nothing for it (design review R20, notes: First read after standby, Wake-up charge inside
the first read).

A first cut raised every select in every precharge phase. It kept every segment charged whatever
the address lead, but seven 110 fF select lines rising and falling each cycle cost 148 uA of the
row supply at typical, and read power came out at 1.43 mW (below).

Read chain at slow
------------------

Times are from the clock edge of the X6 victim's 1-read at slow 1.08 V 0 C, schematic slice with
the extracted strip. The serial column is the note on the wordline strap (commit 356bb3a). The
parallel column is ``signoff sim signoff/arisegrom.toml xcase1 ... xcase9 --corner slow --at
vdd=1.08`` on the tree of commit 97f03f9 with VOFF still at 0.225 V, its xcase6 deck rerun from a copy that saves
these nodes (VOFF moves none of them).

=================================  ==============  ===============
Event                              Serial read     Parallel read
=================================  ==============  ===============
release (START, far PRE_N)         396 ps          359 ps
WLP rises                          833 ps          371 ps
PCW rises                          1175 ps         574 ps
read row's far wordline rises      1528 ps         888 ps
replica far end rises              1579 ps         914 ps
pulse replica line at VDD/2        (none)          1229 ps
replica bitline at VDD/2           (none)          1322 ps
WLP falls                          (timeout)       1455 ps
SAE rises                          3251 ps         1710 ps
read row's far wordline falls      (after SAE)     1775 ps
output latch set rises             (not timed)     2085 ps
DOUT rises                         3835 ps         2242 ps
=================================  ==============  ===============

VOFF
----

VOFF was set once from the extracted slow margins of the nine X benches on the final read (the run
above). At VOFF 0.225 V every SM1 lay between 229.3 mV (X3) and 232.3 mV and every SM0 between
86.0 mV (X8) and 110.5 mV (X4), all with 0 wrong reads. A shift of VOFF moves every SM1 up and
every SM0 down by the same amount, so the smaller of the two is largest with VOFF 71.7 mV lower.
VOFF is now 0.155 V, which puts the smallest SM1 near 159 mV and the smallest SM0 near 156 mV.

Read power
----------

The column bench reads the all-zero image at 100 MHz, and each read moves PA, PB, the segment
select and DOUT. The completion gate, the TAKEN line and the SAE driver are counted once, as the
macro has them once. A copy of the typical run's deck with each block on a supply of its own split
the first cut's 1.195 mA (1.43 mW) as follows.

=====================================  ============  ===========================================
Supply, first cut at typical           Current       Share scaled to the macro
=====================================  ============  ===========================================
strip (bitline precharge, 5 columns)   21.3 uA       546 uA (128 columns)
predecoder and select gates            228 uA        of which 148 uA is PCH in every cycle
timing block                           89 uA         PRE_N, SAE, WLP and the replica lines
replica row and its lines              15 uA
wordline drivers                       15 uA
sequencer (routed)                     98 uA
completion gate and line buffers       20 uA
one bit path                           11.6 uA       185 uA (16 bits), 6.4 uA of each the latch
=====================================  ============  ===========================================

The all-zero image's columns are segmented and light, so at typical their bitlines fell from
1.2 V to 0.31 V while the heavier replica took its time, and the wordline's fall chain (WLP,
PCW and the wordline driver) added about 0.45 ns after the pulse replica tripped. Dropping PCH
from ordinary cycles gave 1.246 mW. Widening the chain's slow stages (the PCW gate's pull-up from
1.6 to 4 um, the WLP pull-down from 4 to 8 um and the pulse end's pull-up from 2 to 4 um) gave
1.153 mW but, with the replica bitline still on two cells, its line had not tripped when the
replica row fell at slow, so no SAE came. Three replica bitline cells and five pulse replica cells
give 1.124 mW (``signoff sim signoff/arisegrom.toml column --corner tt`` on commit 97f03f9).

Design failures on the way
--------------------------

The first cut measured 223 mV of SM0 with a 1.05 ns window, because SAE fired while the bitline
was still falling and the 0.15 um mux NMOS and 0.4 um PMOS left SA_IN 270 mV behind GBL at slow.
The mux is now 0.6 um on both sides, with the amplifier's reference-side replicas to match.

On a 4.5 ns cycle X3, X6 and X9 lost their 1-read: TAKEN of the first read fell 0.7 ns after the
next edge, so the sense latch was still set and the next read could not hold its precharge off.
TAKEN now cuts the hold and SAE in the timing block, the X benches run on 5 ns, and the precharge
device is 1.0 um.

With PCH gone from ordinary cycles, the X benches' first read waited for READY at slow until
3 ns after its edge, because the replica segment, behind one switch device, climbed through a trip
of 0.47 V in the slow tail below its top. That read ran into the next edge, and the X6 victim's
1-read, whose segment starts at 0 V, read 0. The replica now charges through both devices of its
switch pair. A detector with an NMOS input still tripped in that tail under mismatch, so it now has
a PMOS input whose trip follows VDD - Vt (note: First read after standby).

Ending the pulse on six or eight replica cells with the replica bitline on two, in the first cut,
ended the pulse before the far wordline had risen at slow, and every read failed.

At power-up SAE is high for about 1.2 ns, until the replica bitline has charged, and the
amplifiers' reference samples then need several nanoseconds at slow, so every read bench's first
edge comes 5 ns after power-up.

After standby the first read at fast kept only 22 mV of SM1, because the release followed READY
while the selects that the wake-up charge had raised were still falling, and those segments drew
charge from the floating GBL during the read. The release now also waits for a replica of those
selects to fall (note: First read after standby).

The model's timing block run left TAKEN floating. It sat near mid-rail, held the SAE cut half set,
and the block's strobe came 0.7 ns late, so the model's SM0 at slow was 45 mV high. TAKEN is now
driven low in that run (note: Real-number model).

The shortest-cycle search at slow changed its addresses 1 ns ahead of each edge, inside the 1.65 ns
address setup, and its first edge came 2 ns after power-up, before READY. Every run at slow then
read a wrong word, and the search's known-answer ends failed. The search now moves the address 2 ns
ahead and starts 5 ns after power-up, as the X benches do.

Each mismatch sample's offset search, which runs after the sample on the bit path deck, stopped in
ngspice on an unknown ``sg13g2_buf_16``. The bit path drives PRE_N and SAE through kit buffers, and
the search took its cells from the sample's own run, whose slice no longer uses that buffer since the
timing block drives both lines. In CI on clean clones of 1ed49ee and 8fbfec9 every sample read
correctly, but signoff had no margin with the offset, so both mismatch rows failed. The search now
adds the kit cells that its deck uses and the run lacks, from the kit's standard cell netlist.
