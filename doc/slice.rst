Critical-column slice
=====================

``rom_slice`` is written by ``netlist/make_slice.py`` into ``build/slice``. It holds the sequencer
as kit standard cells with kit buffers on its long lines, the row predecoder, all 128 wordline
drivers and the replica row, the pulse generator, the five-column strip from the compiler at the
far end of the wordlines, three quiet mux inputs, one bit path (mux, sense amplifier, output
latch) and the other fifteen sense amplifiers on SAE and VREF.

Line loads
----------

Every control line carries its whole load. Where a line drives more than a hundred gates that
never switch on their own (each wordline, each segment select, PRE_N, each YSEL), the gates outside
the strip and bit path are one kit device with a finger a gate, split at the middle of the line
with the wire estimate and a Metal1 resistance. The 15 extra sense amplifiers are real instances,
so SAE and VREF see their charge. START is the far end of PRE_N.

Supplies
--------

The strip, the bit path, the row periphery, the logic, the extra amplifiers and the quiet columns
each have their own supply port at the same voltage, so the column bench can scale read power and
leakage to the macro (row periphery and logic as simulated, 16 bit paths, 128 strip columns).

Run time
--------

One X run (three reads on a 4.5 ns cycle) took 131 s on one core at slow, and a readback run
(eight reads and a CE-low cycle at 100 MHz) 418 s at tt. Both are over the architecture's budgets
of 50 s and 4 minutes. Most of the time goes to the 128 wordline drivers and the five strip
columns, about 3,500 devices in all.
