Arisegrom datasheet
===================

Arisegrom is a 16 Kb via-programmed microcode ROM for IHP SG13G2, built from sg13_lv devices for
1.08 to 1.32 V and 0 to 105 C. It holds 1024 words of 16 bits in a 128 x 128 array of one-transistor
cells and reads one word per clock. Each output bit has its own group of eight columns, selected by an
8:1 transmission-gate mux, and a StrongARM sense amplifier that compares the selected bitline with a
reference VREF from outside the macro, set at VDD - VOFF with VOFF = 0.155 V.

The figures of this datasheet come from the whole sign-off run of CI on a clean clone of commit
1019399, which ended SIGNOFF PASS, unless a figure names another run.

The contents are set by vias, and the ROM compiler ``romc`` writes them from a ``$readmemh`` image. The
compiler also chooses how each column is built. A column that holds no 0 is one continuous line, and
every other column is split into eight switched segments of 16 cells, of which only the addressed one
is joined to the global bitline. Dummy switch loads are then added to light columns, so that every
global bitline swings inside a narrow band whatever the image holds. This keeps the coupled drop that
two heavily discharging neighbours put on a victim that holds a 1 small against the fixed reference,
so the sensing margin holds on any image. The compiler stops on a garbled image with a message that
names the line (ROM compiler note).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Read clock. A read starts on the rising edge. The address and enable latches are open while CLK
       is low.
   * - CE
     - input
     - Chip enable, active high, latched like the address. With CE low a rising edge starts no read,
       DOUT holds, every segment is cut off its global bitline and the bitlines stay precharged. After
       a standby long enough for the segments to leak, CE's rise, taken straight from the pin, starts
       their charge, and the first read waits until they are charged (see the first read's CE lead
       below).
   * - RST_N
     - input
     - Asynchronous reset, active low. It clears every latch of the sequencer and sets DOUT to 0.
       While RST_N is low with CE high, every segment is held charged.
   * - A[9:0]
     - input
     - Word address. A[2:0] selects the column in each bit's group of eight, A[9:3] the row, of which
       A[9:7] select the segment.
   * - DOUT[15:0]
     - output
     - Read data, valid one access time after the rising edge and held until the next read decides.
       Bit b reads columns 8b to 8b+7.
   * - VREF
     - analog input
     - Sense reference, VDD - 0.155 V. It is sampled by the sixteen amplifiers at each read and decoupled
       on the macro by a 25 um by 25 um kit MIM capacitor.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V.

The benches split VDD into separate supply ports for the strip, the bit path, the row periphery and the
logic, only so that power can be scaled. The macro has one VDD.

All figures below were simulated with the inputs driven through 100 ohm with 50 ps edges, VREF from a
source through 200 ohm, and DOUT loaded by a kit ``sg13g2_buf_1`` and 10 fF of wire.

The logic inputs drive kit standard cells of the sequencer, and RST_N also clears the sixteen output
latches. Their loads below are the kit's Liberty pin capacitances at 1.2 V and 25 C, with the output
latches' clear gates scaled by gate width from the kit inverter's input. Wire is not included.

@table pin_loads.csv pin capacitance_ff basis@

Source: @source pin_loads.csv@.

Read cycle
----------

While CLK is low the address and enable latches are transparent, the row and segment decode follow
the address, and every global bitline is precharged, together with the addressed segment of every
segmented column. At the rising edge the latches close, and the timing block beside the decoder ends
the precharge and starts the wordline pulse in parallel. A pulse replica line on the replica row ends
the pulse, and a replica bitline fires SAE to the sixteen amplifiers, so the window follows the cell
current over the corners (Faster read). The output latches drive DOUT as soon as they take the
decision. DOUT changes only where the new word differs from the last one.

The read ends by itself. Once SAE has fired, the precharge stays off and the input latches stay shut
until every output latch has taken its decision, whatever CLK does meanwhile. A short clock high phase
or a low supply therefore delays the read instead of losing it (Read ended by the clock). The address
and CE may change while CLK is high.

