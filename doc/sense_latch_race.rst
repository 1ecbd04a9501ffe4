Sense latch clear racing its set
================================

The sense latch is set by TAKEN and was cleared while DONE was low. When a read outlasts the
clock's high phase, TAKEN comes with CLK low, and TAKEN itself ends the read: PRE_N falls at
once, and the precharge that follows makes DONE fall. The latch then had to set before DONE
fell. In the slice DONE falls only after START, the far end of the PRE_N line, has passed
through the pulse generator, and the latch wins by a few gate delays that nothing checks.

The macro's model drops DONE at the same instant as PRE_N, and the logic bench found the
race. In the case of a read in flight after a 50 ps high phase, the latch never set, so the
read latch stayed set. Each time TAKEN fell, PRE_N rose again with CLK low, and the sequencer
read the new address over again until CLK rose. With the model's fit at the typical corner the
bench counts six failures on the old clear, among them releases of PRE_N without CLKG and three
strobes in one read (``tb/run_logic.py`` on a copy of the RTL with the old clear, which
``tests/test_logic.py`` keeps as a test).

The fix clears the latch only while DONE and TAKEN are both low, so TAKEN sets it whatever
DONE does, and the clear comes when TAKEN falls. Yosys now maps the clear onto an
``sg13g2_o21ai_1`` and an inverter in place of an ``sg13g2_and2_1``. Where DONE falls after
the latch has set, as in the slice, nothing changes. The 93 vectors of
``tests/test_sequencer.py``, which never hold TAKEN high with DONE low, give the same
outputs on the RTL and on the new transistor netlist.

The slice was run again with the new netlist, one bench at a time with ``signoff sim`` (schematic
slice with the extracted strip). ``xshort`` at slow and 1.08 V, whose read outlasts 1.8 ns of
clock high, gave no wrong read, a capture 1.338 ns before the precharge release and an access of
3.936 ns. ``readback`` at the typical corner gave no wrong read in its eight reads, with an
access of 2.432 ns. The other benches and corners have not been run on it.

In the sequencer of the re-timed read, DONE is gone and the timing block drops SAE with the
precharge, so TAKEN falls only once CLK is low. The latch is now cleared while CLK and TAKEN are
both low. The same race would come back if the low clock alone cleared it, since a read that
outlasts the high phase is decided with CLK low. ``tests/test_logic.py`` keeps that clear as a
test, and the planted fault ``sequencer_sense_clear_on_clock`` plants it in the logic bench.
