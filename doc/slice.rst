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
with the wire estimate and a Metal1 resistance. The wire estimates and their sources are in the
wire loads note (Wire loads of the slice). START is the far end of PRE_N.

Only the rows that a bench's read plan reads keep their own wordline drivers. The other rows of
each PCW group are one merged copy of the driver on that group's PCW line, with PA and PB at VSS,
driving one line that carries all of their wires and gates, and their PA and PB input gates are
merged onto those lines. The fifteen quiet sense amplifiers on SAE and VREF are one merged copy. Both are described, with the runs that check them, in the run time note (Bench run
time). ``make_slice.py --full`` writes the slice with every driver and amplifier as its own
instance.

Supplies
--------

The strip, the bit path, the row periphery, the logic, the extra amplifiers and the quiet columns
each have their own supply port at the same voltage, so the column bench can scale read power and
leakage to the macro (row periphery and logic as simulated, 16 bit paths, 128 strip columns).

Run time
--------

An X run takes about 100 s on one core at slow on this machine, with other runs beside it, and
readback about five minutes (Bench run time).
