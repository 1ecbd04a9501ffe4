Bench run time
==============

Every whole-circuit bench simulates the slice with the kit's PSP models on one ngspice thread.
Nearly all of the time goes into evaluating the models at each Newton iteration. With ngspice's
accounting on xcase4 at slow, the slice as first built took 1482 time points (459 of them
rejected) and 5645 iterations, and spent 116 s of its 135 s loading the device models and 12.5 s
factoring the matrix. The run time therefore follows the number of MOS devices times the number
of iterations, and the stimulus length matters much less: the quiet half nanosecond before the
first clock edge holds fewer than ten of the 1000 accepted time points. The benches already save
only the nodes that their measures read, so neither a shorter stimulus nor fewer saved nodes was
worth a change.

Two changes, stand-ins for parts that only load a line and the solver, cut an X run to about a
third of the full slice's time.

Stand-ins
---------

Only the rows that some read plan reads keep their wordline drivers (13 rows and the replica).
The other rows of each PCW group never leave 0 V and see the same inputs, so they are one copy of
the wordline driver with every MOS at ``m`` equal to their count, on the group's PCW line as the
real drivers are, with PA and PB at VSS. It drives one line that carries the wire, resistance and
gates of all of its rows, and the strip's cells of those rows sit on that line. The other columns'
cell gates are a ``cparasitic`` of their capacitance at 0 V (0.285 fF a gate from an AC run of the
kit model in ``benches/idle_gate.sp``). The idle rows' PA and PB input gates are merged kit devices
on those lines. The fifteen quiet sense amplifiers see identical inputs, so they become one copy
of the amplifier with every MOS at ``m=15``, every wire fifteen times larger and fifteen MIM
capacitors. The generator writes both copies from the cells' own files, so they follow the cells.
With the extracted strip (676 MOS) and the output buffer, the X6 deck holds 3423 MOS devices with
no stand-in and 1879 with them.

Solver
------

The read benches (X, mismatch and readback) take ``.options method=trap reltol=2e-4`` from
``benches/solver.inc``, after the configuration's gear at 1e-4. The column benches keep gear,
because their long standby stretch is taken in steps of up to 20 ns, where trapezoidal steps can
ring.

Looser settings were tried on xcase4 at slow with the stand-ins. Gear at reltol 1e-3 ran in
39 s but put access 96 ps late and SM0 12 mV high. Gear at 1e-4 with trtol 70 gave the same
error, and gear at 1e-3 with trtol 1 none, so the error comes from the time-step control (local
truncation), not from Newton's tolerance. Gear at 3e-4 (60 s) and gear at 1e-3 with chgtol 1e-15
(65 s) were still slower than trapezoidal integration. Trapezoidal at 1e-4 took 57 s and at 3e-4
41 s, but 3e-4 left SM0 of xcase6 2.4 mV off, so 2e-4 is used.

On the final circuit, the model bench's copy of xcase6 at slow (extracted strip) was run twice
with ngspice on an idle machine, once with its default sparse solver and once with
``.options klu``. Both gave SM0 284.664 mV, SM1 158.795 mV and access 3.9351 ns, in 60.7 and
61.5 s of analysis, so the linear solve is not what takes the time; the kit's device models are
evaluated at every step for every transistor, and the extracted strip alone has 680 of them.

Comparison
----------

``make reference`` copies the benches into ``build/reference`` (``REFERENCE_DIR``), writes the full
slice there with ``make_slice.py --full``, empties ``solver.inc`` so the configuration's gear at
1e-4 applies, and runs ``signoff sim`` on xcase4, xcase6, mismatch (two samples) and readback at
slow 1.08 V (``REFERENCE_BENCHES``, ``REFERENCE_CORNER`` and ``REFERENCE_AT`` choose others). The
table compares it with the same benches after the change, on the schematic, both with the wire
estimates that the slice had before the wire loads note (Wire loads of the slice). Times are
elapsed seconds on one core, on a machine shared with other simulations (load average 4 to 16 on 8
cores), so they vary by about 20%.

=========  ======  =========  ======================  ==============================
Bench      Corner  Run        Seconds                 Figures
=========  ======  =========  ======================  ==============================
xcase4     slow    reference  132 and 123             SM1 238.94, SM0 668.53 mV,
                                                      access 3.5808 ns, window 1.0089 ns
xcase4     slow    new        37                      SM1 238.94, SM0 670.22 mV,
                                                      access 3.5897 ns, window 1.0124 ns
xcase6     slow    reference  154                     SM1 200.65, SM0 668.80 mV,
                                                      access 3.5817 ns, window 1.0096 ns
xcase6     slow    new        37                      SM1 200.65, SM0 670.28 mV,
                                                      access 3.5837 ns, window 1.0122 ns
