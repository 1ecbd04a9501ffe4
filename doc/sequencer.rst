Read sequencer
==============

The sequencer holds the address and the chip enable for one read and derives the
precharge, segment select, column select and sense enable from the clock and from two
signals of the array: DONE from the pulse generator and TAKEN from the output latches. It follows
the architecture, Read cycle, and uses the memory-enable clock gate and the low-phase
latches of "Implementation of Control Circuitry for Ultra-Low Power ROM", Sections III
and V. It is written in SystemVerilog and simulated at transistor level as kit standard
cells.

Operation
---------

While CLK is low, the enable latch and the ten address latches are open, so SEL_EN,
YSEL, YSEL_N and RA follow CE and A. At the rising edge of CLK the latches close and
CLKG rises if the latched enable is high. CLKG ends the precharge through PRE_N and sets
the read latch, which marks a read in flight. SAE fires once DONE comes back from the
pulse generator, and falls as soon as TAKEN says that the output latch has taken the
decision. Only then may the precharge start again, when CLK is low.

The read ends by itself, not with the clock. At slow and 1.08 V the output latch takes the
decision about 3.7 ns after the rising edge, long after a 2.9 ns high phase has ended. While
the read latch is set, PRE_N stays high and the input latches stay shut, whatever CLK does,
so a short high phase or a slow supply delays the read instead of losing it. The sense
latch holds TAKEN after the amplifier has reset, and is cleared when DONE falls with the
next precharge, but not while TAKEN is still high (note: Sense latch clear racing its set).
TAKEN acts on PRE_N, SAE and the input latches at once as well as through that latch,
so the strobe, the precharge lock and the input latches add no latch delay to the cycle.

The latched enable only moves while the input latches are open, so CLKG cannot glitch,
and CE or A may change while CLK is high, or while a read is in flight, without reaching
the outputs. START is not a sequencer port, because the level above takes it from the far
end of the PRE_N line.

RST_N low clears every latch at once, whatever the level of CLK. If RST_N is released
while CLK is low, the latches follow CE and A straight away. CE and A must be stable
from before the rising edge of CLK until the latches have closed, about 0.19 ns after CLK at
slow, since one gate drives all eleven latch gates. The measured setup and hold are in the note
Pin timing and in the datasheet.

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
DONE       input     Bitlines frozen, from the pulse generator
TAKEN      input     Decision taken by the output latches
CLKG       output    Gated clock
PRE_N      output    Precharge, active low
SEL_EN     output    Segment select enable to the row predecoder
SAE        output    Sense amplifier enable
YSEL0..7   output    One-hot column select
YSEL_N0..7 output    Complement of YSEL for the transmission gates
RA0..RA6   output    Row address to the predecoders
VDD        supply    1.2 V nominal
VSS        supply    Ground
========== ========= ====================================================

Equations
---------

CE_L and A_L are the latched enable and address, READING is the read latch and SENSED the
sense latch.

=========== ==================================================================
Signal      Equation
=========== ==================================================================
CE_L, A_L   Latches open while CLK is low and READING is low or DECIDED high, cleared
            while RST_N is low
CLKG        CLK & CE_L
READING     Set while CLKG is high, cleared while SENSED is high or RST_N low
SENSED      Set while TAKEN is high, cleared while DONE and TAKEN are low or RST_N low
DECIDED     SENSED | TAKEN
PRE_N       CLKG | (READING & ~DECIDED)
SEL_EN      CE_L
SAE         DONE & ~DECIDED & (CLKG | READING)
YSEL[7:0]   One-hot of A_L[2:0]
YSEL_N[7:0] ~YSEL
RA[6:0]     A_L[9:3]
=========== ==================================================================

Implementation
--------------

