The wire bench
==============

Design
------

The wire bench answers the question that jiskin exists for: what skin,
proximity and ground-plane eddy currents do to the delay and slew of a
sky130_fd_sc_hd driver on a long line. Each point of the bench is one driver,
one case of line at one corner and one length. The driver's output feeds a
line of that case, and the line ends in the input of an inv_2 receiver. The
driver's input is a 100 ps ramp (20% to 80%) that rises, waits until every
node has settled, and falls, so both output edges come from one transient.

We run each point four ways, as the architecture's section Bench asks.

.. list-table:: Runs of a point
   :header-rows: 1

   * - Run
     - Wire
     - Driver and receiver
     - Purpose
   * - ngspice full
     - the Foster ladder in N pi sections, C/2N at each end
     - transistor netlists, the receiver driving a fixed 5 fF
     - the reference
   * - ngspice RC
     - the same sections with the DC R alone
     - the same
     - what RC timing assumes
   * - solver full
     - the same line netlist as ngspice full
     - the written table model, the receiver as its pin A capacitance of
       the edge
     - the fast model
   * - solver RC
     - the same line netlist as ngspice RC
     - the same as solver full
     - the fast RC figure

The full and RC lines of a point lie in one ngspice deck and in one solver
netlist, each behind its own copy of the driver, so that the two runs whose
difference we report share their time points. The line netlist comes from the
segment writer of the ladder stage, ``segment.add_line``, and the same
element lines go into both simulators.

The receiver's fixed 5 fF is a load on the Liberty's index, which STA will set
on the output port (design review finding 22). In the solver the receiver is
a capacitor of inv_2's pin A capacitance for the edge, measured at the corner
by the characterisation's own pin-capacitance run.

.. list-table:: Parts
   :header-rows: 1

   * - Part
     - What it does
   * - ``jiskin/bench/point.py``
     - one point: the netlists, the solver and ngspice runs, the section rule,
       the halving and 2N checks, and the figures
   * - ``jiskin/bench/shift.py``
     - the three shift study points behind an ideal ramp
   * - ``jiskin/bench/stage.py``
     - ``jiskin bench`` and ``jiskin shift``, their signoff benches, the report,
       the JSON records and the plots
   * - ``jiskin/bench/files.py``
     - the Verilog, SPEF and SDF of a point, and ``sdf_wire``, with their
       writers in ``verilog.py``, ``spef.py`` and ``sdf.py`` and the OpenSTA
       runner in ``opensta.py`` (the note STA of the bench path)
   * - ``decks/bench.sp``
     - the ngspice deck template of a point
   * - ``tools/bench_table.py``
     - prints the tables of this note from the JSON records

Figures
~~~~~~~

For each run and output edge we measure the far-end delay (input 50% to
receiver input 50%), the far-end slew (20% to 80%) and the wire delay (driver
output 50% to receiver input 50%). ngspice also gives the delay from the input
to the receiver's output, the path that STA times. From these come the shift, full minus RC,
of delay and of slew in each simulator, and the solver's error against
ngspice. A shift under 0.8 ps, the summed budgets of the reference and the
solver over two runs, is printed as below resolution with its value.

Output edges
~~~~~~~~~~~~

ngspice runs both edges in one transient. The input rises at 0.2 ns and falls
one settle span later, where the span is the input ramp plus eight times the
cell's slowest expected output resistance times the whole load, plus 0.5 ns.
Every output node must lie within 1% of its rail at the end of each span, or
the run stops.

The solver runs each output edge from its own DC point. The table model's
capacitances are fitted per edge and the receiver's capacitance differs by
edge too, so one netlist cannot hold both edges. The DC point of the second
edge is the settled state that the first edge ends in, which the settle check
holds to 1% of the rail.

Largest step
~~~~~~~~~~~~

A point runs for a long time after its input edge. inv_2 on 5 mm of m5w4 at tt
settles each edge in about 46 ns. A largest step fixed by the 100 ps input
would spend most of the run on a line that moves slowly, so the largest step
follows the fastest edge still to come.