readback   slow    reference  382                     errors 0, access 3.5951 ns
readback   slow    new        121                     errors 0, access 3.6102 ns
=========  ======  =========  ======================  ==============================

SM1, the smaller margin, moved by less than 0.01 mV, SM0 by up to 1.7 mV, and access by at most
0.42%. The new runs in the table were made with ngspice on the decks that ``signoff sim`` writes,
with the solver line changed from reltol 3e-4, which the first ``signoff sim`` runs used (xcase4
48 s, xcase6 37 s, readback 132 s under a load near 15).

The mismatch bench was compared with the wire estimates of the wire loads note and, because the
read at slow then outlasts the 2.9 ns clock high, with 3.4 ns of clock high in both runs. The
slice puts the rows after the strip and the bit path, so a seeded sample draws the same values for
those with or without the stand-ins. Two samples, ``signoff sim``, schematic:

======  =========  ============  ==========================================
Sample  Run        Seconds       Figures
======  =========  ============  ==========================================
1       reference  116           SM1 211.88, SM0 745.04 mV, access 3.9692 ns
1       new        38            SM1 211.89, SM0 745.31 mV, access 3.9729 ns
2       reference  118           SM1 211.41, SM0 687.50 mV, access 3.9906 ns
2       new        38            SM1 211.51, SM0 685.75 mV, access 3.9929 ns
======  =========  ============  ==========================================

An X run now takes 31 to 40 s, a mismatch sample about 38 s and readback 109 to 117 s at fast,
tt, sf and slow (each read correctly, ``signoff sim``, schematic), within the budgets of 50 s and
4 minutes. The fs corner was not timed.

The read that ends by itself and the extracted strip came later. The X and mismatch runs now
read on a 7 ns cycle and stop 5 ns after the last edge, 21 ns in all against 15.5 ns, and the
extracted strip adds its capacitors. In the whole ``signoff run signoff/arisegrom.toml -j 8``
on commit 749528c, with eight runs at a time on 8 cores, ngspice reported 54 to 62 s of analysis
for each X run, 54 s for each mismatch sample (and about 20 s more for its trip search), and
168 s for each readback run. The run took 27 minutes.

On that circuit ``make reference`` was run again, with single runs of the same benches beside
it. The machine was running five to seven other simulations, so the seconds are high for both.

=========  ======  =========  =======  ===========================================================
Bench      Corner  Run        Seconds  Figures
=========  ======  =========  =======  ===========================================================
xcase4     slow    reference  209      SM1 202.22, SM0 293.09 mV, access 3.9245 ns, window 0.852 ns
xcase4     slow    new        88       SM1 202.23, SM0 287.02 mV, access 3.9295 ns, window 0.843 ns
xcase6     slow    reference  199      SM1 159.17, SM0 289.43 mV, access 3.9242 ns
xcase6     slow    new        78       SM1 158.76, SM0 283.83 mV, access 3.9285 ns
readback   slow    reference  588      errors 0, access 3.9323 ns
readback   slow    new        222      errors 0, access 3.9394 ns
mismatch   slow    reference  189      sample 1: margin 177.77, SM0 293.66 mV, access 3.9383 ns
mismatch   slow    new        58       sample 1: margin 177.63, SM0 287.67 mV, access 3.9396 ns
mismatch   slow    reference  182      sample 2: margin 172.94, SM0 257.42 mV, access 3.9221 ns
mismatch   slow    new        58       sample 2: margin 173.00, SM0 250.91 mV, access 3.9359 ns
=========  ======  =========  =======  ===========================================================

The new mismatch samples are those of the whole sign-off run (eight runs at once), and their
seconds are ngspice's analysis time without the trip search.