``make -f flow/sequencer.mk build/sequencer/sequencer.sp`` builds the netlist, and the
project Makefile can include the same fragment. Yosys reads ``rtl/sequencer.sv`` with
``read_slang`` and maps it onto the typical Liberty (1.2 V, 25 C) with ``dfflibmap``
and ``abc``. ``read_slang`` turns a latch with a clear into a plain latch behind gating
logic on its enable and data, so we keep the ``clear_latch`` module as a black box and
map it onto the generic clearable latch, which ``dfflibmap`` then maps onto
``sg13g2_dllrq_1``. The read and sense latches are ``set_latch``, a latch whose data is
tied high, mapped the same way onto ``sg13g2_dlhrq_1``. Nothing else is sized here, because the level above adds the drive
for PRE_N, SAE and YSEL.

``flow/netlist_to_spice.py`` writes the Yosys JSON netlist as ``.subckt sequencer``
with one instance a cell. It maps every pin by name onto the port order of the kit's
own standard-cell SPICE and puts VDD and VSS on every cell. It stops with a message
on an unknown cell or pin, an open pin, a constant that did not become a tie cell, a
net with two drivers, and an output that is not driven by its own cell.

The netlist from the typical Liberty holds eleven ``sg13g2_dllrq_1``, two
``sg13g2_dlhrq_1``, a tie cell and 33 gates (``make -f flow/sequencer.mk``; Yosys's
``stat`` in ``build/sequencer/yosys.log`` lists them with their area).

Verification
------------

``python3 -m pytest -q tests/test_sequencer.py`` runs the checks below, and all of them
passed in the run that this page describes. The transistor figures come from the
schematic netlist of the kit's standard cells, with no wire load.

==================================== =====================================================
Check                                Result
==================================== =====================================================
Converter on a small known netlist   Pins in the kit's order, every bad netlist rejected
RTL in Icarus against the equations  93 vectors, no mismatch
Gate netlist in ngspice against RTL  93 vectors, no mismatch at mos_tt, 1.2 V, 25 C
==================================== =====================================================

The vectors are 3 ns apart with 50 ps edges, driven through 200 ohm, and every output
carries 5 fF of ``cparasitic``. Every output is sampled in the middle of each vector.
The vectors cover all eight columns, both values of every row address bit, CE at both
clock levels, address and enable changes while CLK is high (which must not pass) and
while CLK is low (which must), DONE at both levels of CLKG, a decision taken while CLK
is high, a read that outlasts CLK (precharge held off, inputs shut, strobe with CLK low),
and RST_N low while CLK is low, while it is high and during a read that outlasts CLK.

The transistor netlist has not been run at the slow and fast corners or at the ends of the
temperature range, and its power has not been measured. Setup and hold are timed on the routed
block of the stock flow below, with the kit's Liberty, not on transistors.

Reset test and logic bench
--------------------------

``make logic`` runs two Icarus simulations of the RTL through ``tb/run_logic.py``, and the
``logic`` bench of the sign-off configuration runs the same command. The script stops with an
error when a file is missing, a simulation fails to compile or finish, or a figure is not printed
exactly once.

The reset test (``tb/reset_test.sv``) holds sixteen sequencers, one for each combination of CLK,
CE, DONE and TAKEN, so that both clock levels and both enables meet every state in which a read
can leave DONE and TAKEN. Each starts with every input and latch unknown. RST_N falls while the
inputs are still unknown, then the inputs take their case, RST_N rises, and CLK, DONE and TAKEN
move in turn before a second reset. All 27 output bits are checked nine times a case, 144 checks
in all, and ``unknown_outputs`` counts the bits that are X or Z.

The logic bench (``tb/logic_bench.sv``) connects the sequencer to the macro's real-number model,
which reads the image, its column report and the fitted values, and reads the default image on a
10 ns cycle with 5 ns of CLK high. Every read is checked against the image word at RA * 8 + column,
and the latched RA, YSEL and SEL_EN against the address. The cases are listed below.

================================== ==========================================================
Case                               Check
================================== ==========================================================
Reset with the clock running       PRE_N, SAE, SEL_EN and RA low; released while CLK is low
Back-to-back reads                 44 reads, all eight columns, each address bit at both levels
CE low                             No strobe, precharge kept on, DOUT held
Change while CLK is high           The read returns the old word; the new address passes after
Change while CLK is low            The read returns the new word
Change during a read in flight     CLK high for 50 ps; the change after CLK falls does not reach
                                   the read, and passes once TAKEN has come
