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
                    the victim's own segmented column adds (the selects' kick and the refill)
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
pulse in parallel. Every segment select is up while the columns precharge, so every segment is charged
through its switch to about a threshold below the GBL before the release, and the unaddressed selects
fall just after it. A replica bitline ends the wordline pulse and fires SAE, so SAE comes while the
wordline is still up and a 0-read's GBL is still falling. The window of equation (1) therefore ends at
SAE, and SA_IN lags the GBL at that moment.

At slow, the X6 slice shows what matters for the margins (schematic slice with the extracted strip,
``signoff sim`` of ``xcase6`` at slow 1.08 V on commit 60feb1a, waveforms of read 2). The victim's GBL
drops by about 40 mV when the seven unaddressed selects fall, through the gate overlap of their
switches, and the aggressors' by about 50 mV, since their loads are lighter. Their coupled drop on
the victim is then about 5 mV, and its own segment, charged since the last read, draws almost nothing.
A continuous column has no switch and sees no kick.

Equations
---------

A 0-read of a column whose GBL carries C_GBL and whose accessed segment carries C_seg falls in the
window T from its level when the wordline rises, where the line's time to fall is the integral of
C dV / I(V), C = C_GBL + C_seg, and I(V) is the cell and switch current at each GBL level. That level
lies below VDD by the kick Q_kick / C_GBL on a segmented column, less the few millivolts that the
precharge leaves above VDD. The segment is charged at the release, so it adds its load and no charge of
its own. A selected GBL carries the multiplexer's selected input and the amplifier, an unselected one
its unselected input, each with its dummies. A continuous column carries its eight strapped segments
and no switch.

A 1-read's input falls by the coupled drop, the coupling of the victim's GBL and segment to each
neighbour's (both GBLs and both segments, from the extracted strip's capacitors) times the neighbour's
swing at the same row, over the victim's load. A segmented victim also loses Q_kick and the refill, the
charge that its segment still draws between the release and SAE, both over its load. The refill goes as
the square of C_seg, and for a segment charged for t instead of the bench's precharge phase t0 it scales
by the source follower's 1/t tail, (1/t - 1/(t + t_read)) / (1/t0 - 1/(t0 + t_read)).

SM1 is the undisturbed 1-read's input difference (the base, which holds VREF's share and the kick left
after the matched INN) less the drop. SM0 is INN, the undisturbed input less the base, less SA_IN, which
is the GBL's level at SAE through the multiplexer's transfer. Because the GBL is still falling at SAE,
SA_IN lags it. At slow the lag grows from 30 mV at a GBL of 0.81 V to about 260 mV near 0.3 V (mux
block), and falls again towards 0 V, where the GBL has almost stopped.

Fit
---

``model/fit.py`` is the command of the bench ``model``. At each corner it writes these decks around
``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST`` (the extracted strips) and the project's cells, and runs them in
ngspice on one thread. Every fitted value comes from one of them; none comes from a run of the slice.

===========  =========================================================================================
Deck         What it is
===========  =========================================================================================
cell_iv      a 0 cell behind its switch, select and wordline at VDD, the GBL swept in a DC run
loads        the extracted X6 strip with no wordline up, each GBL ramped by 300 mV in turn, the segment
             select off and on, and a dummy switch, by charge
timing       the timing block (``pulse_gen``) with its replica row, replica bitline and replica segment,
             the predecoder and its lines, row 40's driver and line with the idle rows' stand-ins, the
             precharge line to START and the sixteen amplifiers on SAE, all written by the slice
             generator's own functions; the clock rises at the stimulus's first edge
edges        the delays of the kit drivers that the strip blocks use: a buf_16 on START with eight
             precharge devices, PCH through the eight select gates and the slice's select lines, a
             wordline driver on the slice's row load, and a buf_4 on one amplifier's SAE
column       the extracted X6 strip with no wordline up, the selects up from power-up as in the wake-up
             charge and segment 2 kept selected when PCH falls, the precharge released and SAE fired at
             the timing block's times;
             run once with the enable low (no segment ever selected) and once with it high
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
charged_ns          the stimulus's cycle less its clock high time, the precharge phase before read 2
base_mv,            column with the enable low: SA_IN less INN at SAE, and SA_IN
precharge_v
kick_fc,            column, both runs: the charge that GBL2 (one 0 cell) and GBL3 (fifteen) lose by SAE
refill_fc           with the selects, split into a part common to both (the kick) and one that goes as the
                    square of the segment's load (the refill of the fifteen-cell segment)
