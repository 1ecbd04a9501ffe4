Read sequencer
==============

The sequencer holds the address and the chip enable for one read and tells the timing block how
long the read lasts. The access itself runs outside it, in the timing block, which releases the
precharge and launches the wordline pulse from CLK gated by SEL_EN, and fires the sense enable
from a replica bitline (architecture, The faster read). What stays in the sequencer are the input
latches, the clock gate of its own read latch, the read latch, the sense latch and the column
select. It uses the memory-enable clock gate and the low-phase latches of "Implementation of
Control Circuitry for Ultra-Low Power ROM", Sections III and V. It is written in SystemVerilog,
routed by the kit's stock OpenROAD flow, and simulated at transistor level as kit standard cells.

Operation
---------

While CLK is low, the enable latch and the ten address latches are open, so SEL_EN, YSEL, YSEL_N
and RA follow CE and A. At the rising edge of CLK the latches close, and CLK gated by the latched
enable sets the read latch, which marks a read in flight and raises HOLD. The timing block
releases the precharge while ``(CLK & SEL_EN) | HOLD`` is high, so a read holds the precharge off
from the rising edge, and HOLD keeps it off after CLK has fallen. HOLD falls as soon as TAKEN says
that the output latch has taken the decision.

The read ends by itself, not with the clock. When the decision comes while CLK is still high, the
release stays high until CLK falls, and the precharge then drops SAE in the timing block. When the
read outlasts the high phase, HOLD alone keeps the release up, and TAKEN ends it with CLK low.
While HOLD is high the input latches stay shut, whatever CLK does, so a short high phase or a slow
supply delays the read instead of losing it.

The sense latch holds the end of the read once TAKEN has fallen. It is set by TAKEN and cleared
once CLK is low and TAKEN has fallen. TAKEN falls only after the precharge has restored the replica
bitline and SAE has fallen, which needs CLK low, so the clear comes with the end of the cycle. TAKEN
holds off the clear, so the clear never races the set (note: Sense latch clear racing its set).
TAKEN acts on HOLD and on the input latches at once as well as through that latch, so it adds no
latch delay to the cycle.

The latched enable only moves while the input latches are open, so the gated clock cannot glitch,
and CE or A may change while CLK is high, or while a read is in flight, without reaching the
outputs. RST_N low clears every latch at once, whatever the level of CLK. If RST_N is released
while CLK is low, the latches follow CE and A, in the routed block through its hold delay cells
(Routed netlist, below).

Ports
-----

The ports are listed in the order of the SPICE subcircuit.

========== ========= ====================================================
Port       Direction Function
========== ========= ====================================================
CLK        input     Read clock, latches open while low
CE         input     Chip enable, latched while CLK is low
RST_N      input     Asynchronous clear of all latches, active low
A0..A9     input     Word address, latched while CLK is low
TAKEN      input     Decision taken by the output latches
SEL_EN     output    Segment select enable to the row predecoder and the timing block
HOLD       output    Read in flight, keeps the precharge released after CLK falls
YSEL0..7   output    One-hot column select
YSEL_N0..7 output    Complement of YSEL for the transmission gates
RA0..RA6   output    Row address to the predecoders
VDD        supply    1.2 V nominal
VSS        supply    Ground
========== ========= ====================================================

Equations
---------

CE_L and A_L are the latched enable and address, READING is the read latch and SENSED the
sense latch. CLKG is internal.

=========== ==================================================================
Signal      Equation
=========== ==================================================================
CE_L, A_L   Latches open while CLK is low and READING is low or DECIDED high, cleared
            while RST_N is low
CLKG        CLK & CE_L
READING     Set while CLKG is high, cleared while SENSED is high or RST_N low
SENSED      Set while TAKEN is high, cleared while CLK and TAKEN are low or RST_N low
DECIDED     SENSED | TAKEN
HOLD        READING & ~DECIDED
SEL_EN      CE_L
YSEL[7:0]   One-hot of A_L[2:0]
YSEL_N[7:0] ~YSEL
RA[6:0]     A_L[9:3]
=========== ==================================================================

The timing block outside computes the release as ``(CLK & SEL_EN) | HOLD``.

Synthesis
---------

