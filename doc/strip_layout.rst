Drawn strip
===========

The strip that the slice simulates (columns 121 to 125 of bit 15, 128 rows, four switch sites,
eight dummy sites) is drawn in Magic on the kit's own technology file. Hand-drawn unit cells in
``layout/`` are tiled by one short script, ``layout/strip.tcl``, which reads the compiler's via map
and paints the long tracks in the top cell. Each wordline and segment select runs on poly through
the cells and carries a Metal4 strap above it, tapped into the poly at the left edge.
``make layout`` (part of ``make build``) writes one leaf cell for each programmed image into
``build/layout/``, named ``rom_strip_xcase1`` to ``rom_strip_xcase9``, ``rom_strip_mismatch``,
``rom_strip_default`` and ``rom_strip_allzero``. The compiler writes the matching leaf netlist
(``strip.sp``, with no estimated wire) and a wrapper ``strip.inc`` that defines the generic
``rom_strip`` around it, so the slice and the benches stay the same for every image and signoff
supplies the extracted leaf.

Unit cells
----------

=================  ===========================================================================
Cell               Content
=================  ===========================================================================
``rom_cell0``      One sg13_lv NMOS, W 0.3 um, L 0.13 um, with its own drain, the drain contact,
                   the Metal1 pad and the Via1 to the local bitline. Half of the shared source,
                   the Metal1 source rail and the Via1 to the VSS track on its right
``rom_cell1``      The same cell without the drain Via1, so its drain floats
``seg_switch``     The switch pair (two NMOS, W 0.6 um) sharing one GBL contact, stacked Via1 and
                   Via2 to the GBL, the two segment select gates, and a substrate tie strip
``seg_strap``      The same site in a continuous column: Metal2 joining both segments and a Via2
                   to the GBL, the select lines crossing no device, and the tie strip
``dummy_switch``   A switch-sized NMOS with its own drain and source, gate on a line tied to VSS,
                   drain on a short Metal2 riser with stacked vias to the GBL
``dummy_slot``     An empty dummy site: the tied gate line and the source rail only
``tap_top``        The substrate tie strip above the dummy sites
``edge_row``,      Strap column of a row pair and of a switch site: each poly line ends in a poly
``edge_site``      contact and a Metal1 pad that carries the port label, with a stacked Via1,
                   Via2 and Via3 through Metal2 and Metal3 pads up to the Metal4 strap
``edge_dummy``,    Left edge of a dummy site and the top tie: the dummy gate lines are tied to
``edge_tap``       VSS, and the leftmost VSS track gets its vias
=================  ===========================================================================

Rows are drawn in mirrored pairs. The odd row is the even row's cell flipped about the shared
source, so the source contact, rail and VSS via of the two cells overlap exactly and every drain
stays the cell's own. A drain via can therefore never program two rows.

Pitches and size
----------------

The row pitch is 0.765 um, 1.53 um a pair. Along a pair we need the drain contact's 0.07 um
enclosure in Activ (Cnt.c), the 0.16 um contact (Cnt.a), 0.11 um from contact to gate (Cnt.f), the
0.13 um gate, the shared source with a contact 0.11 um from each gate, the second gate and drain,
and then the 0.21 um Activ space (Act.b) before the next pair.

The rules give a column pitch of 0.82 um. On Metal3 each column holds its GBL (0.20 um, M3.a) and
one grounded shield track, each 0.21 um from the next (M3.b), and Metal2 holds the local bitline
over the cells and a VSS track between columns at the same widths and spaces. We draw 1.00 um
instead, so the GBL and its shields are 0.30 um apart. At 0.82 um the extracted GBL was too heavy
for the 0-reads at slow (see Failures met below), and the 0.18 um costs 22% in array width. The 0.30 um
Activ of a cell leaves 0.70 um to the next column.

Each switch site adds 2.45 um and each dummy site 1.02 um, with 0.8 um for the top tie strip. The
strip measures 6.07 um by 116.68 um (708.25 um\ :sup:`2`, from ``signoff run signoff/strip.toml``).
The GBLs and the shields run the full height on Metal3, and the Metal2 VSS tracks stop at each
switch site, where they join the shields through Via2 so the GBL pad can be 0.5 um wide.
Substrate ties sit in every switch site and above the dummy sites, so no NMOS is more than about
12 um from a tie (LU.b allows 20 um).