The segments that are not addressed float between reads. While CE is low every segment leaks, and a
replica segment leaks with them. After a standby long enough for the replica to fall through its trip,
CE's rise charges every segment at once, whatever the clock does, and a read whose edge comes before the
replica has charged again starts when it has. With CE at its setup that first read is later than an
ordinary one but within the specified access, and with CE the first-read lead ahead it is as fast as
any other (First read after standby). While RST_N is low with CE high every segment is held charged, so
after power-up the first read at the power-up wait is within the specified access too. The
``standby_read``, ``lead_read`` and ``powerup_read`` rows below read the X3 image at slow in these ways,
at the figures of the pin timing table, with three more reads after the first on the shortest cycle.

The waveforms below are X6, the case with the smallest margin, at slow and 1.08 V on a 5 ns cycle with
2.5 ns of clock high. The first read is an aggressor's 0-read, the second the victim's 1-read on row 40,
whose far wordline is shown, and the third a 0-read of the victim. The differences at the sense inputs
are read where SAE crosses 10% of VDD.

@image read_wave.png Read cycle of X6 at slow, 1.08 V, 0 C (``signoff sim signoff/arisegrom.toml xcase6 --corner slow --at vdd=1.08``, rerun from a copy of its deck that saves these nodes). Schematic slice with the extracted strip.@

Pin timing
----------

The setup and hold of A and CE, the shortest clock phases and the power-up wait are measured on
transistors by their own benches into ``doc/datasheet/timing.csv`` (Pin timing), on the circuit of this
datasheet, with the sequencer as the stock flow routes it. A setup counts an input as taken when the
decoded address or the latched enable has reached its new level at the rising edge, which is the level
the read uses. Where that file lacks a figure, the table says so. In the X benches and readback the address
changes 1 ns before the rising edge, later than its setup below at slow and tt, so those reads also
test a late address, and in readback CE returns 2 ns before the edge after its idle cycle. The clock
is high for 2.5 ns and low for 2.5 ns there (1.8 ns high in the short-clock bench at slow, and 10 ns
cycles below 1.08 V), and the first edge comes 5 ns after the supplies, which rise in 200 ps.

@timing timing.csv@

Characteristics
---------------

The operating range is 1.08 to 1.32 V and 0 to 105 C. The corners of the figures below are these.

=======  =======  ======  ==========  ===========================
Corner   MOS      VDD     Temp        Passives
=======  =======  ======  ==========  ===========================
tt       typical  1.20 V  25 C        typical
slow     ss       1.08 V  0 C         worst case
fast     ff       1.32 V  105 C       best case
sf       sf       1.08 V  0 C         typical
fs       fs       1.32 V  105 C       typical
=======  =======  ======  ==========  ===========================

The X benches also run each corner at both 1.08 and 1.32 V. In the table below the minimum and maximum
are taken over every corner and supply of the run, and the typical value is that of the tt corner (the
range of its runs where it has several). SM1 is the victim's 1-read bitline minus VREF and SM0 is VREF
minus the bitline on a 0-read, both at the sense inputs.

@table characteristics.csv figure min typical max unit min_at max_at runs source@

Source: @source characteristics.csv@.

The clock-to-DOUT access of the readback bench at each corner follows. It reads the default image at
100 MHz with 5 ns of clock high, and the access is the longest over its reads that change DOUT.

@table access_runs.csv corner vdd errors access_ns source@

Source: @source access_runs.csv@.

Read power and standby leakage are scaled from the column bench, which reads an all-zero strip at
100 MHz and then idles with CE low and the clock stopped low. The row periphery and the logic count as
simulated, and the strip's figure per column and the bit path's are scaled to 128 columns and 16 bits.
They are the ``read_power``, ``standby_leakage`` and ``standby_dummies`` rows below.

Specification rows
------------------

Every row of the specification and of the project's own sign-off, at each corner, as the run reports it.
A cell holds the row's figure at that corner, or the range over its supplies or samples, and is empty
where the row does not run. "met" and "missed" are the run's own verdicts. Stretch goals gate nothing.

@table spec_rows.csv figure limit unit tt slow fast sf fs min typical max status source@