window_ns           discharge, GBL3's swing at SAE's time; the T for which equation (1), with the kick,
                    gives that swing
transfer_v_0 to 20  mux, SA_IN at SAE for each level at SAE
==================  =========================================================================================

The block decks place their kit drivers so that START, the far wordline and SAE cross at the timing
block's times after the release, and the unaddressed selects fall where the wake-up charge after
power-up ends, which the block decks put no earlier than 1 ns after power-up because it comes a cycle
or more before the release; the discharge block's far wordline rose
within 4 ps of the timing block's and its width matched within 2 ps at every corner.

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

From ``make element-table`` (slow), ``make logic-fit`` (tt) and ``signoff sim signoff/arisegrom.toml
model --corner C`` (fast, sf, fs), all on commit da54698. The transistors are the schematic slice with
the extracted strip of each image, and the model is fitted to the block runs above:

======  ======================  ======================  ======================  ======================  =====
Corner  X6 SM0, model / slice   X6 SM1, model / slice   column SM0              column SM1              error
======  ======================  ======================  ======================  ======================  =====
slow    225.3 / 221.4 mV        152.0 / 154.9 mV        232.6 / 228.1 mV        153.2 / 156.5 mV        4.5
tt      277.7 / 272.0 mV        149.3 / 153.4 mV        293.8 / 284.1 mV        150.3 / 154.3 mV        9.7
fast    282.7 / 278.0 mV        146.2 / 149.8 mV        302.3 / 294.8 mV        147.0 / 150.7 mV        7.5
sf      221.8 / 215.9 mV        154.2 / 157.5 mV        231.7 / 222.8 mV        155.3 / 158.5 mV        8.9
fs      342.3 / 337.2 mV        144.2 / 148.4 mV        367.4 / 359.6 mV        145.3 / 149.7 mV        7.8
======  ======================  ======================  ======================  ======================  =====

The model ranked X6 worst at every corner, with X9 and X3 within 0.7 mV of it; they share the victim and
differ in the aggressors alone. Its fitted values:

======  ========  =======  ========  =========  =======  ========  ========  ==========
Corner  window    read     base      precharge  kick     refill    selected  unselected
======  ========  =======  ========  =========  =======  ========  ========  ==========
slow    0.797 ns  1.51 ns  206.2 mV  1.0862 V   1.87 fC  0.235 fC  45.8 fF   35.0 fF
tt      0.423 ns  0.87 ns  207.3 mV  1.2075 V   2.16 fC  0.092 fC  45.2 fF   34.9 fF
fast    0.269 ns  0.61 ns  208.5 mV  1.3287 V   2.37 fC  0.072 fC  44.7 fF   34.8 fF
sf      0.588 ns  1.15 ns  206.6 mV  1.0868 V   1.95 fC  0.103 fC  45.4 fF   35.0 fF
fs      0.347 ns  0.76 ns  207.9 mV  1.3281 V   2.37 fC  0.110 fC  45.1 fF   34.9 fF
======  ========  =======  ========  =========  =======  ========  ========  ==========

The model is high on SM0 and low on SM1 at every corner. SM1 is 3 to 4 mV low, about the coupling term
again, so the coupled drop or the kick is a little too large. SM0 is 3 to 6 mV high on X6, whose 0-read
segments hold sixteen 0 cells as the discharge block's does, and 4 to 10 mV high on the worst column,
whose 0-read segment holds eight: the slice swings less on a lighter segment than the model gives it.
The model adds a segment's load and nothing else, while the charged segment also delays the GBL by the
time the cell needs to pull it down to where the switch conducts, which the window holds only for a
sixteen-cell segment. The largest error, 9.7 mV, is the worst column's SM0 at tt.

A run takes about 3 minutes on one thread at slow: the extraction of the ten strips, the block runs
(about a minute) and the two slice runs.

Attempts
--------

On the re-timed read the bench met its bound with the first fit of this form, at every corner. At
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
