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
bitline.sv          a 0-read's swing: equation (1) as C dV = I dt over the window, with the charge that
                    the accessed segment still lacks drawn from the GBL
coupling.sv         a 1-read's coupled drop: equation (2), summed over both neighbours, and the refill of
                    the victim's own segment
sense.sv            the multiplexer's transfer onto SA_IN, SM0, SM1 and the decision against the offset
array.sv            the image's cells, the compiler's decisions and dummies from its column report, and
                    each read's loads
margins.sv          a read plan's SM0 and SM1, the top that the model bench runs for each X image
arisegrom_model.sv  the macro as the sequencer sees it: the release, SAE, sixteen decisions and TAKEN
==================  ================================================================================

``romc/model.py`` holds the same equations in Python for the compiler. The model bench compares the
two on every X image at every corner and fails if they differ by more than 0.01 mV; the tests compare
them on X2, X6 and X7 with the committed values.

Equations
---------

A 0-read of a column whose GBL carries C_GBL and whose accessed segment carries C_seg falls by V0 in
the window T, where the line's time to fall is the integral of C dV / I(V) from its start, and I(V)
is the cell and switch current at each GBL level. Before the cell pulls it, the segment still lacks
D of VDD, and that charge comes from the GBL, so the fall starts at C_seg D / (C_GBL + C_seg). D is a
straight line in C_seg, one for a segment selected from 0 V a lead before the release and one for a
segment that an earlier read left charged, with a 1/t weight between them. A selected GBL carries the
multiplexer's selected input and the amplifier, an unselected one its unselected input, each with its
dummies. A continuous column carries its eight strapped segments and no switch.

A 1-read's input falls by the coupled drop, the coupling of the victim's GBL and segment to each
neighbour's (both GBLs and both segments, from the extracted strip's capacitors) times the neighbour's
swing at the same row, over the victim's load, and by the refill, the charge that the victim's own
segment draws from its GBL by the strobe over the victim's load. The refill is fitted on the heavy
segment and goes as the square of C_seg, because a switch charging a segment as a source follower
still lacks an overdrive near C_seg / (g t).

SM1 is the undisturbed 1-read's input difference (the base, which holds VREF's share and the kick left
after the matched INN) less the drop. SM0 is INN, the undisturbed input less the base, less SA_IN,
which is the GBL's final level through the multiplexer's transfer. Below about 0.55 V the selected
input's pass devices stop following the GBL, so SA_IN lags it by up to 60 mV at slow.

Fit
---

``model/fit.py`` is the command of the bench ``model``. At each corner it writes these decks around
``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST`` (the extracted X6 strip) and the project's cells, and runs
them in ngspice on one thread:

===========  =========================================================================================
Deck         What it gives
===========  =========================================================================================
cell_iv      the cell and switch current at 21 GBL levels, a DC sweep
periphery    the slice's periphery without its strip (``rom_periphery``), reading the X6 plan on
             estimated lines: the select lead, the release-to-strobe time, the far wordline's width, the
             base and the undisturbed input
loads        the selected and unselected GBL loads, the segment loads with one and fifteen 0 cells at the
             levels of a read, and a dummy, by charge
edges        the delays of the block runs' drivers, so their far ends cross at the periphery's times
mux          SA_IN at the strobe for a GBL falling to each of 21 levels
column       the extracted strip with no wordline up: the segments' levels at the release for a fresh and a
             held segment, and the victim input's fall from the refill
row          the wordline driver on the slice's row load, to find the pulse that gives the periphery's width
discharge    a 0-read of the extracted strip's selected column at row 20, in a held segment of sixteen 0
             cells; the window is the T for which equation (1) gives its swing
===========  =========================================================================================

The model then reads the nine X images with their plans, and the bench runs the transistor slice
(``benches/xcase6.sp``, extracted strip) at the model's worst image. X3, X6 and X9 share their victim and
differ in their aggressors alone, so the model's margins for them tie within a fraction of a millivolt;
X6 stands for the worst while it is within 1 mV of it, and any other worst image fails the bench, since
it has only X6's extracted strip. ``error_mv`` is the larger magnitude of the SM0 and SM1 differences,
and ``margin_mv`` the model's worst margin.