* The solver takes a plan of two pieces. It steps at most a fiftieth of the
  input ramp until the ramp ends, and then at most a fiftieth of the fastest
  edge at the driver output or the far end. The plan's first guess of that
  edge is half of the cell's slew into the whole capacitance, from the
  Thevenin sweep. A run whose measured edges ask for a finer step runs once
  more at half of what they ask.
* ngspice takes a largest step of a hundredth of the fastest output-side
  edge, the reference rule, from the solver's figures with a margin of 10%.
  The corners of the input ramp are breakpoints, where ngspice starts its step
  afresh. A run whose own edges ask for a finer step runs once more.
* Every point runs again with every largest step of both simulators halved,
  at the N and the steps that the point took. No figure may move by more than
  0.1 ps (own spec row ``bench_step``).
* The receiver's output edge into its 5 fF is far faster than the line's, and
  a step set by it would cost ngspice several times over on every point, so
  it sets no step. That delay is the reference of STA's 10% path gate alone,
  so its move under halving has a bound of its own, 0.5 ps (own spec row
  ``bench_path_step``). The bound is under a fiftieth of the path gate on the
  shortest bench path, about 260 ps for inv_2 on 1 mm of m4w16 at ff.

Sections
~~~~~~~~

N doubles from 1 in the own solver until the wire delay of both edges moves
by under 1%, and the bench runs at the N before the last doubling. Where 1% of
the line's Elmore wire delay lies under ngspice's own step error of 0.1 ps,
such a rule would chase noise (design review finding 20). There N comes from
the frequency domain instead, behind the driver's Thevenin source fitted at
the whole capacitance of the edge. We take the wire delay of the sectioned
line from its near-end and far-end responses (``line.wire_delay``), and N is
the least power of two from which every count up to 64 stays within 1% of the
distributed line's wire delay. Today the frequency domain serves the lines of
up to 2 or 3 mm, whose Elmore wire delay is under 10 ps.

At every point whose N the time rule chose, ngspice runs the full line at 2N,
and its wire delay may move by under 1% (own spec row ``bench_sections``). At
the points of the frequency rule, 1% of the wire delay lies under ngspice's
own step error, so ngspice at 2N could not judge them, and the frequency
domain's own comparison with the distributed line stands there. The rule is
taken on the wire delay, not on the far-end delay, because the wire is a few
tens of picoseconds beside nanoseconds of driver delay (design review finding
15).

Gates
-----

.. list-table::
   :header-rows: 1

   * - Spec row
     - Figure
     - Bound
     - Bench
   * - ``bench_full``
     - ``bench.full_excess``
     - solver full against ngspice full, far-end delay and slew, 5% or 2 ps
     - ``bench``
   * - ``shift``
     - ``shift.excess``
     - the solver's shift against the ngspice shift, 10% of it or 0.8 ps
     - ``shift``
   * - ``bench_step``
     - ``bench.halving_ps``
     - any figure when both largest steps are halved, 0.1 ps
     - ``bench``
   * - ``bench_sections``
     - ``bench.sections_change_pct``
     - the ngspice wire delay at 2N, 1%
     - ``bench``
   * - ``shift_step``
     - ``shift.halving_ps``
     - any far-end figure or shift of a study point when both largest steps
       are halved, 0.05 ps
     - ``shift``
   * - ``bench_path_step``
     - ``bench.path_halving_ps``
     - ngspice's delay from the input to the receiver's output when both
       largest steps are halved, 0.5 ps
     - ``bench``
   * - ``sdf_wire``
     - ``bench.sdf_wire_excess``
     - each SDF wire delay read back against ngspice's full wire delay, 5% or
       2 ps (the note STA of the bench path)
     - ``bench``

The rows ``bench_full``, ``shift`` and ``sdf_wire`` are the specification's and
locked. The other four are our own, in ``signoff/jiskin.toml``. Each figure that has two bounds is printed as
the worst share of the looser bound, one line per point.