RST_N during a read                All outputs cleared; the next two reads are whole
================================== ==========================================================

Monitors run through the whole bench. SAE must be low 50 ps after TAKEN rises and whenever
PRE_N is low. PRE_N must rise only with CLKG, and must not fall between CLKG and TAKEN. RA, YSEL
and SEL_EN must not move while PRE_N is high, and YSEL must be one-hot with YSEL_N its
complement. Each read must give exactly one strobe and one decision. ``failures`` counts every
check that fails.

``tests/test_logic.py`` shows that the tests catch what they are for. A copy of the RTL whose
SEL_EN is never assigned gives 144 unknown outputs, one in every check, and a copy whose input
latches ignore the reset gives more. A copy whose input latches open while a read is in flight
fails the bench. The planted fault ``sequencer_strobe_not_cut`` leaves SAE high after TAKEN while
CLK is high, and must fail the logic bench.

The model reads its fitted values at the typical corner from ``tests/cases/model_fit_tt.txt``,
which ``make logic-fit`` writes again from the model bench's block runs, so the logic bench needs
no transistor run of its own. ``signoff sim signoff/arisegrom.toml logic --corner tt`` gave
``unknown_outputs`` 0 in 144 checks and ``failures`` 0 in 544 checks, in about 8 s. With the
fault's patch applied to a copy of the RTL, the same bench run by hand gave 50 failures, and with
the sense latch's old clear (note: Sense latch clear racing its set) it gave 6.

Stock flow
----------

``make flow`` runs ``flow/run_flow.py``, and the ``flow`` bench of the sign-off configuration
runs the same command. It writes the gate netlist of ``flow/synth.tcl`` as Verilog and hands it
to the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2, ``flow/config.mk``) in
``build/flow``, so that the routed block holds the same cells as the transistor netlist. The flow
repairs at the slow and fast corners together, with 50 ps of hold and setup margin. The script
then times the routed block with the parasitics of OpenRCX in one OpenSTA session a corner, slow
(1.08 V, 125 C) and fast (1.32 V, -40 C), and prints the worst setup and hold slack and the
detailed router's violation count.

The constraints (``flow/sequencer.sdc``) give CLK a 10 ns period and 5% early and late derates.
A, CE and RST_N come from the level above 0.5 to 4 ns after the rising edge, and the outputs to
the macro carry 0 to 1 ns of output delay. DONE and TAKEN are asynchronous returns from the array,
so they carry no clock, and each is bounded at 2 ns from its port instead, the output delay
included. The sense latch, set by TAKEN, is left unclocked for the same reason. The gate that
shuts the input latches drives all eleven of them, past the Liberty fanout limit of 8, and the
clock tree builder stops at that gate. A combinational generated clock on its output gives the
tree a root there, and the routed block then has no fanout, slew or capacitance violation at slow.

The platform's power grid needs a core over about 55 um wide for its TopMetal1 straps, and the
first run stopped at the grid (PDN-0185) with a core of 50 um. The core is now set at 10%
utilisation. The routed block holds 129 cells: those of synthesis, a buffer at each port, the
clock trees, and 13 hold delay cells, mostly on A, CE and RST_N, since the clock tree puts about
0.6 ns of latency at slow in front of the input latches' gates.

================================ ============ ==========================================
Figure                           Value        Worst path
================================ ============ ==========================================
Setup slack, worst of both       0.173 ns     TAKEN to SAE at slow, against its bound
Hold slack, worst of both        0.266 ns     SEL_EN at the clock gate of CLKG, fast
Route violations                 0
Wall time                        208 s        beside other runs on 8 shared cores
================================ ============ ==========================================

These figures come from ``signoff sim signoff/arisegrom.toml flow --corner tt`` on the routed
layout with extracted parasitics, after the fix of the sense latch's clear. The same run took 78 s
on a quieter machine before that fix. The flow checks neither DRC nor LVS of the block, which has no
configuration of its own.
