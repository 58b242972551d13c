STA of the bench path
=====================

Design
------

The wire bench gives a delay of each line in ngspice and in the own solver.
A timing engineer sees the line through static timing instead, so each bench
point is also written in the files that OpenSTA reads, and OpenSTA times the
same path that ngspice ran. The path is the bench's own, from an input port
through the driver, the line and the inv_2 receiver to an output port.

.. list-table:: The bench path
   :header-rows: 1

   * - Object
     - Name
     - What it is
   * - input port
     - ``in``
     - the bench's 100 ps input ramp (20% to 80%)
   * - instance
     - ``driver``
     - inv_2 (A to Y) or clkbuf_4 (A to X)
   * - net
     - ``line``
     - the line, from the driver's output to the receiver's pin A
   * - instance
     - ``receiver``
     - inv_2
   * - output port
     - ``out``
     - the receiver's output, with the bench's fixed 5 fF

The design is called ``bench_path`` in every file. The path ends at the
receiver's output in OpenSTA and in ngspice alike, so the deck of the wire
bench probes the receiver's output as well as the line.

.. list-table:: Parts
   :header-rows: 1

   * - Part
     - What it does
   * - ``jiskin/bench/files.py``
     - writes a point's three files and judges ``sdf_wire``
   * - ``jiskin/bench/verilog.py``, ``spef.py``, ``sdf.py``
     - the writers, and the readers of SPEF and SDF
   * - ``sta/path.tcl``
     - the OpenSTA script of the bench path
   * - ``jiskin/bench/opensta.py``
     - runs the script on a point's files and reads its records
   * - ``jiskin/sta/stage.py``
     - ``jiskin sta``, its report, CSV and histogram, and the signoff bench
       ``sta``
   * - ``tools/sta_table.py``
     - prints the tables of this note from the records of ``make bench`` and
       ``make sta``

Files of a point
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - File
     - Holds
     - Writer
   * - ``CASE_DRIVER_LENmm.v``
     - the path as a structural Verilog netlist
     - ``jiskin/bench/verilog.py``
   * - ``CASE_DRIVER_LENmm.spef``
     - the RC part of the line as the bench's N pi sections, and each port net
     - ``jiskin/bench/spef.py``
   * - ``CASE_DRIVER_LENmm.sdf``
     - the solver's full-model wire delay of each edge of the line
     - ``jiskin/bench/sdf.py``

The SPEF follows IEEE 1481 with ``*NAME_MAP``, ``*PORTS`` and units of ps, fF
and ohm. Its ``*D_NET`` of the line holds the DC R of the line in N equal
resistors and C/2N at each end of each section, which sums to C/N on every
inner node, the same line that ``segment.add_line`` gives the bench's RC runs.
``*DESIGN_FLOW "PIN_CAP NONE"`` leaves the pin capacitances to the Liberty.
Each port net is a ``*D_NET`` of its own with no capacitance. OpenSTA counts
a pin that no resistor reaches as unannotated, so a resistor of zero joins
the port to its cell pin, since the bench's port nets are ideal.

The SDF follows OVI 3.0 with a timescale of 1 ps. It holds one
``INTERCONNECT`` entry from ``driver/Y`` (or ``driver/X``) to ``receiver/A``
with the line rising first and falling second, each a triple of one value, and
no cell delays. The value is the own solver's full-model wire delay, from the
driver output's 50% to the receiver input's 50%, because the solver is the
fast model that a user would run (architecture, section Bench).

SDF against ngspice
~~~~~~~~~~~~~~~~~~~

The wire delay is small beside the driver delay, about 20 ps against 3 ns for
inv_2 on 5 mm, so a doubled or swapped SDF value would hide inside the path
gate (design review finding 7). The bench therefore reads each SDF back with
its own reader and compares each value with ngspice's full wire delay from
driver output to receiver input, within 5% or 2 ps (spec row ``sdf_wire``).
A value that cannot be read, a triple whose parts differ, or an entry that
lacks an edge stops the bench.

The OpenSTA script
~~~~~~~~~~~~~~~~~~

``sta/path.tcl`` takes the usual order of OpenSTA: ``read_liberty``,
``read_verilog``, ``link_design``, ``read_spef``, the constraints, the RC
timing, then ``read_sdf`` and the timing with the SDF. Its inputs come from
``JISKIN_`` variables of the environment, which ``jiskin/bench/opensta.py``
sets.

