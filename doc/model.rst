Real-number model
=================

The model in ``model/`` computes each read's sensing margin from the programmed image, with the
equations of "Crosstalk-Insensitive Via-Programming ROMs Using Content-Aware Design Framework",
Section II, and values fitted to block runs at the corner. It is SystemVerilog with real numbers, one
package a block, and runs in Icarus:

==================  ================================================================================
File                Block
==================  ================================================================================
fit_values.sv       the fitted values of one corner, read from a "name value" file
bitline.sv          a 0-read's swing: equation (1) as C dV = I dt over the window, from the GBL's level
                    when the wordline rises
coupling.sv         a 1-read's coupled drop: equation (2), summed over both neighbours, and the drop that
                    the victim's own segmented column adds (the refill of its segment and a common part)
sense.sv            the multiplexer's transfer onto SA_IN, SM0, SM1 and the decision against the offset
array.sv            the image's cells, the compiler's decisions and dummies from its column report, and
                    each read's loads
margins.sv          a read plan's SM0 and SM1, the top that the model bench runs for each image
arisegrom_model.sv  the macro as the sequencer sees it: the release, SAE, sixteen decisions and TAKEN
==================  ================================================================================

``romc/model.py`` holds the same equations in Python for the compiler. The model bench compares the
two on every image it reads at every corner and fails if they differ by more than 0.01 mV; the tests
compare them on X2, X6 and X7 with the committed values.

The read
--------

The model follows the re-timed read. The clock edge releases the precharge and launches the wordline
pulse in parallel. A replica bitline ends the wordline pulse and fires SAE, so SAE comes while the
wordline is still up and a 0-read's GBL is still falling. The window of equation (1) therefore ends at
SAE, and SA_IN lags the GBL at that moment.

Between reads only the addressed segment is selected. Its select follows the latched address while CLK
is low, and the other segments float. Every select is raised together only by the wake-up charge after
standby or power-up (PCH, while READY is low), which ends as soon as the replica segment has charged
through its trip (note: First read after standby). At fast that is before the real segments are
full, so they float from then on at about 0.6 V. A read of another segment than the last one finds its
segment at that level, and the segment starts to charge through its switch only when its select
follows the new address. The X benches change the address 1 ns ahead of the edge, and the sequencer's
latch, the predecoder and the select line take most of that, so the select reaches VDD/2 about 0.3 ns
before the release. The segment is still charging as a source follower when the precharge lets go,
and from then on it draws its charge from the floating GBL. The model's refill is fitted on a segment
at the level that the wake-up charge leaves, which is what every 1-read of the X benches finds. A
segment left unaddressed for microseconds while reads go on elsewhere leaks further, towards 0 V at
fast and 105 C, and no bench reads that case (note: First read after standby).

At fast, the X6 slice shows the size of this (schematic slice with the extracted strip: the model
bench's ``transistors_xcase6`` deck from CI's run on a clean clone of commit 1ed49ee, run again in
ngspice with the victim's nodes saved). The victim's segment 2 was left at 0.62 V by the wake-up charge
after power-up, its select crossed VDD/2 at 9.89 ns and the precharge let go at 10.19 ns, with the
segment at 0.80 V. It reached 0.90 V at SAE (10.74 ns), and the victim's GBL stood at 1.307 V, against
1.335 V in the column block's undisturbed run. The column block gives 24 mV of that to the segment, and
the rest is the aggressors' coupling. The unaddressed select that falls at the address change (segment
0's) falls about 0.2 ns before the release, while the precharge still holds every GBL, so it no longer
kicks the read. A continuous column has no switch and sees neither.

Equations
---------

A 0-read of a column whose GBL carries C_GBL and whose accessed segment carries C_seg falls in the
window T from its level when the wordline rises, where the line's time to fall is the integral of C dV /
I(V), C = C_GBL + C_seg, and I(V) is the cell and switch current at each GBL level. That level lies
below VDD by the kick Q_kick / C_GBL on a segmented column, less the few millivolts that the precharge
leaves above VDD. The segment adds its load and no charge of its own. A selected GBL carries the
multiplexer's selected input and the amplifier, an unselected one its unselected input, each with its
dummies. A continuous column carries its eight strapped segments and no switch.

A 1-read's input falls by the coupled drop, the coupling of the victim's GBL and segment to each
neighbour's (both GBLs and both segments, from the extracted strip's capacitors) times the neighbour's
swing at the same row, over the victim's load. A segmented victim also loses the refill, the charge
that its segment still draws between the release and SAE, and Q_kick, the part of its drop that does
not grow with the segment's load, both over its load. The refill goes as the square of C_seg, as a
source follower's charge in its 1/t tail does. For a segment whose select rose t before the release
instead of the column block's t0, it scales by that tail, (1/t - 1/(t + t_read)) / (1/t0 - 1/(t0 +
t_read)). The model takes every read with t = t0, the case of a read whose segment was not the last
one addressed. Every 1-read of the X plans is such a read, and it is the worse case for the compiler's
column search.

