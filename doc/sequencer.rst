Read sequencer
==============

The sequencer holds the address and the chip enable for one read and derives the
precharge, segment select, column select and sense enable from the clock. It follows
the architecture, Read cycle, and uses the memory-enable clock gate and the low-phase
latches of "Implementation of Control Circuitry for Ultra-Low Power ROM", Sections III
and V. It is written in SystemVerilog and simulated at transistor level as kit standard
cells.

Operation
---------

While CLK is low, the enable latch and the ten address latches are open, so SEL_EN,
YSEL, YSEL_N and RA follow CE and A. At the rising edge of CLK the latches close and
CLKG rises if the latched enable is high. The latched enable only moves while CLK is
low, so CLKG cannot glitch, and CE or A may change while CLK is high without reaching
the outputs. CLKG ends the precharge through PRE_N, and SAE fires once DONE comes back
from the pulse generator. START is not a sequencer port, because the level above takes
it from the far end of the PRE_N line.

RST_N low clears every latch at once, whatever the level of CLK. If RST_N is released
while CLK is low, the latches follow CE and A straight away. CE and A must be stable
from before the rising edge of CLK until the latches have closed. This setup and hold
window has not been characterised yet.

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

CE_L and A_L are the latched enable and address.

=========== ==================================================================
Signal      Equation
=========== ==================================================================
CE_L, A_L   Latches open while CLK is low, cleared while RST_N is low
CLKG        CLK & CE_L
PRE_N       CLKG
SEL_EN      CE_L
SAE         CLKG & DONE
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
``sg13g2_dllrq_1``. PRE_N and CLKG are one net after mapping, so PRE_N gets its own
``sg13g2_buf_1``. Nothing else is sized here, because the level above adds the drive
for PRE_N, SAE and YSEL.

``flow/netlist_to_spice.py`` writes the Yosys JSON netlist as ``.subckt sequencer``
with one instance a cell. It maps every pin by name onto the port order of the kit's
own standard-cell SPICE and puts VDD and VSS on every cell. It stops with a message
on an unknown cell or pin, an open pin, a constant that did not become a tie cell, a
net with two drivers, and an output that is not driven by its own cell.

The netlist from the typical Liberty contains these cells. The area is the Liberty
cell area reported by Yosys, without placement.

================= =====
Cell              Count
================= =====
sg13g2_dllrq_1    11
sg13g2_and2_1     5
sg13g2_nand2_1    4
sg13g2_nor2b_1    4
sg13g2_inv_1      2
sg13g2_nand2b_1   2
sg13g2_nor2_1     2
sg13g2_buf_1      1
sg13g2_nand3_1    1
sg13g2_nor3_1     1
sg13g2_or2_1      1
Total             34 (508 um2)
================= =====

Verification
------------

``python3 -m pytest -q tests/test_sequencer.py`` runs the checks below, and all of them
passed in the run that this page describes. The transistor figures come from the
schematic netlist of the kit's standard cells, with no wire load.

==================================== =====================================================
Check                                Result
==================================== =====================================================
Converter on a small known netlist   Pins in the kit's order, every bad netlist rejected
RTL in Icarus against the equations  64 vectors, no mismatch
Gate netlist in ngspice against RTL  64 vectors, no mismatch at mos_tt, 1.2 V, 25 C
==================================== =====================================================

The vectors are 2 ns apart with 50 ps edges, driven through 200 ohm, and every output
carries 5 fF of ``cparasitic``. Every output is sampled in the middle of each vector.
The vectors cover all eight columns, both values of every row address bit, CE at both
clock levels, address and enable changes while CLK is high (which must not pass) and
while CLK is low (which must), DONE at both levels of CLKG, and RST_N low while CLK is
low and while it is high.

The slow and fast corners, the ends of the temperature range, delays, setup and hold,
power and layout have not been run.
