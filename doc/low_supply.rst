Low-supply reads
================

The stretch rows x1_low_supply to x9_low_supply read the X images at slow and 0.96 V on the
same cycle as at 1.08 V. With the first sequencer none of them strobed: SAE was CLKG and DONE,
and DONE followed the end of the wordline window, which at 0.96 V came 0.5 ns after CLK had
fallen, so the 1-read came out 0 (xcase1 on the 4.5 ns cycle, schematic).

The read now ends by itself (note: Read ended by the clock), so a slow window delays the strobe
instead of losing it. On the 6 ns cycle xcase6 at slow and 0.96 V read its first word right and
its second wrong (``signoff sim signoff/arisegrom.toml xcase6 --corner slow``, schematic), and
on the 7 ns cycle, with the extracted strip, every X bench at 0.96 V still loses its second read
(the whole ``signoff run``), because at that supply the read and the precharge after it outlast
the cycle. The row path
(sequencer, predecoder, wordline NAND and the pulse generator's gate chain) slows much more than
the cell current as the supply falls. Below 1.08 V the macro needs a longer cycle, which the
datasheet has to give once it is measured. The rows stay stretch misses on the pending list.
