Sense offset in the mismatch margin
===================================

The mismatch bench takes SM0 and SM1 as INP - INN when SAE crosses 10% of VDD. Mismatch inside
the StrongARM does not change that voltage, so each sample also carries its amplifier's offset,
the input at which the amplifier turns from 0 to 1 (positive when it needs INP above INN to read
1). The margin of a sample is min(SM0 + offset, SM1 - offset).

Trip history
------------

The ``sense_history`` bench (``benches/sense_history.sp`` on ``benches/bit_path.inc``) runs the
slice's own bit path cells with the slice's loads: precharge, the 8:1 mux with seven precharged
unread columns, the amplifier and the output latch into a kit buffer, with clocks through kit
buffers and VREF through 200 ohm onto the macro's MIM decoupling. A kit transmission gate joins
the bitline to a level source while a cell would conduct, so each read ends on a floating
bitline. A trial is two reads: the first sets the previous decision (a 0-read 600 mV under VREF
or a 1-read 240 mV over it), the second is at the trial level. Ten bisection steps over
+-100 mV bracket the trip to about 0.2 mV, measured as INP - INN at SAE 10% and judged on DOUT.
``benches/sense_trip.py`` turns the printed trials into the four trips and their largest
difference (``history_mv``).

Two causes came out of it.

The larger one is the strobe. Falling with a 2.9 ns clock high, SAE is high for about 0.3 ns
at slow. Near the trip both amplifier outputs hang near mid-rail for up to 1 ns, and the strobe
ends before the output latch has flipped, so DOUT keeps the previous value. With the present
strobe the bench (run by hand at slow, schematic) read 0 after a 0 up to +94 mV, and 1 after a
1 still at -81 mV, the end of its search. With the latch widened as below it read 0 after a 0
at +106 mV. A 1-read with less than about 110 mV of SM1 after a 0-read is lost. This is the lost read of design review R14, and the read
that ends by itself cures it, so the bench holds SAE for 0.9 ns on the 4.5 ns cycle, as that
read will. It stays listed as ``sense_lost_read`` until the slice has it.

The smaller one is the amplifier itself. With the strobe held, the trip at slow was 0.43 mV
after a 0 and -0.67 mV after a 1 on the 4.5 ns cycle, -0.12 and -0.11 mV on the 10 ns cycle
(1.1 mV apart), while tt and fast showed no history. Near the trip at ss, 1.08 V and 0 C the
latch spends about 0.5 ns with both outputs near 0.55 V, where its devices are barely on, and
the floating tail starts each read 23 mV apart after a 0 and after a 1 (0.553 V against
0.576 V at SAE 10%). These runs were made by hand with sizes altered:

==========================================  ==========  ==========  ==========  ==========  ==========
Amplifier at slow, strobe held              after 0,    after 1,    after 0,    after 1,    largest
                                            4.5 ns      4.5 ns      10 ns       10 ns       difference
==========================================  ==========  ==========  ==========  ==========  ==========
first cut (latch NMOS 1 um, PMOS 0.6 um)    0.43        -0.67       -0.12       -0.11       1.10
sampling PMOS 0.6 um, dummy 0.4 um          0.03        -1.18                               1.21
sampling PMOS 1.2 um, dummy 0.8 um          -0.88       -2.12                               1.24
tail reset PMOS 0.3 um to VDD               1.48        -0.70       0.40        0.40        2.18
latch NMOS 2 um, PMOS 1.2 um (kept)         0.39        -0.50       0.07        -0.11       0.89
latch NMOS 3 um, PMOS 1.8 um                0.55        -0.52       0.07        0.08        1.07
==========================================  ==========  ==========  ==========  ==========  ==========

All trips are in mV. A faster reference sampler moves both trips together, so the recovery of
the INN hold node is not the cause, and resetting the tail made it worse. A latch twice as
wide regenerates faster out of mid-rail and brings the four trips within 1 mV. The figures of
the kept sizes at each corner come from ``signoff sim signoff/arisegrom.toml sense_history``
(schematic):