SM1 is the undisturbed 1-read's input difference (the base, which holds VREF's share and the kick left
after the matched INN) less the drop. SM0 is INN, the undisturbed input less the base, less SA_IN, which
is the GBL's level at SAE through the multiplexer's transfer. Because the GBL is still falling at SAE,
SA_IN lags it. At slow the lag grows from 30 mV at a GBL of 0.81 V to about 260 mV near 0.3 V (mux
block), and falls again towards 0 V, where the GBL has almost stopped.

Fit
---

``model/fit.py`` is the command of the bench ``model``. At each corner it writes these decks around
``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST`` (the extracted strips) and the project's cells, and runs them
in ngspice on one thread. Every fitted value comes from one of them; none comes from a run of the slice.

===========  =========================================================================================
Deck         What it is
===========  =========================================================================================
cell_iv      a 0 cell behind its switch, select and wordline at VDD, the GBL swept in a DC run
loads        the extracted X6 strip with no wordline up, each GBL ramped by 300 mV in turn, the segment
             select off and on, and a dummy switch, by charge
timing       the timing block (``pulse_gen``) with its replica row, replica bitline and replica segment,
             the predecoder and its lines, row 40's driver and line with the idle rows' stand-ins, the
             precharge line to START and the sixteen amplifiers on SAE, all written by the slice
             generator's own functions; the clock rises at the stimulus's second edge
edges        the delays of the kit drivers that the strip blocks use: a buf_16 on START with eight
             precharge devices, PCH through the eight select gates and the slice's select lines, a
             wordline driver on the slice's row load, and a buf_4 on one amplifier's SAE
column       the extracted X6 strip with no wordline up, on the timing block's parts (as in ``timing``)
             and the sequencer with its enable buffer, all written by the slice generator's functions;
             the pins driven as in the X6 stimulus but with its second clock edge alone, row 8
             addressed from power-up and row 40 from the stimulus's address change 1 ns ahead of that
             edge, so the wake-up charge, segment 2's select and the release come from the circuit
             itself; run once with the strip's selects tied low (no segment ever on its GBL) and once
             on the select lines
row          the wordline driver on the slice's row load, to find the pulse that gives the timing
             block's far-end width
discharge    a 0-read of the extracted X6 strip's selected GBL3 at row 20, in a segment of sixteen 0
             cells, with the wordline, START and the selects at the timing block's times
mux          the selected multiplexer input and an amplifier at each of 21 GBL levels, each GBL source
             falling over the window as the model's 0-read falls and on after SAE
===========  =========================================================================================

