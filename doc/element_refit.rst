Element table refit and VOFF
============================

The compiler's element table was first written for the schematic, with 9 fF of GBL wire, 3 fF of
selected load, 20 uA and a 0.5 ns window. It predicted swings of 510 to 697 mV where the
aggressors swung a full supply, so its band and its dummies changed no figure (design review
R16). Once the strip was drawn and extracted we refitted it once, at slow, 1.08 V and 0 C.

Values and the runs behind them
-------------------------------

========================  ========  ==========================================================
Element                   Value     Run
========================  ========  ==========================================================
GBL wire                  36.8 fF   ``signoff extract signoff/arisegrom.toml rom_strip_xcase8``,
                                    GBL3 to VSS and its own segments
GBL to each neighbour     0.17 fF   same extraction, across the grounded shield
LBL segment wire          4.1 fF    same extraction, lbl3_2
LBL to each neighbour     0.06 fF   same extraction
Dummy                     0.76 fF   same extraction, 0.46 fF of riser and vias, plus the drain
                                    junction estimate
Selected load             7.4 fF    ``signoff sim signoff/arisegrom.toml element_fit --corner
                                    slow``, mux and amplifier input
Cell current              40.3 uA   same run, cell and switch averaged over a 0.6 V droop
Window                    0.74 ns   read 1 of ``xcase4`` at slow (582 mV on the table's 51.1 fF)
========================  ========  ==========================================================

The junction values (fixed devices 2.1 fF, switch source 0.1 fF, 0.15 fF a 0 cell) stay estimates
from the drawn diffusion, because the extraction keeps junctions inside the devices. The fitted
window is the time that the cells conduct at their average current. It is shorter than the
0.95 ns that the far wordline stayed above half the supply in that run, because the current
falls as the wordline edges pass.

With the extracted GBL near 37 fF a segment is a small part of any load, so the band needs one
dummy at most, and the X7 aggressors carry one dummy where the old table gave seven. The
compiler's tests and its note were reworked for the new table.

VOFF
----

With the refitted images, the 7 ns X cycle and VOFF at 0.30 V, the extracted X runs at slow and
1.08 V gave a smallest SM0 of 257.3 mV (X7) and a smallest SM1 of 257.4 mV (X6), so 0.30 V was
the centre. Readback access at slow was then 4.21 to 4.22 ns in the X benches, over the 4.0 ns
limit. The 0-read is the slow one: its bitline sits far below VREF, so only the amplifier's INN
device conducts, at VREF = 0.78 V, and the decision took about 0.35 ns longer than a 1-read.

Three changes brought access under the limit. The edges that end the pulse and start DONE were
made as strong as their opposites (the falling PCW, the wordline NAND's PCW pull-up and the
wordline's pull-down), and SAE got a buf_2 ahead of a buf_16, which took about 0.1 ns off. The
pulse generator's timing capacitor went to the kit's smallest MIM and the pulse-ending pull-up
and WLP pull-down were doubled, so the far wordline's window fell from 0.95 to 0.84 ns and every
0-read swings about 75 mV less. VOFF was then set once to
0.20 V, below the new centre of about 0.26 V, because the higher VREF speeds the 0-read's
decision. Both the slice benches and the amplifier's trip search read it from
``benches/reference.inc``.

=====================================  =========  =========  ============
Run (slow, 1.08 V, extracted strip)    SM0 (mV)   SM1 (mV)   Access (ns)
=====================================  =========  =========  ============
xcase3                                 286.9      159.6      3.930
xcase6                                 283.8      158.8      3.929
xcase7                                 281.9      202.2      3.929
xcase9                                 283.8      158.8      3.929
readback (access_time row)             --         --         3.939
=====================================  =========  =========  ============

These are ``signoff sim signoff/arisegrom.toml BENCH --corner slow --at vdd=1.08`` runs on the
schematic slice with the extracted strips. The smaller margin is now SM1, near 159 mV, with the
0-read margin near 282 mV. Access has 61 ps in hand at slow, which is little, and the stretch goal
of 2.5 ns stays far off. The wordline rises about 1.5 ns after the clock edge, through the clock
gate, the PRE_N line, the pulse generator, the predecoder and the wordline driver, and that front
end is where the next access work lies.