SM1, now the smaller margin, agrees within 0.4 mV and access within 0.13%, but SM0 is 6 mV low
with the stand-ins, beyond the 2 mV tolerance. The full slice with the new solver (trapezoidal at
2e-4, the reference's xcase4 deck run in ngspice with that option) gave SM0 293.71 mV and a
0.855 ns window, so the solver is not the cause: the stand-ins end the window about 10 ps early.
They were checked against the full slice before the wordline drivers, the predecoder and the
pulse generator were resized for access, and which stand-in now differs has not been traced.
The X runs also take 70 to 88 s here against the 50 s budget. Both stay on the pending list under
R10_run_budget until the stand-ins are matched again and a run is timed on an idle machine.

Idle rows on their PCW line
---------------------------

To find the stand-in that ended the window early, xcase6 at slow 1.08 V (extracted strip, before
the wordline strap) was run in ngspice on the deck that ``signoff sim`` wrote, with the slice
swapped and trapezoidal integration at reltol 2e-4 in every run. Only the rows' stand-ins moved
the figures.

=======================================  ==========  ==========  ==========  ==========
Slice                                    SM0 (mV)    SM1 (mV)    Window      Access
=======================================  ==========  ==========  ==========  ==========
full, no stand-in                        289.18      158.74      0.852 ns    3.9285 ns
stand-in rows, every amplifier           284.57      159.00      0.843 ns    3.9358 ns
every row, merged amplifiers             289.74      158.70      0.854 ns    3.9336 ns
old stand-ins                            284.66      158.80      0.842 ns    3.9351 ns
stand-in PCW gates as a merged NAND3     289.23      158.82      0.849 ns    3.9376 ns
=======================================  ==========  ==========  ==========  ==========

The old stand-in put each idle row's PCW input NMOS on PCW with its drain and source at VSS, so its
channel formed as soon as PCW passed the threshold. In a real idle row that NMOS sits on top of an
open stack, with its drain at the NAND3's high output, and its channel hardly forms, so the
stand-in loaded PCW too heavily on the rising edge and the read row's wordline rose about 10 ps
late. A merged NAND3 with PA and PB at VSS put SM0 back. The slice now makes each PCW group's idle
rows one copy of the whole driver, as described above, which also merges their 115 pull-downs,
wires and resistors into eight. The deck went from 1946 MOS devices to 1879 and from 172 resistors
to 66.

More solver settings were tried on the same deck. The counts are from ngspice's accounting, which
does not depend on the machine's load. The first two lines are the new stand-ins. The others were
run on the old stand-ins, whose baseline was 4651 iterations and 1125 time points, and their
figures are changes from that baseline.

==================================================  ==========  ===========  ===================
Options                                             Iterations  Time points  Figures
==================================================  ==========  ===========  ===================
trap, reltol 2e-4 (as before)                       4666        1128         as listed above
trap, reltol 2e-4, trtol 10                         4082        937          SM1 -0.3, SM0 +0.7 mV, access +0.4%
trap, reltol 2e-4, trtol 10 (old stand-ins)         4043        940          SM1 -0.5, SM0 -0.3 mV, access +0.05%
trap, reltol 2e-4, trtol 14                         3609        809          SM1 -1.3 mV, access +0.4%
trap, reltol 1e-3, trtol 1.4                        4416        1114         SM1 +0.2 mV
trap, reltol 2e-4, vntol 1e-5, abstol 1e-11         4503        1116         SM1 +0.2 mV
trap, reltol 2e-4, xmu 0.3                          4808        1129         access -77 ps
gear, maxord 2, reltol 2e-4                         6505        1668         slower
trap, reltol 2e-4, bypass 1                         4651        1125         no change
==================================================  ==========  ===========  ===================

Newton's own tolerances barely change the work,
since the circuit needs about four iterations a time point whatever they are, and device bypass
does nothing for the kit's OSDI models. A truncation factor of 10 takes 13% fewer iterations and
keeps the figures within the tolerance, so the read benches use it. The damping factor xmu moved
access by 77 ps and is not used.

With the new stand-ins and trtol 10 side by side with the old slice and solver on the same loaded
machine, xcase6 took 112 s against 132 s of analysis (15% less). ``make reference`` was run again
on that circuit, with the runs of the new slice beside it, each bench alone on one core
(``signoff sim ... -j 1 --corner slow --at vdd=1.08``) while three to six other runs shared the
machine. The mismatch reference was repeated after the full slice was changed to put the read rows'
drivers first: with the rows in row order, a seeded sample drew other values for those drivers than
the slice with stand-ins, which moved SM0 by 5 to 7 mV and SM1 by 0.2 mV.

=========  =========  =======  ===========================================================
Bench      Run        Seconds  Figures
=========  =========  =======  ===========================================================
xcase4     reference  382      SM1 202.22, SM0 293.25 mV, access 3.9277 ns, window 0.852 ns
xcase4     new        115      SM1 202.18, SM0 294.27 mV, access 3.9475 ns, window 0.850 ns
xcase6     reference  451      SM1 159.24, SM0 289.75 mV, access 3.9280 ns
xcase6     new        102      SM1 158.59, SM0 289.95 mV, access 3.9520 ns
mismatch   reference  370      sample 1: margin 177.74, SM1 183.60, SM0 287.31 mV, access 3.9701 ns
mismatch   new        111      sample 1: margin 177.63, SM1 183.49, SM0 285.09 mV, access 3.9897 ns
mismatch   reference  370      sample 2: margin 172.12, SM1 183.39, SM0 375.97 mV, access 3.9409 ns
mismatch   new        110      sample 2: margin 172.15, SM1 183.42, SM0 373.56 mV, access 3.9714 ns
readback   reference  1186     errors 0, access 3.9373 ns
readback   new        382      errors 0, access 3.9576 ns
=========  =========  =======  ===========================================================

The seconds are ngspice's analysis time; for mismatch, the trip search adds about 20 s a sample.
Access agrees within 0.8%, SM1 and the mismatch margin within 0.7 mV and SM0 of the X benches
within 1.1 mV, inside the tolerance of 2 mV and 2%. SM0 of the two mismatch samples is 2.2 and
2.4 mV low, just outside it. On
this machine, with other runs beside it, an X run still takes about 100 s and readback about six
minutes, twice the budget of 50 s and four minutes, so R10_run_budget stays on the pending list
with these figures. The circuit's 1879 transistors, 676 of them in the extracted strip, are
evaluated at every iteration, and no further stand-in is left that does not touch a transistor
that a read switches.

CI runs the tests (one core, about three minutes) and the strip's sign-off (about a minute and a
half) beside the macro's sign-off, which keeps all eight cores busy for most of its run, so their
wall time no longer adds to CI's.