=======  ==============  ==============  =============  =============  ==========
Corner   after 0, 4.5    after 1, 4.5    after 0, 10    after 1, 10    history_mv
=======  ==============  ==============  =============  =============  ==========
slow     0.393           -0.497          0.070          -0.112         0.891
tt       0.056           0.059           0.066          0.066          0.010
fast     0.065           0.066           0.066          0.065          0.001
=======  ==============  ==============  =============  =============  ==========

Offset of each mismatch sample
------------------------------

The mismatch bench stays a plain deck, and a ``post`` script (``benches/sense_trip.py
mismatch``) runs after each sample. It takes the header of the sample's own deck (models with
mismatch, seed, temperature and supply) and its cells, runs the ``sense_history`` deck cut to
one case, the trip after a 0 on the 4.5 ns cycle, which is the condition of the bench's 1-read,
and prints ``offset_mv`` and the margin with it as ``margin_mv``. The margin at the inputs
stays in the log as ``input_margin_mv``.

Measuring the slice's own amplifier after its three reads was not chosen. A bisection needs
about ten more read cycles of the whole slice, some 45 ns, which would take a sample that is
already at 120 s to several minutes. The bit path deck with the sample's seed is an independent
draw of the same distribution. The
input margin is set by the cells and the bitline and the offset by the amplifier's devices, and
the two share no device, so adding an independent offset to the input margin gives the margin's
distribution, which is what the 40-sample row and its sigma judge. The same seed in the smaller
deck hands the amplifier's devices other draws of the kit's mismatch models, so the offset of
a sample is not that of the slice's own amplifier, and the row does not need it to be. One case serves, because the four
trips agree within 1 mV after the mend while the offset's sigma is near 8 mV.

Three samples at slow 1.08 V (``signoff sim signoff/arisegrom.toml mismatch --corner slow
--samples 3 -j 2``, schematic) gave:

======  ================  ==========  ==========
Seed    input margin, mV  offset, mV  margin, mV
======  ================  ==========  ==========
1       216.5             -8.0        224.5
2       216.8             -14.6       231.5
3       216.9             10.4        206.5
======  ================  ==========  ==========

Sigma over mean of the margin is 0.058 against 0.25 for the row. A sample took about 130 s for
the slice deck and 19 s for the trip search on one core. The 200-sample run of design review
R7 is ``make mismatch-long``, which records each sample in ``doc/mismatch_long.csv`` and the mean,
sigma and worst sample in ``doc/mismatch_long.summary``.

Those three samples came before the read that ends by itself, the drawn strip and VOFF at 0.20 V.
On the final circuit ``make mismatch-long LONG_JOBS=5`` ran 200 fixed-seed samples at slow
1.08 V (schematic slice with the extracted mismatch strip, about 50 minutes on 8 cores beside
other runs). Every sample read correctly. The margin with the amplifier's offset has a mean of
183.6 mV and a sigma of 10.8 mV, so sigma over mean is 0.059 and the mean lies 17 sigma above
zero. The worst sample (seed 36) has 151.9 mV. The 40-sample row of the sign-off run gave 0.069.

Note that after the latch was widened, access in xcase4 at slow rose from 3.58 to 3.66 ns
(``signoff sim signoff/arisegrom.toml xcase4 --corner slow --at vdd=1.08``, schematic), while
SM0 (668.5 mV), SM1 (238.9 mV) and the margin did not move.

Earlier attempts
----------------

The three ways below were tried before the history was understood. Each strobed its copy with
the amplifier still carrying the 1 um latch.

First attempt, not kept
^^^^^^^^^^^^^^^^^^^^^^^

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
^^^^^^^^^^^^^^^^^^^^^^^^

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
^^^^^^^^^^^^^^^^^^^^^^^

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

The searches moved with their conditions because the trip itself kept the previous decision,
through the short strobe and the slow 1 um latch described above.

Margin at the inputs alone
^^^^^^^^^^^^^^^^^^^^^^^^^^

Four mismatch samples at slow 1.08 V, before the offset was added (``signoff sim
signoff/arisegrom.toml mismatch --corner slow --samples 4``, schematic), gave a margin of 216.5
to 217.6 mV with a sigma of 0.45 mV. The 1-read sets the margin, and its bitline barely moves,
so cell and bitline mismatch hardly reach it, and the amplifier's offset now sets the sigma.
