Bench run times over budget
===========================

R10 budgets an X or mismatch run at 50 s on one core at slow and readback at 4 minutes. On the
schematic an X run takes 131 s and a mismatch sample about 120 s at slow 1.08 V, and readback
350 s at tt (``signoff sim`` runs, one ngspice thread each); the whole signoff run took 42 and
50 minutes of CI's 48 and 56 in two runs on clean clones.

Cause: each run simulates the whole slice (128 wordline drivers, predecoders, sequencer, the
strip and sixteen amplifiers) with the kit's PSP models, gear integration and reltol 1e-4,
which the kit needs to avoid 'timestep too small'. Model evaluation, not the matrix, sets the
time: the KLU solver in place of Sparse gave 131 s for the same xcase4 run.

Fix, not built: stand-ins for the parts of the slice that only load a line (the 127 unselected
wordline drivers and the fifteen other amplifiers) once a bench shows they give the same
margins, or fewer and shorter reads per run. Listed as R10_run_budget.