The column bench checks the stand-ins' currents, since the row periphery's leakage is part of the
standby figure. At fast, with the wire estimates of the wire loads note, the full slice gave
9.067 uA of scaled standby and 0.8559 mW of read power, the slice with stand-ins 8.977 uA and
0.8566 mW (``signoff sim`` on the column bench, schematic, 174 s and 94 s). The stand-ins miss
0.09 uA of the row periphery's 5.16 uA, the leakage of driver parts that they leave out, such as
the unread rows' NAND3 stacks.

Standby
-------

The column benches read at 100 MHz, then hold CE low with the clock stopped for 6 us. The
segments that the reads leave charged need about 2 us to leak down at fast (R18), so standby is
the average over the sixth microsecond, and its drift from the fifth is printed beside it
(``standby_drift_pct``). The two agreed within 0.003% at fast and 0.2% at tt. After the reads the
time step may grow to 20 ns. To keep the read power window from being stretched to the next long
step, the bench's logic supply has a point at the end of the stimulus, which puts a time step
there. Without it the read power at fast read 3% high in the slice with stand-ins and 1% high in
the full slice.

The X7 image, with seven dummy switches in four of the five strip columns, has its own standby
bench (``column_dummies``) and row, ``standby_dummies``, with the same 12 uA bound at fast. It gave
8.918 uA against 8.977 uA for the all-zero image (``signoff sim`` at fast, schematic, 74 s). The
dummies do not dominate: the strip draws 13.3 nA a column on X7 and 13.5 nA on the all-zero image,
whose 0 cells leak from their segments instead, and the row periphery (5.07 uA: wordline drivers,
predecoders and segment select drivers) is more than half of either figure.

The parallel read
-----------------

CI on a clean clone of commit 1019399, the parallel read with the READY detector whose input is a PMOS,
took 2881 s of wall time on 8 cores and 16804 s of ngspice analysis time summed over its 220 runs. The
macro's spec group took 2526 s and its planted faults 269 s after it. Both figures are above the
30-minute aim and the 12,000 s that a 2-core machine allows, and R10 stays on the pending list.

Three changes made the runs longer. The READY detector costs an X run about 20% more: xcase6 at slow
1.08 V took 72 s of analysis on the tree of 1019399 against 59 s on that of db1ca74, which has the
detector with an NMOS input, one run each on an idle machine. Each mismatch sample's offset search now
runs, at about 28 s. The model bench's column block, which runs the read on the timing block and the
sequencer, doubled the bench (1568 s against 831 s). Readback moved from a 10 ns to a 5 ns cycle but
took as long (1267 s for its five runs in CI on 8fbfec9 against 1263 s on 1ed49ee), because the solver's work follows the reads and
not the idle time between them. Clean clones of 8fbfec9 and 1ed49ee took 2451 s with 15069 s and
1896 s with 11632 s.

The wake-up charge from CE's pin
--------------------------------

CI on a clean clone of commit fff43e0, where the wake-up charge starts from CE's pin and is held through
reset (note: Wake-up charge inside the first read), took 1997 s of wall time on 8 cores and 11764 s of
ngspice analysis time summed over its 222 runs. The macro's spec group took 1734 s and its planted faults
211 s. The analysis time is inside the 12,000 s that a 2-core machine allows, but the wall time is
still above the 30-minute aim, so R10 stays on the pending list.

=================== ======== ===========
Bench               Runs     Analysis
=================== ======== ===========
mismatch            40       2238 s
model               65       1436 s
readback            5        931 s
xcase1 to xcase9    11 each  595 to 697 s each
column              2        413 s
powerup_read        1        120 s
standby_read        1        86 s
=================== ======== ===========

The X benches took about a fifth less than before: xcase6 at slow 1.08 V took 51 s against 72 s on the
tree of 1019399. The two new benches add 206 s. Where in the X runs the time was saved was not traced.

With the ``lead_read`` bench added, CI on a clean clone of commit cf76041 took 2022 s of wall time and
12015 s of analysis in 223 runs, 15 s above the 12,000 s.