The amplifier's offset is 0 in the model. Without mismatch its trip lies within about 1 mV of zero at
every corner (note: Bit path), and its kick is in the base.

Results
-------

From the bench ``model`` in CI's whole ``signoff run signoff/arisegrom.toml`` on clean clones of commits
7214e7d and c73e5bd (the same figures), the transistors being the schematic slice with the extracted X6 strip, the model fitted to block
runs of the schematic periphery and the extracted strip:

======  ==========  ==========  ==========  ==========  ========  =========  =========
Corner  SM0 model   SM0 slice   SM1 model   SM1 slice   error     window     base
======  ==========  ==========  ==========  ==========  ========  =========  =========
slow    286.6 mV    284.7 mV    160.9 mV    158.8 mV    2.1 mV    0.593 ns   204.8 mV
tt      440.4 mV    444.8 mV    179.2 mV    180.5 mV    4.4 mV    0.368 ns   206.4 mV
fast    468.9 mV    474.6 mV    186.0 mV    187.9 mV    5.7 mV    0.276 ns   208.1 mV
sf      311.6 mV    312.8 mV    178.5 mV    178.9 mV    1.1 mV    0.461 ns   205.9 mV
fs      526.0 mV    533.4 mV    176.1 mV    177.7 mV    7.4 mV    0.327 ns   206.9 mV
======  ==========  ==========  ==========  ==========  ========  =========  =========

The fourth fit below gave figures within 1 mV of these in ``signoff sim`` runs of each corner before
the sequencer's sense latch changed (note: Sense latch clear racing its set).

A run takes about 2.5 minutes on one thread at slow, most of it the transistor slice and the periphery.

The periphery's probe column, a schematic cell on the real far wordline, swings about 14% more than
the model's equation gives it with the window fitted on the extracted strip (683 against 600 mV at
slow). The extracted cells deliver less charge than the schematic cell on the same wordline; the
cause has not been traced, and the model follows the extracted strip.

Attempts
--------

The bench reached its bound on the fourth fit. Each earlier one is recorded here with what was
wrong.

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
   which the precharge leaves 5 to 8 mV above VDD: the results above.

Planted fault
-------------

The circuit fault ``pulse_timing_cap_large`` draws the pulse generator's timing capacitor at 2.28 um
square instead of 1.14 um. On a copy of commit 2146305 with the patch, one bench at a time with
``signoff sim`` (schematic slice with the extracted strip):

=======================================  ==============  ==============
Figure                                   Design          With the fault
=======================================  ==============  ==============
readback access, slow                    3.939 ns        4.081 ns
read power, tt (the fault's row)         1.163 mW        1.235 mW
X6 SM0 and SM1, slow, transistors        283.8, 158.8    445.7, 157.8
model window, slow                       0.594 ns        0.706 ns
model SM0 and SM1, slow                  286.4, 161.2    430.3, 159.9
=======================================  ==============  ==============

The model's window and its SM0 follow the transistors', and its worst margin, SM1, moves by 1.3 mV
where the transistors' moves by 1.0 mV. Its agreement with the faulted slice is 15.4 mV, just over
the bound, on a window 19% longer than the design's.

Five other slips were tried first, each on the same copy, and rejected because no row catches
them. The model followed each one that it could read:

=============================================  ================================================
Slip                                           Result at slow
=============================================  ================================================
timing node's always-on device 3 um, not 0.3   window 0.46 ns, SM0 247.7 (model 248.5) mV
the same device 0.15 um                        access 3.981 ns, read power 1.188 mW at tt
segment select's output PMOS 0.6 um, not 6     SM1 103.1 (model 102.5) mV
timing device's gate on START's buffer         SM0 192.6 mV
wordline driver's pull-up 0.4 um, not 4        one wrong read in X6, access 4.90 ns; the
                                               model's worst image moved to X7, which the
                                               bench cannot compare
=============================================  ================================================
