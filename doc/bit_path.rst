Bit path
========

Each of the 16 output bits has one bit path: a precharge PMOS on every global
bitline, an 8:1 transmission-gate mux, a StrongARM sense amplifier compared
against VREF, and an output latch with its DOUT driver. The cells are
``precharge``, ``col_mux``, ``sense_amp`` and ``out_latch``, and the block bench
is ``benches/sense_offset.sp``. The timing follows the architecture, Read cycle.

Operation
---------

While CLK is low, PRE_N is low and the precharge PMOS holds every global
bitline at VDD. The mux joins the bitline chosen by A[2:0] to SA_IN, so SA_IN
is precharged through the mux as well. PRE_N rises with CLKG, the selected
cells discharge their bitlines for T_WL, and SAE rises once the bitlines are
frozen.

The amplifier compares INP (SA_IN) with INN. INN is not VREF itself. It sits on
a replica of the mux: one always-on transmission gate to a 16 fF MIM capacitor
(``ref``), plus seven off gates and a 1 fF wire estimate so that the INN node
carries the same junction and wire load as SA_IN. A PMOS samples VREF onto
``ref`` while SAE is low. SAE opens this switch directly, while the tail is
driven through two inverters, so the reference side is floating before the
input pair turns on. The channel charge that the pair draws then pulls both
inputs down by about the same amount (the design review of the architecture, fault R2). A 0.2 um dummy
PMOS on ``ref``, driven from the inverted SAE, takes back the charge that the
sampling switch releases. INP above INN reads as 1, which leaves OUTP high and
pulls OUTN low.