``make -f flow/sequencer.mk build/sequencer/sequencer_synth.sp`` builds the synthesis netlist.
Yosys reads ``rtl/sequencer.sv`` with ``read_slang`` and maps it onto the typical Liberty (1.2 V,
25 C) with ``dfflibmap`` and ``abc``. ``read_slang`` turns a latch with a clear into a plain latch
behind gating logic on its enable and data, so we keep the ``clear_latch`` module as a black box
and map it onto the generic clearable latch, which ``dfflibmap`` then maps onto
``sg13g2_dllrq_1``. The read and sense latches are ``set_latch``, a latch whose data is tied high,
mapped the same way onto ``sg13g2_dlhrq_1``. The netlist holds eleven ``sg13g2_dllrq_1``, two
``sg13g2_dlhrq_1``, a tie cell and 27 gates (Yosys's ``stat`` in ``build/sequencer/yosys.log``).

``flow/netlist_to_spice.py`` writes the Yosys JSON netlist as ``.subckt sequencer`` with one
instance a cell. It maps every pin by name onto the port order of the kit's own standard-cell
SPICE and puts VDD and VSS on every cell. It stops with a message on an unknown cell or pin, an
open pin, a constant that did not become a tie cell, a net with two drivers, and an output that is
not driven by its own cell. No node name starts with a digit, so that a net such as ``_00_`` can't
be read as ground.

Routed netlist
--------------

The slice simulates the sequencer as the stock flow routes it (design review R21), as
``build/sequencer/sequencer.sp``, which ``make build`` writes through ``flow/sequencer.mk``:

1. ``flow/run_flow.py --work build/sequencer/flow --cores 1`` runs the stock flow below on the
   synthesis netlist in a folder of its own, because the ``flow`` bench empties ``build/flow``. The
   flow uses one core and the detailed router's fixed seed (``OR_SEED`` in ``flow/config.mk``), so
   a run routes the same way each time. Two runs of the same sources took 58 and 54 s and gave the
   same slack and the same 114 net capacitances in total (290.01 fF).
2. ``flow/write_routed.tcl`` writes the final database ``6_final.odb`` as Verilog with every placed
   cell. The flow's own ``6_final.v`` leaves out every cell without signal pins, decap cells
   included.
3. ``flow/routed_to_spice.py`` reads that Verilog through Yosys with the kit's typical Liberty for
   the pin directions, and writes each cell through the pin mapping of ``netlist_to_spice.py``,
   named after its instance. Cells whose kit subcircuit holds no device (the fill cells) are left
   out, and every other cell stays. An output left open, as on the clock tree's dummy loads, gets a
   node of its own. Each routed net then gets one ``cparasitic`` to VSS of its total capacitance
   from the flow's SPEF.

The capacitance comes from the flow's own extraction. The ORFS finish stage of this install
(``scripts/final_report.tcl``) runs OpenRCX, ``extract_parasitics`` with the platform's
``rcx_patterns.rules``, on the routed design and writes ``6_final.spef``, and the flow's timing
reads the same file. The converter takes each net's total from its ``*D_NET`` line, ground and
coupling capacitance together, lumped at the net and tied to VSS. Wire resistance is left out, as
in the rest of the slice. The converter stops on a missing or garbled file, a SPEF of another
design, a net of the SPEF that is not in the netlist, and a net with two pins or more that the SPEF
left out. ``tests/test_routed_to_spice.py`` converts a hand-written routed netlist and SPEF in
``tests/cases/routed`` against a known answer and checks each of these errors.

The routed block holds 102 cells: the 41 of synthesis, a second tie cell and two buffers from the
flow's repair, 38 port buffers, 12 hold delay cells (on A, CE and RST_N), 6 clock buffers and 2
dummy loads of the clock trees. The 1303 fill cells are left out, and the block has no decap cell.
Its 114 nets carry 290 fF in all, 2.2 fF on the median net and 11.9 fF on the largest, the reset of
the address latches.

One run of the routed netlist alone, ``benches/sequencer_routed.sp``, gave the figures below at
slow (``signoff sim timing/characterise.toml sequencer_routed --corner slow``, ss, 1.08 V, 0 C, wcs
passives). The inputs are driven through 100 ohm with 50 ps edges, every output that switches
carries 10 fF, and each time is taken between the 50% crossings. A second run at 125 C
(``--at temp=125``) gave the same times within 10 ps, but for RST_N to YSEL5 (1.70 ns). They come from the kit's standard-cell
schematics with the routed layout's extracted net capacitance.

=================================================== ==========
Path                                                Slow
=================================================== ==========
CLK to HOLD, read decided while CLK is high         0.965 ns
CLK to HOLD, read after 1 ns of CLK high            0.959 ns
TAKEN to HOLD falling, CLK high                     0.488 ns
TAKEN to HOLD falling, CLK low                      0.499 ns
CLK to the read latch's gate (clock tree and gate)  0.349 ns
CLK to the input latches' gates, both tree leaves   0.586, 0.589 ns
RST_N released to YSEL5                             1.64 ns
=================================================== ==========

HOLD stayed at the rail from 0.3 ns after the early fall of CLK until TAKEN, so the release held.
The clock tree puts 0.59 ns in front of the input latches, so they close that long after CLK, and
the hold delay cells that the flow adds for it put RST_N and A about 1.6 ns behind their pins. The
pin timing (note: Pin timing) was measured on the earlier synthesis netlist and must be taken again
on this one.

Verification
------------

``python3 -m pytest -q tests/test_sequencer.py`` runs the checks below, and all of them passed in
the run that this page describes. The transistor figures come from the kit's standard-cell
schematics, with no wire load in the synthesis netlist and with the extracted net capacitance in
the routed one.

========================================== =================================================
Check                                      Result
========================================== =================================================
Converter on a small known netlist         Pins in the kit's order, every bad netlist rejected
RTL in Icarus against the equations        70 vectors, no mismatch
Synthesis netlist in ngspice against RTL   70 vectors, no mismatch at mos_tt, 1.2 V, 25 C
Routed netlist in ngspice against RTL      70 vectors, no mismatch at mos_tt, 1.2 V, 25 C
========================================== =================================================

The vectors are 3 ns apart with 50 ps edges, driven through 200 ohm, and every output carries
5 fF of ``cparasitic``. Every output is sampled in the middle of each vector. The vectors cover all
eight columns, both values of every row address bit, CE at both clock levels, address and enable
changes while CLK is high (which must not pass) and while CLK is low (which must), HOLD at both
levels of CLK, decisions taken with CLK high and with CLK low, a read that outlasts CLK (HOLD high,
inputs shut), and RST_N low while CLK is low, while it is high during a read, and during a read
that outlasts CLK.

The transistor netlists have not been run at the slow and fast corners against the RTL, and their
power has not been measured. Setup and hold are timed on the routed block of the stock flow below,
with the kit's Liberty.

Reset test and logic bench
--------------------------

``make logic`` runs two Icarus simulations of the RTL through ``tb/run_logic.py``, and the
``logic`` bench of the sign-off configuration runs the same command. The script stops with an
error when a file is missing, a simulation fails to compile or finish, or a figure is not printed
exactly once.

The reset test (``tb/reset_test.sv``) holds eight sequencers, one for each combination of CLK, CE
and TAKEN, so that both clock levels and both enables meet both levels in which a read can leave
TAKEN. Each starts with every input and latch unknown. RST_N falls while the inputs are still
unknown, then the inputs take their case, RST_N rises, and CLK and TAKEN move in turn before a
second reset. All 25 output bits are checked nine times a case, 72 checks in all, and
``unknown_outputs`` counts the bits that are X or Z.

The logic bench (``tb/logic_bench.sv``) connects the sequencer to the macro's real-number model
(``model/arisegrom_model.sv``), which reads the image, its column report and the fitted values,
and reads the default image on a 10 ns cycle with 5 ns of CLK high. The model stands for the timing
block: a read starts when ``(CLK & SEL_EN) | HOLD`` rises, SAE comes the fitted read time later,
the sixteen decisions 0.6 ns after SAE and then TAKEN, and a falling release drops SAE, after which
TAKEN falls 0.3 ns later. Every read is checked against the image word at RA * 8 + column, and the
latched RA, YSEL and SEL_EN against the address. The cases are listed below.

================================== ==========================================================
Case                               Check
================================== ==========================================================
Reset with the clock running       HOLD, SEL_EN, RA and TAKEN low, YSEL0 high; released while
                                   CLK is low
Back-to-back reads                 44 reads, all eight columns, each address bit at both levels
CE low                             No release and no strobe, DOUT held
Change while CLK is high           The read returns the old word; the new address passes after
Change while CLK is low            The read returns the new word
Change during a read in flight     CLK high for 50 ps; the change after CLK falls does not reach
                                   the read, and passes once TAKEN has come
RST_N during a read                All outputs cleared; the next two reads are whole
================================== ==========================================================

Monitors run through the whole bench. HOLD must rise only while CLK and SEL_EN are high, must fall
only with TAKEN, and must be low just after TAKEN rises. The release must not fall between the
gated clock and TAKEN. RA, YSEL and SEL_EN must not move while the release is high, and YSEL must
be one-hot with YSEL_N its complement. Each read must give exactly one release, one strobe and one
decision. ``failures`` counts every check that fails.

``tests/test_logic.py`` shows that the tests catch what they are for. A copy of the RTL whose
SEL_EN is never assigned gives 72 unknown outputs, one in every check, and a copy whose input
latches ignore the reset gives more. Copies whose input latches open while a read is in flight,
whose read latch is set by CLK without the enable, or whose sense latch is cleared by the low clock
alone fail the bench. The last is also the planted fault ``sequencer_sense_clear_on_clock``, which
must fail the logic bench.

The model reads its fitted values at the typical corner from ``tests/cases/model_fit_tt.txt``, so
the logic bench needs no transistor run of its own. ``make logic`` gave ``unknown_outputs`` 0 in 72
checks and ``failures`` 0 in 544 checks. With the fault's patch applied to a copy of the tree, the
same command gave 5 failures: each time TAKEN fell on the read in flight, HOLD rose again with CLK
low and the macro read once more.

Stock flow
----------

``make flow`` runs ``flow/run_flow.py``, and the ``flow`` bench of the sign-off configuration runs
the same command. It writes the synthesis netlist as Verilog and hands it to the kit's stock
OpenROAD-flow-scripts (platform ihp-sg13g2, ``flow/config.mk``) in ``build/flow``, so that the
routed block holds the same cells as the synthesis netlist. The flow repairs at the slow and fast
corners together, with 50 ps of hold and setup margin. The script then times the routed block with
the OpenRCX parasitics in one OpenSTA session a corner, slow (1.08 V, 125 C) and fast (1.32 V,
-40 C), and prints the worst setup and hold slack and the detailed router's violation count.

The constraints (``flow/sequencer.sdc``) give CLK a 10 ns period and 5% early and late derates.
A, CE and RST_N come from the level above 0.5 to 4 ns after the rising edge, and SEL_EN, YSEL,
YSEL_N and RA carry 0 to 1 ns of output delay. HOLD must be high before CLK falls, at the 1.8 ns
high phase of the short-clock bench, so it is bounded at 1.2 ns from CLK, clock latency included.
With a 1.0 ns bound the same flow ended 0.5 ps short, because that path runs through the clock
buffers, the clock gate and the read latch, which the repair does not size. TAKEN is an asynchronous
return from the output latches, so it carries no clock and is bounded at 2 ns from its port
instead, to HOLD, the sense latch and the input latches. The sense latch, set by TAKEN, is left
unclocked for the same reason. The gate that shuts the input latches drives all eleven of them,
past the Liberty fanout limit of 8, and the clock tree builder stops at that gate. A combinational
generated clock on its output gives the tree a root there.

The platform's power grid needs a core over about 55 um wide for its TopMetal1 straps, and the
first run stopped at the grid (PDN-0185) with a core of 50 um. The core is set at 10% utilisation.

================================ ============ ==========================================
Figure                           Value        Worst path
================================ ============ ==========================================
Setup slack, worst of both       0.148 ns     CLK to HOLD at slow, against its bound
Hold slack, worst of both        0.093 ns     RST_N at an address latch's clear, slow
Route violations                 0
Wall time                        54 s, 87 s   two runs on 8 shared cores
================================ ============ ==========================================

These figures come from ``make flow`` on the routed layout with extracted parasitics. The routed
netlist's own run on one core (above) gave the same slack and violations. At slow, CLK reaches HOLD
in 1.052 ns and TAKEN reaches HOLD in 0.633 ns, and the clock arrives at the read latch's gate
0.42 ns after CLK (OpenSTA on the routed netlist's run, slow Liberty, 5% derate). The flow checks
neither DRC nor LVS of the block, which has no configuration of its own.