The Metal4 straps are 0.20 um wide and centred on the poly, so the two straps of a row pair are
0.31 um apart and the pairs 0.82 um (M4.b needs 0.21 um). Each runs from its tap to the right edge
of the last column, where the poly ends. The tap fits in the edge column that was already there,
so the strip keeps its size. The vias are stacked on one 0.19 um cut, centred 0.26 um left of the
poly contact. The Metal1 pad grows to 0.22 um high so that Via1 has its 0.01 um enclosure on every
side (V1.c), and the Metal2 and Metal3 pads are 0.55 um by 0.28 um (0.154 um\ :sup:`2`, M2.d and
M3.d need 0.144 um\ :sup:`2`), with 0.23 um to the pad of the other row and 0.275 um to the VSS
track and shield at the column edge. The endcap enclosures (V1.c1, V2.c1, V3.c1, M2.c1 to M4.c1)
are met along the row, where every pad and the strap's own end reach at least 0.05 um past the
cut. Metal4 is used for nothing else in the strip.

Results
-------

``signoff run signoff/strip.toml -j 2`` ends SIGNOFF PASS in about 140 s on this machine, with the
straps drawn: KLayout DRC clean and LVS matched on all twelve strips, the planted fault caught by
LVS, and the coupling row met. The strips measure 708.25 um\ :sup:`2` as before. The planted fault
(``tests/faults/strip_rows_swapped_in_pair.patch``) makes the script take each mirrored cell's bit
from the other row of its pair, and LVS finds the local bitlines of ``rom_strip_default`` wired
differently from its netlist.

The coupling bench (``benches/coupling.sp``) uses the X8 strip. Its victim is segmented and has no
dummy, so its selected load is the bare GBL, which is the lightest victim of any image and gives
the largest ratio. The victim is precharged by a kit PMOS and released, then each neighbouring
GBL in turn is pulled down by a kit NMOS, and the ratio is the victim's drop over the aggressor's.

===========  ==============  ===============  =============
Corner       Left (GBL2)     Right (GBL4)     Limit
===========  ==============  ===============  =============
tt           0.0039          0.0039           0.10 a side
slow         0.0039          0.0039           0.10 a side
fast         0.0041          0.0041           0.10 a side
===========  ==============  ===============  =============

These come from the coupling bench of that run, extracted. The shields leave about 0.17 fF
between neighbouring GBLs, and each GBL has 34 to 38 fF to VSS, nearly all of it Metal3 sidewall
to its two shields. Before the straps the ratios were 0.0042 to 0.0043, and they fall a little
because the straps add load to the victim.

Every bench of the slice now simulates the extracted strip. The X benches at slow 1.08 V give the
figures below (``signoff sim signoff/arisegrom.toml BENCH --corner slow --at vdd=1.08 -j 1``,
extracted strip in the schematic slice, two runs at once).

=======  ========  ========  ==============  =====  =======
Bench    SM0 (mV)  SM1 (mV)  Aggressor (mV)  Wrong  Run (s)
=======  ========  ========  ==============  =====  =======
xcase1   229.4     300.7     776.9           0      121
xcase2   229.5     285.3     775.9           0      120
xcase3   228.9     261.1     775.2           0      130
xcase4   243.4     300.6     811.7           0      124
xcase5   243.5     285.1     810.7           0      124
xcase6   242.9     260.8     810.7           0      128
xcase7   115.7     300.8     720.8           0      133
xcase8   116.1     285.7     719.7           0      125
xcase9   115.5     261.4     719.6           0      122
=======  ========  ========  ==============  =====  =======

The wordline window stays at 1.01 ns. X7 to X9 have the smallest SM0 because their first 0-read is
on column 121, which carries seven dummies that the compiler placed for a 9 fF GBL. The column
bench on the extracted all-zero strip gives 0.958 mW of scaled read power at tt and 8.05 uA of
scaled standby leakage at fast, both within the specification (``signoff sim
signoff/arisegrom.toml column`` at each corner, 174 s and 167 s).

SM0 is now the smaller margin and depends on how far the cell discharges the GBL, so it moves with
cell mismatch. Two samples of the mismatch bench (``--samples 2``, 253 s) read correctly with SM0
of 82.8 and 143.7 mV and SM1 near 285 mV. Two samples say little about sigma, but a spread like
this would miss the 0.25 bound on sigma over mean unless the mean margin rises, which a VOFF
re-centred between SM0 and SM1 would give. The 40-sample run was not made here.