Both amplifier outputs reset high while SAE is low. In the latch, skewed
inverters turn them into active-high set and reset pulses into a cross-coupled
NOR latch. When SAE falls, both outputs return high, both pulses fall to 0, and
the NOR latch holds. A NAND latch would be forced in that state, so DOUT would
lose a 0 for the whole low phase (the same review, fault R6, and the reason this
cell differs from the NAND latch in the architecture's block table). RST_N low
clears DOUT to 0 at any time. DOUT is driven by an inverter from ``qb`` and is
sized for a kit ``sg13g2_buf_1`` and 10 fF.

Ports
-----

============  =========================================================================  ==========================================
Cell          Ports, in order                                                            Notes
============  =========================================================================  ==========================================
precharge     GBL PRE_N VDD                                                              one per column
col_mux       GBL0..GBL7 YSEL0..YSEL7 YSEL_N0..YSEL_N7 SA_IN VDD VSS                     YSEL high and YSEL_N low on one input
sense_amp     INP INN SAE OUTP OUTN VREF VDD VSS                                         INN is an output for probing, leave it open
out_latch     OUTP OUTN RST_N DOUT VDD VSS                                               DOUT is 0 after RST_N
============  =========================================================================  ==========================================

Sizes
-----

All devices are sg13_lv at L = 0.13 um, with junctions for one unshared
diffusion each (W x 0.34 um, perimeter 2 (W + 0.34 um)).

=====================  =====================  ===============================================================
Device                 W (um)                 Reason
=====================  =====================  ===============================================================
precharge PMOS         0.5                    restores a 1 V swing on 18 fF in 0.65 ns at ss 0 C
mux PMOS, NMOS         0.4, 0.15              deepest SA_IN swing 150 ps after a 20 uA 0-read ends
input pair             2 and 2                about 8 mV of Vt sigma a device, least channel charge
tail                   2                      a wider tail gave no faster decision
latch NMOS, PMOS       2, 1.2                 leaves mid-rail fast enough at ss 0 C that the trip keeps no history
reset PMOS             0.3 (four)             the low phase leaves nanoseconds to reset
reference replica      0.4, 0.15 (eight)      same as the mux, one on and seven off
reference capacitor    cap_cmim 3.2 x 3.2     about 16 fF, the selected bitline with its junctions
sampling PMOS, dummy   0.3, 0.2               dummy width set for about 1 mV of systematic offset
strobe buffer          1/0.5, 0.5/2 (N/P)     skewed for the rising SAE edge
skewed inverters       1.5/0.5 (N/P)          trip at 0.49 V (ss 0 C) to 0.53 V (ff 105 C)
NOR latch              0.6 to 2               2 um series PMOS in the 1-to-0 path
DOUT driver            0.8/1.6 (N/P)          kit buf_1 and 10 fF in about 0.1 ns at ss 0 C
=====================  =====================  ===============================================================

The precharge, mux and trip figures come from sizing runs on the schematic
that are not kept as benches. A freshly selected 1.5 fF segment behind a
0.5 um switch pulls the bitline down by about 12 mV, and the precharge restores
it within 0.1 ns. The segment itself reaches 0.57 V within 0.7 ns at ss 0 C,
91% of its level after 5 ns, and that rate is set by the switch, not by the
precharge PMOS.

The skewed inverters do not reach the 0.3 V trip that the architecture names
as a first target. The NMOS threshold is about 0.5 V at ss 0 C, so a lower trip
needs a PMOS so weak that the set edge becomes slow. In an ss run of the bench
with the first two reads moved to VREF + 5 mV and VREF - 5 mV (inputs of 11 and
0.6 mV at SAE), the winning output dipped to 0.65 and 0.55 V, above the 0.49 V
trip. The NOR latch also settles to the right value if both pulses overlap
briefly, so we kept the trip near 0.5 V.

The mux and amplifier put about 7 fF on the selected bitline (3.9 fF of mux
junctions on SA_IN, 2.2 fF of amplifier input and 0.9 fF of the selected gate,
small-signal at 0.9 V, ss 0 C), plus the SA_IN route. This is more than the
3 fF that the architecture's budget assumes, and the swing figures of the
compiler and the model should use the larger value.

Bench
-----

``sense_offset`` instantiates one of each cell on mux input 3, with a 15 fF
``cparasitic`` bitline, 1 fF on SA_IN, 60 fF on SAE for the other 15
amplifiers and the line, and DOUT loaded by ``sg13g2_buf_1`` and 10 fF. Kit
buffers drive PRE_N, SAE, YSEL and RST_N. VREF is a source at VDD - 0.2 V
behind a 100 ohm ``rsil`` and a 20 x 20 um MIM capacitor. A bench source sets
the bitline through a kit transmission gate that opens 0.25 ns before SAE, as
a cell does when its wordline falls.

The first transient resets the latch and reads 1, 0, 1, 0 and 1 at 100 MHz,
with the bitline at VREF + 60 mV, VREF - 60 mV, VDD, VDD - 1 V and VDD. It
gives the decision delay from SAE at 50% to DOUT at 50% on the two 60 mV
reads, the kickback on INP and INN (the drop within 0.5 ns after SAE crosses
10%) for the bitline above and below VREF, and 20 DOUT checks. ``read_errors``
counts the five decisions, and ``hold_errors`` the 15 checks made about 0.25 ns
after SAE falls, in the middle of the low phase, and about 0.2 ns before the
next SAE.

The offset is then found by bisection between -64 and +64 mV in seven steps of
two-read transients. The first read sets the history (bitline 100 mV above
VREF for the order from above, 100 mV below for the order from below), and the
second read is the trial. Only the level source is altered between trials, so
a mismatch sample keeps its draw. The offset is INP - INN at SAE 10%, averaged
over the last trial on each side of the flip, so a positive offset costs SM1.
A trial whose first read is wrong, an unmeasured value, or a search that does
not bracket the flip point is counted in ``bench_failures`` and leaves the
offset figure at 1000000 mV.

One run takes about 20 s on one thread at ss.

Results
-------

All figures are from the schematic, from runs of ``sense_offset``.

=========================  ===============  ================  =====================
Figure                     ss 1.08 V 0 C    tt 1.2 V 25 C     ff 1.32 V 105 C
=========================  ===============  ================  =====================
offset_above_mv            -0.94            0.15              0.81
offset_below_mv            0.09             -0.08             0.81
kick_inp_above_mv          193.7            231.7             257.9
kick_inn_above_mv          196.6            231.6             259.0
kick_inp_below_mv          173.2            211.2             246.0
kick_inn_below_mv          168.6            209.9             246.8
delay_rise_ns              0.592            0.357             0.252
delay_fall_ns              0.647            0.378             0.266
decision_delay_ns          0.647            0.378             0.266
read_errors, hold_errors   0, 0             0, 0              0, 0
=========================  ===============  ================  =====================

The ss and tt runs use the cap and res corners wcs and typ, and the ff run
bcs. Runs at sf 1.08 V 0 C, fs 1.32 V 105 C, ff 1.08 V 105 C, ss 1.32 V 0 C
and ss 1.08 V 105 C also read and held without error, with offsets between
-0.1 and 1.5 mV and decision delays from 0.27 to 0.62 ns.

With ``mos_ss_mismatch`` at 1.08 V 0 C, one sample a run with seeds 1 to 8,
the offset (mean of the two orders) was 6.4, -7.7, -23.5, 8.8, -6.0, 8.7, 7.3
and -6.6 mV. That is a mean of -1.6 mV and a sample sigma of 11.4 mV. The two
orders agreed within one search step in every sample, and the decision delay
ranged from 0.64 to 0.69 ns. With the input pair's mismatch switched off
(``mm_ok=0``) the same seeds gave a sigma of 5.5 mV, so the pair gives roughly
10 mV of the sigma and the other devices the rest.

Two variants of the ss run show what the offset depends on. A bitline of 12 or
18 fF instead of 15 fF moves it by less than 1 mV. An SA_IN wire of 0 or 2 fF
instead of 1 fF moves it by +16 and -14 mV, because the kick charge is
shared by the local node before the mux gate conducts. The SA_IN route and the
INN wire in the amplifier must therefore be drawn alike, and the level above
must load SA_IN with the same 1 fF estimate.

Open points
-----------

The decision delay at ss is 0.65 ns, against 0.6 ns that the architecture's
access budget gives the amplifier and the latch together. The kick is large
(about 195 mV at ss and 260 mV at ff), which the matched INN makes common mode
but which slows the decision. No standby current, layout or extraction of the
bit path has been run.