* The input transition is the bench's ramp in the Liberty's own slew
  thresholds and derate. Our Liberty measures slew from 20% to 80% with a
  derate of 1, so the 100 ps ramp goes in as 0.1 ns.
* The output load is the receiver's fixed 5 fF, 0.005 pF.
* A virtual clock with zero input and output delays makes the path a timed
  one, and the script takes the arrival at ``out`` for each of its edges and
  the wire delay on the path, receiver input less driver output.

The script fails, and so does every run that calls it, in each of these
cases.

.. list-table::
   :header-rows: 1

   * - Case
     - How the script sees it
   * - any warning or error of OpenSTA
     - ``log_begin`` writes every message to a log, which the script reads at
       the end
   * - a net left unannotated by the SPEF
     - ``report_parasitic_annotation -report_unannotated`` counts an
       unannotated or partly annotated driver
   * - an SDF that leaves the line's net arc unannotated
     - ``report_annotated_delay`` counts the internal net arcs
   * - a slew or load outside its Liberty table
     - ``report_dcalc`` on each cell arc of the path prints the lookup with
       its two index points, and each axis value must lie between them
   * - a path through other pins
     - the pins of the path are compared with the bench path

OpenSTA extrapolates outside a table without a warning, so the last check is
ours (design review finding 6). The Python side fails as well on a non-zero
exit, a ``Warning`` or ``Error`` line, a garbled or missing record, and a run
that does not end with ``path.tcl: done``. Before OpenSTA runs, our own SDF
reader reads the file, because OpenSTA takes an ``INTERCONNECT`` with one
value for both edges.

Corners
~~~~~~~

OpenSTA times a path only against the Liberty of its own corner, and tt is
the one corner written today. At ss and ff OpenSTA still reads every SPEF and
SDF, linked against the first written Liberty with the same cells, with
warnings fatal and every net annotated, but times nothing (design review
finding 23). The configuration's ``[[corner]]`` entries say which corners
have a Liberty, so a corner gains timed paths when its Liberty is written.

Gates
-----

.. list-table::
   :header-rows: 1

   * - Spec row
     - Figure
     - Bound
     - Bench
   * - ``sdf_wire``
     - ``bench.sdf_wire_excess``
     - each SDF value read back against ngspice's full wire delay, 5% or 2 ps
     - ``bench``
   * - ``sta_path``
     - ``sta.path_error_pct``
     - OpenSTA with the SDF against ngspice's full path delay, 10%, at tt
     - ``sta``
   * - ``bench_path_step``
     - ``bench.path_halving_ps``
     - ngspice's delay from the input to the receiver's output when both
       largest steps are halved, 0.5 ps
     - ``bench``
   * - ``sta_path_step``
     - ``sta.path_halving_ps``
     - the same in the ``sta`` bench's own ngspice runs, 0.5 ps, at tt
     - ``sta``

The first two rows are the specification's and locked. ``sta_path`` holds at
tt only, with its reason in the lock, and gains each corner whose Liberty is
written. The other two are our own. The receiver's output sets no ngspice
step, so the reference of ``sta_path`` gets a step check of its own in each
bench that runs it, bounded at under a fiftieth of the path gate on the
shortest bench path (the note The wire bench, section Largest step).
``sta_path_step`` holds where the ``sta`` bench runs ngspice, at the corners
that have their own Liberty.

Normal operation
----------------

``make bench`` writes the three files of every point under
``build/bench/CORNER/``, reads each SDF back for ``sdf_wire``, and keeps the
ngspice delay from the input to the receiver's output in
``build/bench/bench_CORNER.json``. ``make sta`` then runs ``jiskin sta
--corner tt ss ff``, which runs ``sta/path.tcl`` on every point that the bench
wrote.

* At a corner with its own Liberty, each path is timed with Liberty and SPEF
  (RC timing) and again with the SDF, and both are compared with ngspice's
  full run. The RC timing's error goes to ``build/report/sta_rc_error_CORNER.csv``
  and, as a histogram per line length, to ``build/report/sta_rc_error_CORNER.png``.
* At every other corner the files are read and annotated only.
* ``build/report/sta_CORNER.txt`` gives every point.

In ``signoff run`` the bench ``bench`` writes the files of the CI sample and
has OpenSTA read them at every corner. The bench ``sta`` builds the ladders and
the driver models afresh, runs each full line of the CI sample in the solver
for its SDF and in ngspice for the path, writes the files and times them. It
prints ``path_error_pct`` per point, the larger error of the two edges with
the SDF. Each timed point runs again with both largest steps halved, and the
bench prints how far ngspice's path delay moves as ``path_halving_ps``.

