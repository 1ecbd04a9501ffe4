Sense offset in the mismatch margin
===================================

The mismatch bench takes SM0 and SM1 as INP - INN when SAE crosses 10% of VDD. Mismatch inside
the StrongARM does not change that voltage, so the amplifier's own offset is missing from the
margin's sigma. Eight samples of the sense_offset block bench at slow put that offset's sigma near 11 mV;
added in quadrature to a bitline and reference spread of 16 mV it would raise sigma by about a
fifth. The row stays open until each sample carries an offset.

First attempt, not kept
-----------------------

A second bit path of the same cells (mux, amplifier, output latch, 15 fF bitline) was run
beside the slice in the mismatch deck, with its own mismatch draw. A switch held its bitline on
a staircase of levels about the reference, and ideal sample-and-holds kept INP - INN at SAE 10%
on each strobe, so the first strobe that decided 1 and the one before it bracketed the offset.

Run standalone at ss, 0 C, 1.08 V with no mismatch and a strobe every 0.8 ns, it gave 8.6 mV,
where the sense_offset bench, which strobes the same amplifier every 10 ns, gave about 1 mV
when the dummy switch was sized. Cause, from the waveforms of the same copy strobed every
0.55 ns: the amplifier's reset edge is slow by design (the falling SAE is not timed), so the
reset phase shrank to about 0.2 ns and the outputs did not return high; and the hold capacitor
behind INN, recharged through a 0.3 um switch, did not recover from each strobe's kick before
the next. A copy strobed faster than the read measures its own cadence, not the read.

Fix still to build: the offset has to come from strobes at the read cycle's timing. Either the
mismatch deck runs on past the three reads with a successive-approximation search of six or so
strobes at the read cycle on the copy, or the offset is found on the slice's own amplifier
after the reads, by the same search with the bitline driven from the bench. Both lengthen the
mismatch run past its budget of R10, which is already missed.

What the missing term is worth here
-----------------------------------

Four mismatch samples at slow 1.08 V (``signoff sim signoff/arisegrom.toml mismatch --corner
slow --samples 4``, schematic) gave a margin of 216.5 to 217.6 mV with a sigma of 0.45 mV. The
1-read sets the margin, and its bitline barely moves, so cell and bitline mismatch hardly reach
it. An amplifier offset with a sigma of 11 mV would then dominate sigma and put sigma over mean
near 0.05, under the 0.25 of the row, with the mean some 20 sigma out. That is an estimate from
two separate benches, not a measurement of one sample, so the row's open item stays.
