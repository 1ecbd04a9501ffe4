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