Results
-------

The figures below come from ``make bench`` and ``make sta`` on commit
9184ef8, printed by ``tools/sta_table.py``.

.. list-table:: Files and ``sdf_wire`` by corner
   :header-rows: 1

   * - Corner
     - Points
     - Worst ``sdf_wire``
     - Path delay halving, largest move
     - OpenSTA
   * - tt
     - 30
     - 0.376, inv_2 on 5 mm of m4w16, the line rising
     - 0.037 ps
     - timed, no warning, every net annotated
   * - ss
     - 30
     - 0.215, inv_2 on 4 mm of m5eddy
     - 0.107 ps, clkbuf_4 on 5 mm of m5w4
     - read against the tt Liberty, no warning, every net annotated
   * - ff
     - 10, on m4w16 alone
     - 0.262, inv_2 on 5 mm of m4w16
     - 0.006 ps
     - read against the tt Liberty, no warning, every net annotated

The worst ``sdf_wire`` point reads 50.86 ps from its SDF against 51.83 ps in
ngspice for the rising line, 1.9% apart, and 50.84 ps against 50.82 ps for the
falling one. At tt ngspice's rising wire delay runs above its falling one at
every point, by up to 3.6%, while the solver's two edges lie within 0.042 ps
of each other. The solver takes the receiver as its pin A capacitance of the edge,
so the receiver's own input current as its output switches is not in it.

At tt OpenSTA timed the 30 paths on both edges. Every error lies under 1%,
for the RC timing and with the SDF alike.

.. list-table:: Path delay error at tt against ngspice's full run, over cases, drivers and edges
   :header-rows: 1

   * - Length (mm)
     - Edges
     - RC error, least to largest (%)
     - RC error, mean (%)
     - SDF error, least to largest (%)
   * - 1
     - 12
     - -0.371 to +0.253
     - -0.041
     - -0.373 to +0.249
   * - 2
     - 12
     - -0.599 to +0.414
     - -0.033
     - -0.601 to +0.410
   * - 3
     - 12
     - -0.747 to +0.438
     - -0.068
     - -0.749 to +0.440
   * - 4
     - 12
     - -0.817 to +0.423
     - -0.104
     - -0.819 to +0.428
   * - 5
     - 12
     - -0.872 to +0.421
     - -0.123
     - -0.874 to +0.444

* The worst error is -0.874% with the SDF and -0.872% without, on inv_2 on
  5 mm of m5w4 with the line rising, where OpenSTA gives 3.316 ns against
  ngspice's 3.345 ns.
* The sign follows the edge. With the line rising OpenSTA is early by 0.10%
  to 0.87%, and with the line falling it lies between -0.003% and +0.44%.
  The error grows with the load and the receiver's input slew, while the wire
  delays of RC and SDF timing differ by well under a picosecond, so we read it
  as the error of the Liberty's arcs, the driver's into the line and the
  receiver's at its slow input.
* The SDF moves a path by at most 0.41 ps against the RC timing. OpenSTA's RC
  wire delay and the SDF's full-model one differ by as much, while the
  full-minus-RC shift of these drivers lies far under the 0.8 ps resolution in
  delay (the note The wire bench). What RC timing drops here is below what the
  Liberty itself carries.

The histogram ``build/report/sta_rc_error_tt.png`` shows these errors per
length, and ``build/report/sta_rc_error_tt.csv`` holds every edge.

Signoff benches
~~~~~~~~~~~~~~~

In the CI run on commit 0fda4c9 the ``sta`` bench timed the 18 points of the
CI sample at tt, and its worst ``path_error_pct`` was 0.874, on inv_2 on 5 mm
of m5w4, as in ``make sta``. Halving the steps of each point moved ngspice's
path delay by at most 0.037 ps (``sta_path_step``). The ``bench`` bench gave a
worst ``sdf_wire`` of 0.376 at tt, 0.200 at ss and 0.262 at ff, and a worst
``path_halving_ps`` of 0.107 ps, at ss. OpenSTA read the files of all 42
points with no warning and every net annotated. signoff ran the ``sta`` bench
at tt alone, the one corner of its rows, which is why the ``bench`` bench does
the reading at every corner. The run on commit 2dbd118, before the ``sta``
bench halved its points, gave the same figures.

Cost in CI
~~~~~~~~~~

