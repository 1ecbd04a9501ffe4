Wire loads of the slice
=======================

Until the macro is drawn, every line of ``rom_slice`` carries an estimated wire capacitance as a
kit ``cparasitic``. The estimate is the line's length times a capacitance per micron for its kind
of wire, and the lengths follow the drawn pitches of the strip, which ``netlist/make_slice.py``
holds as constants (row pitch 0.765 um, column pitch 1.00 um, switch site 2.45 um, dummy site
1.02 um, tap row 0.8 um). The array is then 128 um wide, the decoder 107.7 um high from row 0
to the top of segment 7, and a bitline 116.7 um long.

Capacitance per micron
----------------------

The values come from the kit's Magic extraction rules in their nominal style, the rules with which
the strip will be extracted. ``netlist/wire_rules.tcl`` draws three parallel 100 um lines for each
kind of wire, and Magic extracts the middle one against its grounded neighbours.

============  ======================================================  ==========
Kind          Geometry                                                fF per um
============  ======================================================  ==========
row           Metal4 strap, 0.20 um wide, over the drawn array        0.254
bitline       Metal3, 0.20 um wide, grounded shields 0.21 um away     0.448
route         Metal2, 0.20 um wide, neighbours at twice min. pitch    0.153
============  ======================================================  ==========

In aF, the rules give an area term per um² of 35.0 (Metal1), 18.2 (Metal2) and 12.0 (Metal3), a
fringe per um of open edge of 39.6, 34.8 and 31.4, and a sidewall coupling of 28.7, 41.0 and 37.7
divided by the spacing (less a small offset). The sidewall dominates wherever a neighbour is close,
so a minimum-width Metal3 bitline between shields at minimum space has 0.22 fF/um to each shield
and 0.45 fF/um in all, more than twice the 0.2 fF/um of the first estimate. For comparison, the
kit's OpenROAD layer values, fitted on routed designs, are 0.169 fF/um for Metal2 and 0.183 fF/um
for Metal3, close to the route kind above.

The row value is the drawn strap's, from the extracted strip (Drawn strip, Wordline straps). The
kit's rules alone give 0.226 fF/um for three parallel Metal4 lines at the strap's spaces, and the
bitlines and shields below add the rest. Routes in the periphery are not drawn yet, so we assume a minimum-width Metal2 line with a free
track on each side. Lines that cross above or below are left out.

Each line
---------

Metal4 resistance is 0.088 ohm a square in the same rules, so half a row (64 um of the 0.20 um
strap) is 28 ohm, placed between the near and far halves of each wordline and segment select.

========================  =======  =============  ============  ===========
Line                      Kind     Length (um)    Wire (fF)     Before (fF)
========================  =======  =============  ============  ===========
Wordline, each half       row      64             16.3          5.12
PA0 to PA3, PB0 to PB3    route    107.7          16.5          9.2
PCW0 to PCW7              route    12.2 to 107.7  1.87 to 16.5  1.15
Replica PCW               route    107.7          16.5          1.15
SS feeder up the decoder  route    12.2 to 93.0   1.87 to 14.2  none
SS across, each half      row      64             16.3          5.12
WLP                       route    100            15.3          none
DONE                      route    100            15.3          none
PRE_N, each quarter       route    32             4.90          2.56
SAE                       route    128            19.6          10.2
YSEL and YSEL_N, each     route    128            19.6          10.2
VREF                      route    128            19.6          10.2
Quiet bitlines (3)        bitline  116.7          52.3          12
========================  =======  =============  ============  ===========

A PCW line climbs the decoder from the predecoder beside row 0 to its segment and then runs past
the segment's 16 wordline drivers. The replica PCW gets the wire of the farthest one, PCW7, and the
gates of 15 real drivers' PCW inputs, so the replica row is never faster than a real row and the
window it times is never shorter than T_WL. Each segment select climbs to its switch site before
it crosses the array.

Open points
-----------

The strip's own bitline wire comes from the compiler's element table (9 fF a column), not from the
slice. At the drawn pitch with its shields the rules above give 52 fF, so the extracted strip will
load each bitline far more than the schematic does, and the swing and SM0 at slow will fall.

Each wordline and segment select is strapped on Metal4 and tapped into its poly in a strap column
every 16 columns (the strip's edge column is one). The poly between two taps, at most 8 um of
0.13 um GatPoly at 7 ohm a square with eight cell gates, adds about 1 ps at the far cell, which the
slice leaves out.

Effect on the benches
---------------------

The heavier lines slow the read chain at slow by about 0.37 ns. The replica PCW alone went from
1.15 fF and weaker gates to 16.5 fF and the gates of 15 real PCW inputs, and WLP and DONE gained
15 fF each. On xcase4 at slow 1.08 V the far wordline of the 1-read is now on from 1.41 ns to
2.55 ns after the clock edge (1.35 ns to 2.36 ns before), so DONE comes after the X benches' 2.9 ns
clock high has ended. SAE is CLKG and DONE, so it never rises, and the 1-read is lost. This is the
failure that the read ending by itself (R14) removes. These runs were made after the change, all
on the schematic with the stand-ins and the read benches' solver (Bench run time):

==============  ======  =======  ============================================================
Bench           Corner  Seconds  Figures
==============  ======  =======  ============================================================
xcase4          slow    31       no strobe after the clock high ends, the 1-read is lost
xcase6          slow    34       no strobe, as xcase4
xcase4, 3.4 ns  slow    33       SM1 232.5, SM0 720.5 mV, access 3.98 ns, window 1.14 ns
readback        slow    116      errors 0, access 3.998 ns (full slice with gear: 3.986 ns, 385 s)
column          tt      105      read power 0.682 mW, standby 0.089 uA, drift 0.2%
column          fast    94       standby 8.977 uA, drift 0.002%, read power 0.857 mW
column_dummies  fast    74       standby 8.918 uA, drift 0.013%
==============  ======  =======  ============================================================

The xcase4 run with 3.4 ns of clock high is ngspice on the deck that ``signoff sim`` wrote, with
only the clock source changed, and shows the margins that the X benches will give once the read
no longer depends on the clock high. Readback, whose clock high is 5 ns, still reads correctly,
but its access at slow is 2 ps inside the 4.0 ns limit on the schematic.
