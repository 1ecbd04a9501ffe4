Sense offset in the mismatch margin
===================================

The mismatch bench takes SM0 and SM1 as INP - INN when SAE crosses 10% of VDD. Mismatch inside
the StrongARM does not change that voltage, so the amplifier's own offset is missing from the
margin's sigma. Eight samples of the sense_offset block bench at slow put that offset's sigma
near 11 mV, and the staircase below near 8.4 mV, against a spread of 0.45 mV in the margin the
bench now measures. The row stays open until each sample carries its amplifier's offset.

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

Second attempt, not kept
------------------------

The same copy, strobed every 4 ns with SAE high for 0.65 ns and a first strobe only to bring
it into the cycle, ran a successive-approximation search (steps of 24, 12, 6 and 3 mV) inside a
mismatch run lengthened to 22 ns. With no mismatch at slow it gave 0.8 mV at a 4 ns cadence,
1.4 mV at 8 ns and -5.3 mV at 2 ns, so 4 ns is long enough for the reference sample to recover.

It was checked against a plain staircase of 1 mV steps, one strobe every 4 ns, climbing from
-30 mV, on the same copy for eight seeds of the slow mismatch models (standalone, schematic).
The staircase found trips of 4.7, 19.8, 5.8, -5.1, -1.3, 4.8, -4.2 and 11.9 mV (mean 4.5 mV,
sigma 8.4 mV; with no mismatch 3.8 mV). The search gave 0.7, 21.8, 0.8, -2.1, 0.8, 0.8, -2.2
and 3.9 mV for the same seeds, and six of ten seeds fell into the one 3 mV bin next to the
no-mismatch answer. Cause, as read then: the amplifier's trip seemed to follow its previous
decision. After a 1 it read 1 down to about 2 mV, after a 0 it needed about 4.5 mV (seed 1), so a search that has
just read 1 carries on reading 1 and lands low. The search narrowed the spread it was meant to
measure, so it was not kept.

Third attempt, not kept
-----------------------

The search was run again with a strobe that reads a clear 0 (bitline 100 mV under the search
level) 4 ns before every search strobe, so that each search decision follows a 0, as the
benches' 1-read does; pairs of strobes came every 6 ns and the run would have lasted 30 ns. For
the same eight seeds it gave 3.5, 21.6, 9.6, -2.2, 3.6, 3.7, -2.5 and 15.7 mV (3.6 mV with no
mismatch), 1.2 to 4.9 mV away from the staircase, and again three seeds and the no-mismatch run
shared one bin. On seed 5 the search read 0 at an input of -1.4 mV and 0 again at +2.1 mV,
where the staircase had turned to 1 at -1.3 mV. Cause, as far as was run: the decision depends
on more than INP - INN at SAE 10%. INN sits 6.4 mV higher 2 ns after a strobe than 4 ns after
it, and the bitline's own history differs between a 1 mV staircase and 24 mV search steps, so
the trip moves with the conditions by a few mV. Until the copy reproduces the slice's read
conditions that closely, its offset is not measured to better than about 5 mV, against a
sigma of about 8 mV.

Fix still to build: the offset that matters for SM1 is the trip in the conditions of the
benches' 1-read, which follows a 0-read on a precharged bitline. A staircase from below comes
closest but needs some 60 strobes at 4 ns, which takes the mismatch run far past its budget of
R10, already missed. Measuring the slice's own amplifier after its three reads, with the bench
driving the bitline through the precharge and the real read cycle, keeps the conditions and is
the next thing to try.

How far the trip moves with the previous decision and with the bitline's history at slow is
itself worth a block bench of the amplifier.

What the missing term is worth here
-----------------------------------

Four mismatch samples at slow 1.08 V (``signoff sim signoff/arisegrom.toml mismatch --corner
slow --samples 4``, schematic) gave a margin of 216.5 to 217.6 mV with a sigma of 0.45 mV. The
1-read sets the margin, and its bitline barely moves, so cell and bitline mismatch hardly reach
it. An amplifier offset with the staircase's sigma of 8.4 mV and mean of 4.5 mV would then
dominate sigma and put sigma over mean near 0.04, under the 0.25 of the row, with the mean some
25 sigma out. That is an estimate from two separate runs, not a measurement of one sample, so
the row's open item stays.