Normal operation
----------------

``make bench`` runs ``jiskin bench --corner tt ss ff`` and
``jiskin shift --corner tt ss ff``. The bench reads the written ladders from
``build/ladder`` and the written driver models from ``build/driver``, and runs
every case that has a ladder at the corner, inv_2 and clkbuf_4, and lengths
of 1 to 5 mm. It writes ``build/report/bench_CORNER.txt`` with a row per point
and edge, the cost of each point and the halving and 2N figures,
``build/bench/bench_CORNER.json``, and a plot of the shift against length for
each case and driver, ``build/report/bench_CORNER_CASE_DRIVER.png``. It also
writes the Verilog, SPEF and SDF of every point under ``build/bench/CORNER/``
and reads each SDF back for ``sdf_wire`` (the note STA of the bench path).

In ``signoff run`` the bench ``bench`` builds everything afresh at signoff's
corner. It solves, fits and synthesises every case, builds both driver models
and writes them, reads them back, and runs the CI sample of 1, 3 and 5 mm. The
bench ``shift`` synthesises the ladder of its study case and runs the three
study points. The two are apart so that the inductor fault reruns only the
study points (design review finding 21).

A case without a written model at a corner is left out of that corner's bench,
and the report names its pending row. Today these are m5w4 and m5eddy at ff,
listed as ``todo:fit:m5w4/ff`` and ``todo:fit:m5eddy/ff``, so at ff the bench
runs on m4w16 alone (design review finding 17). A case with neither a ladder
nor a row stops the run.

Shift study points
~~~~~~~~~~~~~~~~~~

The drivers' own shifts are far under the 0.8 ps resolution, so the ``shift``
gate is fed by the three study points of the architecture, where the shift is
large. Each is 5 mm into 5 fF behind an ideal ramp, through 25 ohm at 100 ps,
25 ohm at 20 ps and 50 ohm at 100 ps. They run on m5w4 at tt and ss and on
m4w16 at ff, where m5w4 has no model. The full and RC lines of a point lie in
one netlist behind one ramp, each through its own source resistor, in both
simulators. N is the ladder stage's count from the frequency domain, and
ngspice takes a largest step of a hundredth of the input slew, the solver a
fiftieth. Each point runs again with both largest steps halved, and no
far-end figure or shift may move by more than 0.05 ps, the architecture's
bound for a reference deck (own spec row ``shift_step``).

Planted fault
~~~~~~~~~~~~~

``tests/faults/shorted_inductors.patch`` stamps every inductor of the solver
as a branch with no inductance. Each Foster section then shorts its own
resistor too, and the solver sees the line's DC R and C alone, while ngspice
keeps the inductors of the shared netlist. Its ``[[fault]]`` entry names
``spec:shift``. A patch that removed the inductors would open the series
branch, so that the far end never crosses and the bench stops, which signoff
does not count as a caught fault.

In the CI run on commit 422a560 signoff did not count this entry as caught.
With the inductors shorted the solver's shift is zero, so each study point's
``shift.excess`` is its ngspice shift over 10% of it, exactly 10.0000, at
every point of every corner. signoff takes a command that prints the same at
every corner and never reads ``$SIGNOFF_HEADER`` as one that ignores its
corner, and it reported ``spec:shift`` as an error rather than a failure.
Since the shift bench prints the halving figure of each study point as well,
its output differs by corner under the patch too, and
``signoff run --only faults`` counted all 12 entries as caught. A second
entry, ``shorted_inductors_test``, applies the same patch and runs
``tests/test_shift.py``, whose test holds the solver's shift to the gate at the
first study point without a bench run.

Results
-------

The figures below come from ``make bench`` on commit 9ab505a, printed by
``tools/bench_table.py``. Every point of every corner meets ``bench_full``.
Every point ran again at half its largest steps, and every point whose N the
time rule chose ran in ngspice at 2N.

