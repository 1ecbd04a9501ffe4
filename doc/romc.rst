ROM compiler
============

The compiler ``romc`` turns a code image into the programmed array. It maps the
1024 words onto the 128 x 128 cells, decides for every column whether it is
segmented or continuous, places dummy switch loads on light columns, and writes
the via map, a per-column report of swing and victim load, the netlist of the
five-column strip that the benches simulate, and the read plan of a bench.

It is run from the repository root::

    python3 -m romc compile IMAGE --out DIR [--plan xcase|mismatch|readback]
    python3 -m romc cases --out DIR

``compile`` writes ``viamap.txt``, ``columns.csv``, ``strip.sp`` and ``strip.inc`` into DIR,
and ``plan.inc`` when a plan is asked for. ``cases`` writes the generated test
images described at the end.

Image format
------------

An image is ``$readmemh`` hex with exactly 1024 lines, one 16-bit word a line,
in address order. A word has 1 to 4 hex digits in either case. Trailing
whitespace (including a carriage return) and a missing final newline are
accepted. Address marks, comments, blank lines, leading whitespace, a second
word on a line and any other character are rejected.

A garbled image stops the compiler before anything is written, not even DIR.
The message goes to stderr as ``IMAGE:LINE: what is wrong`` and the exit
status is 2. An empty file is reported at line 1, a short image at the line
after its last word, and a long one at line 1025. A plan that the image cannot
support (for example an all-zero image asked for an X plan) also exits with
status 2 and writes nothing.

Bit b of the word at address A is the cell at row A[9:3] and column
8b + A[2:0]. A 0 bit places a via (``rom_cell0``), a 1 bit leaves it out
(``rom_cell1``). Row r sits in segment r // 16, and switch site i joins
segments 2i and 2i+1 to the GBL.

Column decisions
----------------

A column without a single 0 is continuous. Its four switch sites become straps,
its eight segments join the GBL, and it never 0-reads. Every other column is
segmented, with a switch pair at each site.

The swing of a 0-read follows equation (1) of "Crosstalk-Insensitive
Via-Programming ROMs Using Content-Aware Design Framework" (Section II),
V = I * T_WL / C, where C already holds the coupling to both neighbours. The
load of a 0-read on a segmented column is its GBL part (wire, fixed devices,
dummies and coupling to both neighbour GBLs) plus the accessed segment (wire,
its coupling, the switch junction and 0.15 fF per 0 cell on it). A selected
column adds the mux and sense load.

The band is set on swing. V_min is the swing of the heaviest selected 0-read
the architecture allows, a selected read of a full segment with no dummy
(53.36 fF, 558.9 mV). Every unselected 0-read must swing at most 1.2 V_min, so
its load must be at least 53.36 / 1.2 = 44.47 fF. For each segmented column the
lightest unselected read is the segment with the fewest zeros (at least one).
We add the fewest dummies that lift it into the band. The count is capped so
that the column's own heaviest selected read stays at or below 53.36 fF, since
a heavier one would lower V_min for the whole array, and at 8 sites. When no
allowed count reaches the band, the column gets the largest allowed count and
stays out of the band. The report marks it, and the compiler prints one
warning line for it on stderr. This is not an error.

Because the dummies sit on the GBL, they lift the heaviest and the lightest
read alike. With the extracted GBL near 37 fF the segment is a small part of
any load, so a light column needs one dummy at most, and a column whose
heaviest segment is nearly full can take none and stays just outside the band
(a ratio of at most 1.221).

Victim load and coupled drop
----------------------------

A segmented victim's selected segment sits at VDD - Vtn behind a switch at
cut-off, so its load is the GBL part alone plus the selected load. A continuous
victim carries its eight strapped segments as well. The coupled drop follows
equation (2) of the same paper, summed over both sides, with every coupling
capacitance inside the victim load. A continuous victim couples through its
GBL and its strapped segment (0.17 + 0.06 fF a side). A segmented victim couples
through its GBL, and the aggressors' local lines pull its selected segment down
by 0.06 fF a side, which the switch refills from the GBL. That refill term is
reported on its own and is also part of the total drop.

The aggressors are the two real neighbours, unselected, each at its own swing
for the segment of the row, and silent where they hold 1. The report gives the
worst row of each column, that is, the row where the column holds 1 and the
sum over both sides is largest. The two outer columns of the array see a quiet
line on their outer side.

Element table
-------------