The same run, ``.ci/run`` on a clean clone pinned to two cores, took 36 min
2 s and ended in SIGNOFF OPEN, with 13 of 13 fault entries caught. Its spec
benches took 749 s and its fault entries 434 s. The ``sta`` bench ran for
98 s at tt with its halved points, against 68 s without them on commit
2dbd118, and the ``sdf_doubled_test`` entry for about 20 s, so STA's own share
is about two minutes of the run. The wire bench, which now also writes and
reads the files, ran for 573 s over the three corners, against 622 s in the
run on commit b8c7d25 before this step.

Planted fault
-------------

``tests/faults/sdf_doubled.patch`` makes the SDF writer write twice the wire
delay of each edge. Its ``[[fault]]`` entry, ``sdf_doubled_test``, runs
``tests/test_sdf_point.py``, whose test writes and reads the SDF of inv_2 on
5 mm of m5w4 at tt and holds it to ngspice's wire delay within the bound of
``sdf_wire``. The test builds inv_2's table model afresh from the fixture
netlist and takes the m5w4 ladder at tt in round figures, so no bench runs for
it (design review findings 7 and 21). There the wire delay is about 19.5 ps,
so the doubled value lies some 10 ps past the 2 ps floor.

Second simulations
------------------

* The SDF wire delay of inv_2 on 5 mm of m5w4 at tt against the exact line of
  the same ladder in the frequency domain, behind the driver's Thevenin source
  at the whole load (``tests/test_sdf_point.py``). The falling edge lies 2.6%
  from it, 19.45 ps against 18.95 ps, and the bound is 5%.
* The RC run's wire delay in OpenSTA against the Elmore delay of the SPEF's
  own R and C with the receiver's pin capacitance (``tests/test_sta.py``).
* Rise and fall of the wire delay lie under 0.01 ps apart on these points,
  because the drivers' edges are far slower than the line, so neither check
  can see a swapped edge. The writer's and reader's tests, whose rise and
  fall differ, hold each value in its own slot, and so does the test that
  reads OpenSTA's SDF wire delay back on each edge.

Tests
-----

* ``tests/test_timing_files.py`` writes the SPEF of a hand-made line of
  three sections whose every R and C differ and reads it back, node by node.
  It holds the SPEF's pi sections to the line that ``segment.add_line``
  builds, and reads back each value of an SDF whose rise and fall differ in
  its own slot. It holds ``sdf_wire`` just past and inside its 5% share and
  its 2 ps floor, with the worse edge picked in either order. A missing or garbled
  SPEF or SDF fails, and so does an SDF that lacks an edge, holds a triple
  whose parts differ, or holds a part that the reader does not read, such as
  an ``INCREMENT`` entry or a cell below the top.
* ``tests/test_sta.py`` runs OpenSTA on hand-made files of the inv_2 path
  against the committed Liberty. The SDF's wire delay lands on each edge of
  the output port, and the RC wire delay meets the Elmore delay of the
  SPEF's own R and C within 0.5% (19.521 ps against 19.528 ps on the rise).
  Each of these fails: a SPEF with the ``out`` net left out, a SPEF with a
  net that the design lacks (an OpenSTA warning), a garbled SDF, an SDF that
  names a pin which does not exist, a load under the table's first point and
  an input slew past its last, which OpenSTA would extrapolate. A slew on the
  last index point passes. It also holds the Liberty's units and thresholds,
  the reading of the script's records, the path errors by hand and the worst
  of them in either order, and ``make sta`` on a hand-made bench record.
* ``tests/test_sdf_point.py`` holds the fixed point of the planted fault and
  the second simulation of the SDF value.
* ``tests/test_bench.py`` holds the receiver's output probes of the deck,
  their settled level on the opposite rail, and the path delay's halving
  move picked in either order.
* ``tests/test_pending.py`` holds that the ``bench`` and ``sta`` benches print
  every figure of their rows.

What was not run
----------------

* xor2_1 has no Liberty yet, so the STA of xor2_1 on 5 mm of m5w4 at tt and
  ss, whose far-end slews come nearest the top of the index, waits for it
  (design review finding 6, ``todo:review:6``).
* No path is timed at ss or ff, whose Liberty files are not written.
* The Yosys mapping waits for the logic drivers, because abc refuses a library
  of two cell classes (``todo:yosys``).
* The ngspice step of a point follows the line, not the receiver's output,
  whose edge into 5 fF is far faster. Both benches therefore halve every
  point and hold the path delay's move to 0.5 ps rather than to the 0.1 ps of
  the line figures.