.. list-table:: Gates and checks by corner
   :header-rows: 1

   * - Corner
     - Points
     - Worst ``bench_full``
     - Halving, largest move over every point
     - ngspice at 2N, largest move of the wire delay
   * - tt
     - 30
     - 0.184, clkbuf_4 on 1 mm of m4w16, output fall, delay
     - 0.045 ps, inv_2 on 5 mm of m4w16
     - 0.112% over 16 points, clkbuf_4 on 5 mm of m4w16
   * - ss
     - 30
     - 0.165, the same point
     - 0.051 ps, inv_2 on 5 mm of m5w4
     - 0.117% over 22 points, clkbuf_4 on 4 mm of m4w16
   * - ff
     - 10, on m4w16 alone
     - 0.173, the same point
     - 0.019 ps, clkbuf_4 on 5 mm of m4w16
     - 0.185% over 6 points, inv_2 on 5 mm of m4w16

Every point at tt and ss takes N = 1. At ff the 1 mm lines take 8 and 16
sections from the frequency domain, and all others take 1. A pi section
carries the Elmore delay of its line exactly, so the wire delay holds at
N = 1, but the far-end delay and the full-minus-RC shift are not converged
there.

Shift of the drivers
~~~~~~~~~~~~~~~~~~~~

Each cell gives the ngspice shift, full minus RC, of the far-end delay and
slew in ps. The lines run at the N given above, where the shift is not
converged: a finer line moves each delay shift by hundredths of a picosecond,
turns some positive, and gives smaller slew shifts. All but one lie below the
resolution of 0.8 ps. The solver's shift lies within 0.018 ps of the ngspice
shift in delay and 0.049 ps in slew at every point.

.. list-table:: tt
   :header-rows: 1

   * - Case
     - Driver
     - Output
     - 1 mm
     - 2 mm
     - 3 mm
     - 4 mm
     - 5 mm
   * - m5w4
     - inv_2
     - fall
     - -0.004 / -0.085
     - -0.010 / -0.178
     - -0.017 / -0.243
     - -0.022 / -0.317
     - -0.026 / -0.391
   * - m5w4
     - inv_2
     - rise
     - -0.006 / -0.034
     - -0.018 / -0.067
     - -0.030 / -0.099
     - -0.043 / -0.132
     - -0.053 / -0.165
   * - m5w4
     - clkbuf_4
     - rise
     - -0.012 / -0.073
     - -0.030 / -0.133
     - -0.046 / -0.202
     - -0.060 / -0.266
     - -0.069 / -0.329
   * - m5w4
     - clkbuf_4
     - fall
     - -0.001 / -0.116
     - -0.008 / -0.217
     - -0.014 / -0.310
     - -0.022 / -0.394
     - -0.028 / -0.500
   * - m5eddy
     - inv_2
     - fall
     - -0.006 / -0.112
     - -0.013 / -0.202
     - -0.020 / -0.278
     - -0.024 / -0.370
     - -0.027 / -0.463
   * - m5eddy
     - inv_2
     - rise
     - -0.007 / -0.039
     - -0.020 / -0.078
     - -0.033 / -0.116
     - -0.043 / -0.153
     - -0.048 / -0.192
   * - m5eddy
     - clkbuf_4
     - rise
     - -0.021 / -0.083
     - -0.032 / -0.155
     - -0.049 / -0.232
     - -0.059 / -0.309
     - -0.066 / -0.384
   * - m5eddy
     - clkbuf_4
     - fall
     - -0.003 / -0.141
     - -0.010 / -0.231
     - -0.018 / -0.379
     - -0.026 / -0.477
     - -0.032 / -0.593
   * - m4w16
     - inv_2
     - fall
     - -0.006 / -0.084
     - -0.014 / -0.223
     - -0.021 / -0.335
     - -0.026 / -0.430
     - -0.030 / -0.532
   * - m4w16
     - inv_2
     - rise
     - -0.008 / -0.046
     - -0.022 / -0.090
     - -0.035 / -0.134
     - -0.044 / -0.178
     - -0.049 / -0.222
   * - m4w16
     - clkbuf_4
     - rise
     - -0.023 / -0.099
     - -0.038 / -0.182
     - -0.053 / -0.268
     - -0.063 / -0.356
     - -0.070 / -0.445
   * - m4w16
     - clkbuf_4
     - fall
     - -0.001 / -0.168
     - -0.011 / -0.275
     - -0.021 / -0.445
     - -0.029 / -0.562
     - -0.036 / -0.682