Every value lives in ``romc/elements.py``. They were refitted once, at slow,
1.08 V and 0 C, from the extracted strip and block runs. Wire values come from
``signoff extract signoff/arisegrom.toml rom_strip_xcase8`` (capacitance only),
the cell current and the selected load from the ``element_fit`` bench
(``signoff sim signoff/arisegrom.toml element_fit --corner slow``), and the
window from read 1 of ``xcase4`` at slow (582 mV on the table's 51.1 fF at
40.3 uA). Junctions stay estimates from the drawn diffusion, because the
extraction keeps them in the devices. The window is the time that the cells
see at their average current, shorter than the 0.95 ns that the far wordline
is above half the supply.

=====================================================  ==========
Element                                                Value
=====================================================  ==========
GBL wire to VSS (Metal3 between shields, extracted)    36.8 fF
GBL coupling to each neighbour GBL (extracted)         0.17 fF
Fixed devices on every GBL (estimate)                  2.1 fF
Selected column, mux on and sense input (element_fit)  7.4 fF
LBL segment wire to VSS (extracted)                    4.1 fF
LBL coupling to each neighbour's segment (extracted)   0.06 fF
Switch source junction on a segment (estimate)         0.1 fF
Each 0 cell on a segment (estimate)                    0.15 fF
One dummy switch, riser extracted, junction estimate   0.76 fF
Cell and switch discharge current (element_fit)        40.3 uA
T_WL (fitted to xcase4)                                0.74 ns
Dummy sites a column                                   8
Band, lightest unselected over V_min                   1.2
=====================================================  ==========

Via map
-------

``viamap.txt`` starts with three comment lines beginning with ``#``. The first
names the format (``viamap 1``) and the image. Then come 128 row lines, row 0
first, each 128 characters with column 0 leftmost, ``0`` for a via and ``.``
for none. Then come 128 column lines, each holding the column number, its four
switch sites from site 0 to site 3 (``S`` for a switch pair, ``T`` for a
strap) and its dummy count::

    # viamap 1, generated by romc from tests/cases/xcase7.hex
    ...
    122 SSSS 1
    123 TTTT 0

Column report
-------------

``columns.csv`` has a header line and one row a column. Loads are in fF with
three decimals and swings and drops in mV with one. The swing fields are empty
for a continuous column, which never 0-reads, and its ``in_band`` is ``yes``.

=======================  ==========================================================
Field                    Meaning
=======================  ==========================================================
column                   0 to 127
decision                 ``segmented`` or ``continuous``
zeros                    0 cells in the column
dummies                  dummy switches placed on its GBL
c_heavy_selected_ff      load of its heaviest selected 0-read
c_light_unselected_ff    load of its lightest unselected 0-read
swing_min_mv             swing of the heaviest selected 0-read
swing_max_mv             swing of the lightest unselected 0-read
band_ratio               swing_max_mv over V_min
in_band                  ``yes`` when band_ratio is 1.2 or less
victim_load_ff           load of a selected 1-read
coupled_drop_mv          worst coupled drop on a 1-read, refill included
refill_mv                refill part of that drop
=======================  ==========================================================

Strip netlist
-------------

``strip.sp`` holds the leaf cell ``rom_strip_IMAGE`` (IMAGE is the image file's
name) with the ports ``WL0 .. WL127 SS0 .. SS7 GBL1 .. GBL5 VSS`` for columns 121
to 125 of bit 15. Column 120+k has the port ``GBLk``, cells ``xcell<k>_<row>``,
and dummies ``xdummy<k>_<j>``. A segmented column has segment nodes
``lbl<k>_<s>`` and switch pairs ``xswitch<k>_<i>``. A continuous column's straps
are metal, so its cells sit straight on ``GBLk``. The netlist has no wire or
coupling capacitors, because LVS matches it against the drawn strip and the
benches simulate the extraction. ``strip.inc`` defines the generic ``rom_strip``
with the same ports and one instance ``xarray`` of the leaf, so a probe of a
segment reads ``xslice.xstrip.xarray.lbl3_2``.

Read plans
----------

``plan.inc`` is a list of ``.param`` lines giving the number of reads and, for
each read N, ``rowN``, ``colN`` (A[2:0]) and ``bitN`` (the expected DOUT[15]).
The victim is column 123, its aggressors 122 and 124.