These runs came before the element table's refit, the 7 ns X cycle and VOFF at 0.20 V. With
them, the whole ``signoff run signoff/arisegrom.toml`` on the same strips at this pitch, before the
straps, gives margins of 158.8 to 202.3 mV at slow and 0.069 sigma over mean for the 40 mismatch
samples (note: Element table refit and VOFF, and the README's table).

Wordline straps
---------------

The extracted ``rom_strip_xcase6`` (``signoff extract signoff/strip.toml rom_strip_xcase6``) gives
the strap's cost for the macro's estimate of the other columns. To separate the array from the
tap, we also extracted a copy of the strip whose straps stop at the edge column and took the
difference over the five columns (5.00 um).

==========================================  =============  =============
Figure                                      Inner row      Edge of strip
==========================================  =============  =============
Metal4 strap over the array, fF per um      0.254          0.217 (WL0)
of which to the other row of the pair       0.160          0.160
of which to the next pair's row             0.060          none
Tap and its 0.9 um of strap, fF a row       0.64           0.58
Wordline wiring in the strip, no strap, fF  0.67           0.67
Wordline wiring in the strip, strap, fF     2.58           2.33
==========================================  =============  =============

Most of the load is sidewall to the neighbouring straps, which stay low while a row is read.
Across the 128 columns of the macro an inner wordline's strap is about 32.5 fF, against 0.130 fF/um
for the Metal1 row that the slice assumes (note: Wire loads of the slice).
The kit's Magic rules alone (three parallel 100 um Metal4 lines at the same spaces, as in
``netlist/wire_rules.tcl``) give 0.226 fF/um, and the extracted strip adds about 0.03 fF/um to
the bitlines and shields below. Metal4 has 0.088 ohm a square in the kit's typical extraction rules
(73 and 103 milliohm a square in its low and high variants), so half of a 128 um row at 0.20 um is
320 squares, 28.2 ohm. Via1, Via2 and Via3 add 9 ohm each and the poly contact 15 ohm at every tap.

Each strap crosses every GBL, at 0.015 fF a crossing. GBL3 of X6 has 39.27 fF of wiring with the
straps against 37.21 fF without, the 2.06 fF being its couplings to the 136 straps. Its 34.39 fF
to VSS is unchanged.

The heavier GBL lowers the 0-read swing a little. The X6 bench on the strapped strip at slow
1.08 V (``signoff sim signoff/arisegrom.toml xcase6 --corner slow --at vdd=1.08 -j 1``, schematic
slice with the extracted strip) reads correctly with SM0 of 271.8 mV, SM1 of 159.3 mV and an
aggressor swing of 664.2 mV, against 284.7, 158.8 and 694.1 mV in CI's whole run of c73e5bd
before the straps. The other benches were not run again on the strapped strips. The slice still
models each row as Metal1 (note: Wire loads of the slice), so these runs carry the strap's load
over the five drawn columns only.

Failures met
------------

**Heavy GBL at the rules' pitch.** The first strip was drawn at 0.82 um, with the shields 0.21 um
from each GBL. Its extraction gave each GBL about 52 fF to VSS against the 9 fF of wire that the
schematic assumed, because Magic's rules put Metal3 sidewall at about 0.23 fF/um a side at that
space. The 0-reads then swung less, and at slow 1.08 V SM0 fell from about 670 mV on the schematic
to 67.7 to 68.5 mV on X1 to X6 and 57.6 mV on X7 to X9, under the 60 mV of the specification. Two
mismatch samples gave SM0 of 38.5 and 93.6 mV. The same benches as above ran on that strip. At
1.00 um the shields are 0.30 um away, the sidewall drops to about 0.15 fF/um a side, and X8 gives
116.1 mV.

**Metal2 gap at the dummy sites.** The first dummy's Metal2 riser started at its cell edge, 0.11 um
from the end of segment 7's local bitline (M2.b needs 0.21 um). The riser now starts 0.11 um into its
own cell and runs 0.11 um into the next, so a lone riser still meets the Metal2 area rule.

**Poly overhang at the right edge.** The 0.6 um switch and dummy devices of the last column had
only 0.11 um of poly past Activ (Gat.c needs 0.18 um), because the poly of each tile ends at the
column edge. The script paints short poly end caps on the select and dummy gate lines.

**Odd dummy counts.** Dummies first shared a source in pairs like the bit cells. With seven
dummies the last pair was half filled, and its source diffusion came 0.04 um from the empty
neighbour's gate line (Gat.d needs 0.07 um). Each dummy site now has its own source.

**Port labels on space.** Labels placed in the top cell over a tile's metal were moved to space by
Magic, so they named no net. The script paints a small piece of the label's layer under each label.

**Victim not yet precharged.** The first coupling bench released the victim at 1 ns, when the
55 fF GBL of the 0.82 um strip had reached only 0.78 V at slow through the macro's 0.5 um
precharge PMOS. The lines now precharge for 4 ns, and the victim drifts about 0.03 mV while the
coupled drops are about 4.5 mV.

**Planted fault's build without the via map.** In CI the layout fault's copy of the project
lacked ``build/cases/*/viamap.txt``, and ``make layout`` stopped at the rule that only checked
that the via map existed, so the fault's build failed, which is no catch (``signoff run
signoff/strip.toml`` in a clean clone's CI). The via map is now the target of the compile rule
and the other compiler outputs follow it, so a build folder without it compiles the image again.