.. list-table:: ss
   :header-rows: 1

   * - Case
     - Driver
     - Output
     - 1 mm
     - 2 mm
     - 3 mm
     - 4 mm
     - 5 mm
   * - m5w4
     - inv_2
     - fall
     - -0.005 / -0.053
     - -0.011 / -0.109
     - -0.015 / -0.163
     - -0.019 / -0.215
     - -0.021 / -0.267
   * - m5w4
     - inv_2
     - rise
     - -0.007 / -0.025
     - -0.015 / -0.049
     - -0.023 / -0.075
     - -0.029 / -0.098
     - -0.030 / -0.124
   * - m5w4
     - clkbuf_4
     - rise
     - -0.012 / -0.052
     - -0.023 / -0.100
     - -0.033 / -0.148
     - -0.040 / -0.197
     - -0.044 / -0.246
   * - m5w4
     - clkbuf_4
     - fall
     - -0.005 / -0.057
     - -0.012 / -0.120
     - -0.017 / -0.177
     - -0.022 / -0.235
     - -0.024 / -0.293
   * - m5eddy
     - inv_2
     - fall
     - -0.006 / -0.061
     - -0.012 / -0.137
     - -0.017 / -0.191
     - -0.019 / -0.253
     - -0.021 / -0.316
   * - m5eddy
     - inv_2
     - rise
     - -0.010 / -0.030
     - -0.018 / -0.058
     - -0.023 / -0.087
     - -0.025 / -0.115
     - -0.024 / -0.144
   * - m5eddy
     - clkbuf_4
     - rise
     - -0.013 / -0.061
     - -0.029 / -0.116
     - -0.037 / -0.174
     - -0.041 / -0.231
     - -0.043 / -0.290
   * - m5eddy
     - clkbuf_4
     - fall
     - -0.006 / -0.075
     - -0.013 / -0.153
     - -0.019 / -0.210
     - -0.022 / -0.275
     - -0.024 / -0.342
   * - m4w16
     - inv_2
     - fall
     - -0.007 / -0.071
     - -0.013 / -0.162
     - -0.018 / -0.222
     - -0.021 / -0.293
     - -0.025 / -0.366
   * - m4w16
     - inv_2
     - rise
     - -0.011 / -0.034
     - -0.020 / -0.067
     - -0.026 / -0.101
     - -0.026 / -0.133
     - -0.027 / -0.167
   * - m4w16
     - clkbuf_4
     - rise
     - -0.013 / -0.072
     - -0.032 / -0.134
     - -0.042 / -0.200
     - -0.046 / -0.267
     - -0.049 / -0.333
   * - m4w16
     - clkbuf_4
     - fall
     - -0.007 / -0.090
     - -0.014 / -0.167
     - -0.020 / -0.251
     - -0.024 / -0.321
     - -0.027 / -0.399