An ``xcase`` plan reads a 0 of column 121 in a segment other than the victim's,
then the victim's 1 at the row R where both aggressors hold 0 and the drop is
worst, then a victim 0 at row Q (outside R's segment where possible). When the
victim has no zero, read 3 is the left aggressor's 0 at R. Ties go to the
X-case rows (R = 40, read 1 at row 8), and otherwise to the lowest row. The
plan also gives ``victim_segment``, which is R // 16. A ``mismatch`` plan is
the same, except that Q is taken in the victim's heaviest segment where both
aggressors hold 1.

A ``readback`` plan makes 8 reads from columns 122 to 124 that alternate 0 and
1, starting with a 0, so DOUT changes on every read after the first. It
includes rows 0 and 127, at least three segments and all three columns.

Generated images
----------------

``python3 -m romc cases --out tests/cases`` writes the committed images. The X
images take the zero counts of the paper's Table I, scaled to 128 rows, for the
aggressors and the victim. Every column 8b+3 holds the victim pattern and every
other column the aggressor pattern. Each aggressor has a 0 at R = 40 and packs
its other zeros into whole segments from segment 7 down, filling segment 2 last.
The victim holds 1 at R and packs its zeros the same way. Column 8b+1 also has a
0 at row 8 for the first read.

============  ===========  =========  ==============================================
Image         Aggressors   Victim     Notes
============  ===========  =========  ==============================================
xcase1        128          0
xcase2        128          64
xcase3        128          127
xcase4        64           0          aggressors out of the band
xcase5        64           64         aggressors out of the band
xcase6        64           127        aggressors out of the band
xcase7        1            0          one dummy on each aggressor
xcase8        1            64         one dummy on each aggressor
xcase9        1            127        one dummy on each aggressor
mismatch      1            64         same pattern as xcase8
allzero       128          128        every word 0000
default       LFSR                    column 8b+1 forced to ones
worst_column  LFSR                    default's worst column in the strip
============  ===========  =========  ==============================================

The mismatch image needs victim zeros in four full segments, an empty victim
segment at the aggressors' zero row and a 0-read between neighbours that hold
1. The X8 counts with this packing already give exactly that, so both files
hold the same words. The default image comes from a 16-bit Galois LFSR (taps
0xB400, seed 0xACE1, 16 steps a word).

The worst_column image lets the slice read the default image's weakest column.
The compiler ranks the default image's columns by the real-number model's
predicted margin at slow (``romc/fitted_slow.txt``) and moves the worst one,
with two columns on each side, into the strip's columns 121 to 125, so it sits
at the victim position 123. A column beyond the array's edge would be taken as
all ones. With the current fit the worst is column 7 (bit 0, A[2:0] = 7), so
columns 5 to 9 of the default image fill the strip; column 125 is then the
continuous column 9. The image is read with an ``xcase`` plan, which reads
column 121 at row 0, the victim's 1 at row 70 and its 0 at row 2.

Figures of the X images
-----------------------

These figures come from the compiler's element table (the refitted values
above), not from a simulation. They were printed by
``python3 -m romc compile tests/cases/xcaseN.hex --out DIR`` for each image and
read from the rows of columns 122 to 124 of ``columns.csv``.

=====  ==========  ===========  ===========  ==========  ================
Case   Victim      Victim load  Aggressor    Drop        Refill in drop
=====  ==========  ===========  ===========  ==========  ================
X1     continuous  80.4 fF      648.9 mV     3.7 mV      0
X2     segmented   46.64 fF     648.9 mV     6.4 mV      1.7 mV
X3     segmented   46.64 fF     648.9 mV     6.4 mV      1.7 mV
X4     continuous  80.4 fF      682.3 mV     3.9 mV      0
X5     segmented   46.64 fF     682.3 mV     6.7 mV      1.8 mV
X6     segmented   46.64 fF     682.3 mV     6.7 mV      1.8 mV
X7     continuous  80.4 fF      670.6 mV     3.8 mV      0
X8     segmented   46.64 fF     670.6 mV     6.6 mV      1.7 mV
X9     segmented   46.64 fF     670.6 mV     6.6 mV      1.7 mV
=====  ==========  ===========  ===========  ==========  ================

The same table gives V_min = 558.9 mV. The aggressors of X4 to X6 swing 1.221
times V_min, because their full segments leave no room for a dummy. The
default image has 112 segmented columns, 57 of them just outside the band with
ratios above 1.200 up to 1.221, and its worst coupled drop is 6.6 mV. The shields
leave so little coupling that the drop is no longer what limits a 1-read at
slow; the extracted X runs compare these loads with the transistors (note:
Element table refit and VOFF).