==================  =========================================================================================
Value               Block run and how
==================  =========================================================================================
current_ua_0 to 20  cell_iv, the current at VDD k / 20
selected_ff,        loads, charge over 300 mV on GBL3 (selected input and amplifier) and GBL2 (unselected)
unselected_ff
segment_wire_ff,    loads, the segments with one and fifteen 0 cells, selected less unselected, at the levels
zero_cell_ff        of a 0-read; a straight line in the 0 count
dummy_ff            loads, the dummy device, plus 0.46 fF of riser and vias extracted from the X8 strip
couple_ff           the extracted X6 strip's capacitors between GBL3 with its segment 2 and each neighbour's
read_ns             timing, START at VDD/2 to SAE at 10% of VDD
charged_ns          column, segment 2's far select at VDD/2 to START at VDD/2 (t0)
base_mv,            column with the selects tied low: SA_IN less INN at SAE, and SA_IN
precharge_v
kick_fc,            column, both runs: the charge that GBL2 (one 0 cell) and GBL3 (fifteen) lose by SAE
refill_fc           on the selects, split into a part common to both (the kick) and one that goes as the
                    square of the segment's load (the refill of the fifteen-cell segment)
window_ns           discharge, GBL3's swing at SAE's time; the T for which equation (1), with the kick,
                    gives that swing
transfer_v_0 to 20  mux, SA_IN at SAE for each level at SAE
==================  =========================================================================================

The discharge and mux blocks place their kit drivers so that START, the far wordline and SAE cross at
the timing block's times after the release, and the unaddressed selects fall where the wake-up charge
after power-up ends, which the block decks put no earlier than 1 ns after power-up because it comes a
cycle or more before the release; the discharge block's far wordline rose within 4 ps of the timing
block's and its width matched within 2 ps at every corner.

The fitted window is shorter than the timing block's time from the far wordline's rise to SAE (0.560
against 0.788 ns at slow, ``signoff sim signoff/arisegrom.toml model --corner slow`` on the tree
of commit 20525d6). The table holds the DC current of a schematic cell at full gate drive, while
the extracted cell in the discharge block sees a rising wordline, its own drawn junctions and wire, and
a segment that must first fall from its charged level before the switch passes the cell's current. The
window absorbs these, and it is fitted on the extracted strip, which the comparison reads.

The model then reads the nine X images and the worst-column image with their plans. The bench runs the
transistor slice at the X image that the model ranks worst and at the worst-column image, whatever the
ranking, and prints ``error_mv`` as the largest magnitude of the four differences (SM0 and SM1 of both).
``margin_mv`` is the model's worst margin of the X images. The amplifier's offset is 0 in the model.
Without mismatch its trip lies within about 1 mV of zero at every corner (note: Bit path), and its kick
is in the base.

The worst-column image is the default image with its worst column by the compiler's prediction at slow
(column 7) and two columns on each side moved into the strip, written by ``romc cases`` (ROM compiler,
Generated images). Its plan reads column 121 at row 0, the victim's 1 at row 70 and its 0 at row 2.
The slice reaches its extracted strip through the bench's ``cell`` list, which holds the nine X strips
and this one. signoff's help names a single cell there, but it accepts the list and puts every listed
strip, extracted, into ``$SIGNOFF_NETLIST``, as a ``signoff sim`` run showed.

Results
-------

From ``signoff sim signoff/arisegrom.toml model --corner slow,tt,fast,fs -j 8`` on the tree of commit
a408a0f and ``--corner sf`` on that of 07c89e1, which hold the same circuit, with the READY detector
whose input is a PMOS (note: First read after standby). The transistors are the schematic slice with
the extracted strip of each image, and the model is fitted to the block runs above:

======  ======================  ======================  ======================  ======================  ======
Corner  X6 SM0, model / slice   X6 SM1, model / slice   column SM0              column SM1              error
======  ======================  ======================  ======================  ======================  ======
slow    164.0 / 162.7 mV        157.2 / 158.1 mV        167.8 / 168.1 mV        158.2 / 160.5 mV        2.2 mV
tt      177.1 / 180.0 mV        154.0 / 153.9 mV        189.4 / 188.2 mV        155.6 / 155.0 mV        2.9 mV
fast    158.0 / 163.3 mV        157.4 / 159.1 mV        171.5 / 175.6 mV        159.8 / 160.7 mV        5.4 mV
sf      135.7 / 137.5 mV        158.2 / 156.4 mV        147.2 / 146.3 mV        159.4 / 157.7 mV        1.8 mV
fs      204.8 / 208.4 mV        153.8 / 155.2 mV        219.2 / 221.7 mV        156.2 / 156.2 mV        3.6 mV
======  ======================  ======================  ======================  ======================  ======