.. list-table:: ff, where m5w4 and m5eddy have no model
   :header-rows: 1

   * - Case
     - Driver
     - Output
     - 1 mm
     - 2 mm
     - 3 mm
     - 4 mm
     - 5 mm
   * - m4w16
     - inv_2
     - fall
     - +0.012 / -0.156
     - -0.014 / -0.314
     - -0.023 / -0.369
     - -0.031 / -0.460
     - -0.036 / -0.575
   * - m4w16
     - inv_2
     - rise
     - +0.007 / -0.039
     - -0.018 / -0.093
     - -0.041 / -0.139
     - -0.058 / -0.185
     - -0.074 / -0.230
   * - m4w16
     - clkbuf_4
     - rise
     - +0.006 / -0.091
     - -0.038 / -0.206
     - -0.067 / -0.283
     - -0.087 / -0.366
     - -0.098 / -0.462
   * - m4w16
     - clkbuf_4
     - fall
     - +0.027 / -0.190
     - +0.004 / -0.435
     - -0.009 / -0.588
     - -0.022 / -0.794
     - -0.034 / -0.974 (above resolution)

Shift study points
~~~~~~~~~~~~~~~~~~

The last two columns are ``shift.excess`` and ``shift.halving_ps``. At tt the delay shifts repeat the ladder
stage's +3.69, +10.80 and +3.93 ps. On m4w16 at ff, the corner of design
review finding 17, every shift lies well above the 0.8 ps floor, the
smallest being +2.943 ps in delay.

.. list-table:: Study points, ngspice, solver and exact line
   :header-rows: 1

   * - Corner
     - Case
     - Point
     - ngspice delay / slew shift (ps)
     - solver (ps)
     - exact line (ps)
     - shift
     - halving (ps)
   * - tt
     - m5w4
     - r25_s100
     - +3.688 / -8.826
     - +3.689 / -8.829
     - +3.701 / -8.801
     - 0.003
     - 0.0039
   * - tt
     - m5w4
     - r25_s20
     - +10.796 / -26.242
     - +10.795 / -26.243
     - +10.796 / -26.234
     - 0.000
     - 0.0002
   * - tt
     - m5w4
     - r50_s100
     - +3.925 / -12.778
     - +3.924 / -12.786
     - +3.925 / -12.805
     - 0.006
     - 0.0042
   * - ss
     - m5w4
     - r25_s100
     - +5.040 / -12.773
     - +5.041 / -12.776
     - +5.033 / -12.798
     - 0.003
     - 0.0031
   * - ss
     - m5w4
     - r25_s20
     - +5.760 / -25.036
     - +5.757 / -25.035
     - +5.729 / -25.034
     - 0.003
     - 0.0035
   * - ss
     - m5w4
     - r50_s100
     - +4.623 / -15.123
     - +4.624 / -15.132
     - +4.619 / -15.132
     - 0.006
     - 0.0118
   * - ff
     - m4w16
     - r25_s100
     - +2.943 / -8.046
     - +2.943 / -8.047
     - +2.933 / -7.947
     - 0.000
     - 0.0035
   * - ff
     - m4w16
     - r25_s20
     - +9.300 / -20.640
     - +9.301 / -20.641
     - +9.301 / -20.658
     - 0.001
     - 0.0005
   * - ff
     - m4w16
     - r50_s100
     - +3.226 / -8.764
     - +3.226 / -8.765
     - +3.206 / -8.768
     - 0.001
     - 0.0039

What it means for timing
~~~~~~~~~~~~~~~~~~~~~~~~

For inv_2 and clkbuf_4 on 1 to 5 mm of these lines, RC timing is right.

* The delay shift lies far under the 0.8 ps resolution. The slew shift is at
  most 0.97 ps (clkbuf_4 falling on 5 mm of m4w16 at ff), and never over 0.16%
  of the slew. Both are far inside any timing margin.
* The slew shift is negative at every point. The delay shift takes either
  sign, so RC timing is not always the slower.
* The wire delay alone, from driver output to receiver input, comes out
  shorter on the full line by up to 3.0% at tt, 1.4% at ss and 3.3% at ff.
  It is tens of picoseconds beside nanoseconds of driver delay, so the path
  barely notices.
* The architecture's section Where the effect matters puts the cells'
  Thevenin resistance at 3 to 12 kohm, far above the lines' characteristic
  impedance of about 46 ohm, so the lines stay RC-like. The study points show
  that the same lines behind 25 to 50 ohm shift by 3 to 11 ps in delay and by
  8 to 26 ps in slew. Large clock drivers and repeaters with a strong output
  are where the effect matters, and the study of the architecture will map
  that region.

