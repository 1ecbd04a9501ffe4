Low-supply read outlasts the clock's high phase
===============================================

The stretch rows x1_low_supply to x9_low_supply read the X images at slow and 0.96 V on the same
4.5 ns cycle, with CLK high for 2.9 ns. None of them strobes: xcase1 (``signoff sim
signoff/arisegrom.toml xcase1 --corner slow --at vdd=0.96``, schematic) shows the far wordline
of row 40 on 1.9 ns after CLK rises and off at 3.4 ns, and the whole signoff run found no SAE
rise in any of the nine, with the 1-read coming out 0.

Cause: SAE is CLKG and DONE. DONE follows the end of the wordline window, which at 0.96 V comes
0.5 ns after CLK has fallen, so CLKG is already low and SAE never rises. The delay is in the
row path (sequencer, predecoder, wordline NAND and the pulse generator's gate chain), whose
gates slow much more than the cell current as the supply falls.

Fix, not built: either the datasheet gives a longer clock high time below 1.08 V, or SAE is
armed by CLK rising and held until DONE, so that a slow window delays the read instead of
losing it. The second changes the sequencer's equations and needs its bench, which is not
built yet. The rows stay stretch misses on the pending list.