The model ranked X6 worst at every corner. At slow, tt, fast and fs its SM1 decides, and X9 and X3 lie
within 0.6 mV of it, since they share the victim and differ in the aggressors alone. At sf its SM0
decides, and X8 and X9 tie with it. Its fitted values, with the level of the heavy segment when the
address changes and at the release (column block):

======  ========  =======  ========  =========  ========  ========  ========  ========  ==========  ========
Corner  window    read     base      precharge  kick      refill    lead t0   selected  segment     segment
                                                                                        at address  at START
======  ========  =======  ========  =========  ========  ========  ========  ========  ==========  ========
slow    0.560 ns  1.32 ns  166.2 mV  1.0913 V   -0.04 fC   0.20 fC   -0.28 ns   46.1 fF   0.509 V     0.510 V
tt      0.310 ns  0.79 ns  168.1 mV  1.2133 V   0.21 fC   0.17 fC   0.14 ns   45.5 fF   0.662 V     0.696 V
fast    0.201 ns  0.55 ns  169.7 mV  1.3350 V   0.05 fC   0.27 fC   0.32 ns   45.0 fF   0.846 V     0.901 V
sf      0.420 ns  1.02 ns  166.9 mV  1.0921 V   0.05 fC   0.13 fC   -0.03 ns   45.7 fF   0.533 V     0.544 V
fs      0.262 ns  0.68 ns  169.0 mV  1.3343 V   0.14 fC   0.27 fC   0.20 ns   45.5 fF   0.827 V     0.867 V
======  ========  =======  ========  =========  ========  ========  ========  ========  ==========  ========

The unselected GBL's load is 35.2 to 35.3 fF at every corner. At slow and sf the select follows the
release (a negative lead), since the sequencer's latch, the predecoder and the select line take longer
than the 1 ns that the stimulus gives the address. The wake-up charge after power-up has left the
segment at 0.51 to 0.53 V, near the level to which its switch can take it at 1.08 V, so its refill is
small. Both selects then move after the release, and the common part of the drop (the kick) stays within
0.05 fC of zero. At fast and fs the wake-up charge, which now ends at about half the replica's top, leaves
the segment at 0.83 to 0.85 V, and it draws 0.27 fC from its GBL by SAE. With the READY detector whose
input was an NMOS, the charge ended at a quarter of that top at fast, the segment stood at 0.59 V and the
refill was 0.89 fC, about 20 mV on a selected GBL (de9ca02, the rows of the attempts below). That is the
term that the earlier column block missed, since it held segment 2 selected from power-up.

The largest remaining differences are on SM0 at fast and fs, where the model is 2.5 to 5.3 mV low. The
worst one is X6's SM0 at fast. Their cause has not been traced. The discharge block, which fixes the
window, still holds its segment selected from power-up and times its selects by kit drivers.

The wake-up charge now starts from CE's pin and is held through reset, so in the column block it ends
at the later of RST_N's release and READY's rise. On that circuit (tree of commit 04fad00) the model
bench gave 2.355 mV of error at slow and 2.165 mV at tt, with a kick of -0.050 fC and a refill of
0.242 fC at slow (``make element-table`` and ``make logic-fit``, which wrote the compiler's and the logic
bench's fitted values again). The compiled via maps of every image stayed the same, and the predicted
margins in the column reports moved by about 0.5 mV. The tables above are from the earlier circuit.

A run takes about 6 minutes on one thread at slow: the extraction of the ten strips, the block runs
(about 3 minutes, of which the two column runs take 95 s) and the two slice runs.

Attempts
--------

With the wake-up charge only after standby, the column block still held segment 2 selected from power-up
and the unaddressed selects falling 1 ns after it, as every precharge phase had raised every select
before. Its segment was full at the release, so the fit's refill was 0.03 fC at fast and the kick 0.01
fC. CI's run of the model bench on a clean clone of commit 1ed49ee then missed the bound at fast (23.0
mV) and fs (22.2 mV), with the model's SM1 high by 23.0 and 22.2 mV on X6; slow, sf and tt gave 2.1, 4.8
and 10.6 mV. The column block above, which runs the read on the timing block and the sequencer, was the
first attempt on this read. Its first run at slow stopped with its measures not found, because the
block's transient ended 1.5 ns after the edge, before SAE at slow; it now runs 3 ns past the edge, as
the timing block does.