Cost
~~~~

Mean seconds of one worker per point in the same run, for both edges, both
wires and both simulators. The run at half the steps and the run at 2N come on
top of these. The solver's time is that of the table model with
both lines, and the choice of N is mostly solver runs at 1 and 2 sections.

.. list-table::
   :header-rows: 1

   * - Corner
     - Points
     - Choice of N
     - ngspice
     - Solver
   * - tt
     - 30
     - 2.47
     - 0.85
     - 2.37
   * - ss
     - 30
     - 2.63
     - 0.67
     - 2.00
   * - ff
     - 10
     - 2.81
     - 1.24
     - 3.72

The solver is slower than ngspice on these points. Its Newton steps on the
chained table sources and its step control in Python cost more than
ngspice's compiled transient, even though ngspice runs the transistors.

Cost in CI
~~~~~~~~~~

The CI run on commit 27a188a, ``.ci/run`` on a clean clone pinned to two
cores, took 41 min 56 s and ended in SIGNOFF OPEN. Its spec benches took
819 s and its fault entries 445 s. Over the three corners the wire bench ran
for 715 s and the shift bench for 92 s, with signoff running two commands side
by side. That run halved every bench point and ran ngspice at 2N on every
point of the time rule. It came before the shift bench halved its study
points, so the shorted-inductor entry still stood on the pending list there.
The earlier run on commit 422a560, which halved one point per case and
corner, took 36 min 30 s, with 405 s of wire bench. Against the architecture's
budget of about 8 s a point for inv_2 on 5 mm, the 18 points of tt took 284 s
of one command on two cores in the later run, with the ladders and models
built afresh and every point run twice.

Second simulations
------------------

* The RC wire delay of inv_2 on 5 mm of m5w4 at tt in ngspice, against its
  Elmore value R C/2 of the line plus R times the receiver's capacitance,
  about 19.5 ps (``tests/test_bench.py``). Behind the slow edges of inv_2 the
  two agree within 3%, and twice the value misses.
* The ngspice shift of the three study points against the exact line of the
  same ladder, within 2% or 0.1 ps in delay and slew (``tests/test_shift.py``).
  The table above gives the exact line beside ngspice at every corner.
* The wire delay of a distributed RC line in the frequency domain against its
  Elmore value, and one pi section's near-end and far-end response by hand
  (``tests/test_line.py``).

Tests
-----

``tests/test_bench.py`` and ``tests/test_shift.py`` hold the bounds of
``bench_full`` and ``shift`` just past and just inside the share and the floor,
the worst point, edge and halving move picked in both orders, a garbled ladder
file and a missing or garbled driver model, a case without a ladder and with
or without its pending row, and benches that stop on an ngspice error, which
must exit with 1 and print no figure. They also hold each simulator's step
rule, which runs a point once more only when its edges ask for a finer step
than it took and stops when they still do, and the halved point at half the
steps that its base took. ``tests/test_mna_plan.py`` holds the
solver's step plan, its refusals of a bad plan, and its steps against each
piece's bound. ``tests/test_pending.py`` holds that the bench prints every
figure of its rows.

What was not run
----------------

* The points of the frequency rule run no ngspice check at 2N, because 1% of
  their wire delay lies under ngspice's own step error. The shift is not
  converged at the bench's N, and fails there: with a finer line the delay
  shift changes sign at points at tt and ff.
* The solver runs at 1 and 2 sections while the time rule chooses N, and then
  again at the chosen N with both wires, so the run at N is made twice.
* The frequency-domain rule drives the line through the Thevenin source fitted
  at the whole capacitance, not through the table model.
* ngspice's largest step comes from the solver's edges. Its own edges are
  checked against that step after the run.
* Nothing is run between the bench lengths, nor at input slews other than
  100 ps.