Source: @source spec_rows.csv@. Only the strip is extracted in these runs, so signoff marks the rows
"met on the schematic", and the netlist column says "schematic, extracted strip". ``model_agreement`` is
the real-number model's worst margin against the transistor slice at the model's worst image, at each
corner, the model fitted to block runs of the schematic periphery and the extracted strip (Real-number
model). The logic rows come from the sequencer's RTL in Icarus around the model, and the flow rows from
its routed layout (Read sequencer).

Sensing margin
--------------

@image margins.png min(SM0, SM1) of the nine crosstalk cases at every corner and at 1.08 and 1.32 V. The specification's 60 mV applies at slow, 1.08 V, 0 C. Schematic slice with the extracted strip.@

At slow, 1.08 V and 0 C, where the specification sets the margin, the nine cases give the figures
below. The aggressor swing is that of the lighter aggressor during the victim's 1-read, and the window
is the time the far wordline was on before SAE.

@table xcase_runs.csv case errors sm0_mv sm1_mv margin_mv aggressor_mv window_ns | corner=slow vdd=1.08@

Source: @source xcase_runs.csv@.

The figures of the plot at every corner are in ``doc/datasheet/xcase_runs.csv``, one line a run. At
0.96 V the X benches read on a 10 ns cycle, and those runs are the ``x1_low_supply`` to
``x9_low_supply`` rows above.

Sign-off's mismatch rows come from 40 fixed-seed samples of the mismatch image at slow and 1.08 V,
on this read. A longer record of 200 samples (``make mismatch-long``), with the amplifier's own offset
from a trip search on each sample, was taken on the earlier serial read, with VOFF at 0.20 V, and has
not been run again on this read. It is shown for the spread that mismatch gives, not for the margin.

@image mismatch.png Margin of 200 mismatch samples at slow, 1.08 V, 0 C, from doc/mismatch_long.csv (make mismatch-long). Schematic sense path with the extracted strip.@

On that earlier read every sample read correctly, the mean margin was 183.6 mV and sigma 10.8 mV, and
the worst sample gave 151.9 mV.

Layout and area
---------------

The array is drawn as a strip of five columns by 128 rows, with four switch sites and eight dummy sites
a column, from hand-drawn unit cells tiled by a Magic script from the compiler's via map (Drawn strip).
Its columns are 1.00 um apart and its rows 0.765 um. The views below are of ``rom_strip_xcase8`` as
``make layout`` draws it, turned so that the rows run across, and a close-up of the first switch site.

@image strip_whole.png rom_strip_xcase8, whole strip, rows across.@

@image strip_detail.png rom_strip_xcase8, the first switch site between segments 0 and 1 with the row pairs beside it. Metal3 and Via2, which carry the global bitlines and their shields over the cells, are hidden.@

@table strip_size.csv cell width_um height_um area_um2@

Source: @source strip_size.csv@.

Every wordline and segment select runs on a Metal4 strap over its poly, tapped into the poly through
stacked vias in a strap column. The strip's left edge is one, and the macro places one every 16 columns.

The whole macro has not been drawn. The estimate below takes the array from the drawn pitches (128
columns and eight strap columns like the strip's edge, the strip's height with its switch and dummy
sites, and one replica row).
The periphery is each leaf block's device width times the number of its instances in the macro, at the
area per micron of device width of the kit's standard cells that the sequencer, the line buffers and
the completion gates use. To that we add the Liberty area of those standard cells, the MIM capacitors (counted beside the
blocks, although they lie above Metal5 and could sit over them) and 25% of the periphery for the space
between blocks. The estimate has no floorplan behind it, and the drawn macro will differ.

@table area.csv part count basis area_um2@

Source: @source area.csv@.

Not yet characterised
---------------------

The pin timing below 1.08 V, at the sf and fs corners and under mismatch, and for the address bits A1
to A8, is not characterised yet. A read after the clock has stopped for microseconds with CE high, so
that the addressed segment has leaked without a wake-up charge, was run once at fast with the address
at its setup and read correctly with 61 mV of SM1 (First read after standby); it has no row.