The same column block on the tree of commit de9ca02, with the READY detector whose input was an NMOS,
met the bound with 1.9, 1.7, 5.4, 1.9 and 3.6 mV at slow, tt, fast, sf and fs (X6 SM1 model / slice
158.9 / 158.3, 152.2 / 152.2, 140.7 / 142.6, 159.2 / 157.4 and 138.8 / 141.2 mV). The wake-up charge
then ended earlier at fast, the segment stood at 0.59 V when the address changed and 0.82 V at the
release, and the refill was 0.89 fC at fast and 0.82 fC at fs.

On the re-timed read with every select raised in every precharge phase, the bench met its bound with
the first fit of this form, at every corner. At
commit 60feb1a the earlier fit could not run: its edges deck drove START and SAE through kit buffers
timed to the serial read, its periphery deck measured nodes that the re-timed slice no longer has, and
the bench stopped with an ngspice error.

The fit of the serial read reached the bound on its fourth attempt. The three that missed were:

1. The window from the charge of a probe cell held at a fixed drain level, the refill from the
   segment's charging after the release only, SA_IN taken as the GBL: 211 mV at slow. SA_IN stops
   following the GBL below the multiplexer's reach (0.595 V against a GBL at 0.478 V), and the
   segment's charging pulls the GBL down before the release too, against the finite precharge.
2. The multiplexer's transfer, the refill as the victim input's fall, the window from a capacitive
   probe column: 10.9, 5.9 and 12.6 mV at slow, tt and sf, 17.3 and 17.2 mV at fast and fs. The probe
   is a schematic cell, which swings more than the extracted ones.
3. The window from the extracted aggressors' discharge, on a driver pulsed to the periphery's
   wordline width, with the segment select through its predecoder gate and the slice's line: SM1
   within 2.6 mV everywhere, SM0 25 to 29 mV low at tt, fast and fs. The selected, held victim
   delivers relatively more charge than the unselected, fresh aggressor that fixed the window.
4. The window from a selected 0-read of a held segment, and INN referenced to the undisturbed input,
   which the precharge leaves 5 to 8 mV above VDD: 1.1 to 7.4 mV over the five corners in CI's runs of
   commits 7214e7d and c73e5bd.

Planted fault
-------------

The circuit fault ``replica_line_heavy`` writes the replica lines' load four times too large (184 fF
in place of 46 fF), so the pulse replica and the replica bitline trip about four times later. Its row
is ``read_power``. One bench at a time with ``signoff sim`` (schematic slice with the extracted strip),
the design column on the trees of commits 97f03f9 (readback, column) and 20525d6 (model), and the
fault column on copies of them with the patch applied:

=======================================  ==============  ==============
Figure                                   Design          With the fault
=======================================  ==============  ==============
readback access, slow                    2.218 ns        3.272 ns
read power, tt (the fault's row)         1.124 mW        1.425 mW
model's fitted window, slow              0.560 ns        1.13 ns
model's X6 SM0, slow                     163.8 mV        566.3 mV
slice's X6 SM1, slow                     150.8 mV        -686.8 mV (read as 0)
=======================================  ==============  ==============

The model's window follows the timing block, so the model's SM0 moves with the fault. At slow the
slice also lost the victim's 1-read, so the fault fails ``model_agreement`` (847.6 mV) and the X reads
there as well. The earlier circuit fault, ``pulse_timing_cap_large``, was written for the serial read's
pulse generator, whose timing capacitor the parallel read no longer has.
