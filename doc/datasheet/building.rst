Building the datasheet
======================

``doc/datasheet.rst`` is written by ``doc/datasheet/build.py`` from ``template.rst`` in this folder. A line
``@table FILE COLUMNS@`` in the template becomes a table of those columns of a CSV (after a ``|``, such
as ``| corner=slow vdd=1.08``, only of the records that match), ``@source FILE@`` the run that its
first line names, ``@image FILE CAPTION@`` a figure, and ``@timing timing.csv@`` the pin timing table. The
build stops when a CSV, a column or an image is missing, when an image is over 150 kB, and on a line
that starts with ``@`` but is no placeholder. Edit the template, never the rst.

Two make targets feed it.

.. list-table::
   :header-rows: 1

   * - Command
     - What it writes
   * - ``make datasheet-data RUN=build/signoff/arisegrom``
     - ``spec_rows.csv``, ``characteristics.csv``, ``access_runs.csv`` and ``xcase_runs.csv`` from a whole
       signoff run (``tables.py``)
   * - ``make datasheet``
     - the strip's views and size (``strip_image.py``, KLayout), ``area.csv``, ``pin_loads.csv``, the read
       waveform from a run of its own (``read_wave.py``), the margin plot and the mismatch histogram
       (``plots.py``), then the rst

``tables.py`` takes each row's verdict from the run's ``report.json`` and its figures from
``values.csv`` and from the ``run.log`` of each bench run. A run with any failed measure gives no figures,
since others may rest on it. The run's commit is told by matching the hashes that ``report.json`` keeps
of its committed inputs against the commits of the branch made before ``report.json`` was written, so a
copied run folder whose file times were lost can match nothing, and the CSVs then say so. ``timing.csv`` comes from the pin timing benches
(``make characterise``), not from these scripts.

Failures met
------------

**Models not loaded in the deck copy.** The first copy of the X6 deck ran ngspice without the kit's
OSDI models, because signoff loads them from a start-up file of its own. ``read_wave.py`` now points
``SPICE_USERINIT_DIR`` at the run's ``spice`` folder, so the copy loads exactly what the run loaded.

**Analysis run twice.** With a ``.control`` block, ngspice in batch mode ran the transient again after
the block ended. Every measure of that second pass failed and came last in the log, and the run took
twice as long. The block now ends with ``quit``, and the copy's SM0, SM1 and wrong reads must equal
the run's before the plot is drawn.
