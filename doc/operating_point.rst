Operating point of the powered slice
====================================

The first whole signoff run stopped in several whole-circuit runs with "Transient op failed,
timestep too small": xcase4 at slow 1.08 V, xcase2 and xcase6 at sf 1.32 V and ten of the forty
mismatch samples. Dynamic gmin stepping, true gmin stepping and source stepping all failed before
the transient operating point did. The same deck ran at other corners and seeds, so the failure
followed small changes in the models rather than the circuit's function.

Cause: the powered slice has many bistable nodes (the sequencer's latches, the pulse generator's
NOR latch, the output latch, sixteen StrongARMs) and floating local bitlines behind open segment
switches, so the operating point with the supplies up has no single solution for ngspice to find.

Fix: every bench now starts unpowered. The six supplies, the reference and every input that
starts high rise from 0 V over the first 200 ps, while reset is held until 0.65 ns and the first
clock edge comes at 2 ns. The operating point is then the trivial unpowered one. Each read's
strobe is found as the first SAE rise after its own clock edge, so glitches on SAE during the
ramp are never taken for a read. xcase4 at slow 1.08 V, which had failed, then ran with
0 errors and a 238.9 mV margin (``signoff sim signoff/arisegrom.toml xcase4 --corner slow``,
schematic).

Found with it: the reference sample starts at 0 V
-------------------------------------------------

With the supplies ramped, the first read at slow 1.08 V sees INN at 0.697 V against a 0.78 V
reference; by the third read it is 0.777 V (same xcase4 run). The sense amplifier's hold
capacitor charges from 0 V through its 0.3 um sampling switch, whose overdrive at ss and 0 C is
small, and a standalone copy of the amplifier took about 10 ns to come within 20 mV. A low INN
shrinks a first 0-read's SM0 (668.5 mV at read 1 against 756.2 mV at read 3 in that run) and
would widen a first 1-read's SM1. No read failed, but the datasheet must give a wait from
power-up to the first read; that figure is not measured yet.
