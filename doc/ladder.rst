The Foster ladder and its line
==============================

Design
------

The third step of the method turns each written model of step 2 into a passive
RL ladder per unit length, which SPICE and our own solver can run in a
transient. It is the first step whose figures reach a delay, so a wrong R or L
now shows up as a wrong delay or slew.

.. list-table:: Parts
   :header-rows: 1

   * - Part
     - What it does
   * - ``jiskin/ladder/foster.py``
     - the ladder type and its synthesis from a model
   * - ``jiskin/ladder/segment.py``
     - the SPICE subcircuit of one segment, the line of N pi sections, and the
       ngspice runs of a line and of one segment in ``.ac``
   * - ``jiskin/ladder/line.py``
     - the exact line, the far-end response of a uniform line computed in the
       frequency domain with no sections
   * - ``jiskin/ladder/stage.py``
     - the stage behind ``jiskin ladder`` and signoff's ``ladder`` bench
   * - ``decks/mna_tran.sp``, ``decks/segment_ac.sp``
     - the deck templates of the two ngspice runs. The line deck is written by
       the netlist of ``jiskin/sim/mna.py`` (the note The MNA transient solver)

``jiskin ladder`` reads each written model ``build/fit/CASE_CORNER.json`` and
the filament reference ``build/rl/CASE_CORNER.csv``. It writes, for each ladder
that meets its gates:

* ``build/ladder/CASE_CORNER.json``, the ladder with its gates and line points;
* ``build/ladder/CASE_CORNER.sp``, the subcircuit of a 1 mm segment;
* ``build/ladder/CASE_CORNER.png``, the ladder's R and L against the model and
  the reference, up to 100 GHz;
* ``build/report/ladder_CORNER.txt``, every figure of this note.

``make ladder`` runs it at tt, ss and ff after ``make fit``, and ``make`` runs
it with the rest. A case and corner without a written model (m5w4 and m5eddy
at ff today) gets no ladder. The report names it, and its ``todo:fit`` row on
``signoff/pending`` says that it has no ladder.

Synthesis
---------

The ladder is the form of the architecture, section Foster ladder:

    Z(s) = R0 + s L_inf + sum_k s L_k R_k/(R_k + s L_k)

* The section corners w_k = R_k/L_k are log-spaced from 30 MHz to 100 GHz.
  With the corners fixed, R and L are linear in L_inf and the L_k, since
  R_k = w_k L_k.
* The unknowns are fitted in relative R and L to the model at all 145 grid
  points. The model is the target, and the reference only judges the result.
* Three moments of Z(s) at s = 0 are equalities. R0 is the model's DC
  resistance. L_inf + sum L_k is the model's L at 0 Hz. sum L_k/w_k is the b of
  the model's LF eddy loop. With C these fix the Elmore delay and the second
  moment of the line.
* Every element is at least zero. We solve this small problem exactly. For
  each support (each subset of the unknowns) we solve the least squares with
  the equalities, and keep the cheapest solution whose elements are all
  positive. The problem is convex, so that is the optimum. The search costs
  2^(K+1) solves, so we refuse more than 12 corners.
* An element that comes out zero is dropped. A negative or non-finite element
  of a ladder read from a file is an error.
* The moments can be met by a positive ladder only if 0 <= b <= L0/w_1. A model
  outside that range stops the synthesis with the case, the corner and the
  three figures. It is never clipped.

Choice of K
~~~~~~~~~~~

We ran every gate for K from 3 to 10 on m5w4 at tt with ``tools/ladder_sweep.py``
on the models and references of ``jiskin rl --corner tt ss ff`` and
``jiskin fit --corner tt ss ff``. The last two columns take the worst
``ladder_r`` and ``ladder_l`` over all seven written models.

.. list-table:: Gates against K (excess over each bound)
   :header-rows: 1

   * - K
     - Kept
     - ladder_r
     - ladder_l
     - Writer
     - Model
     - Worst ladder_r
     - Worst ladder_l
   * - 3
     - 2
     - 2.306
     - 1.692
     - 0.038
     - **1.409** (r25_s20 slew)
     - 2.306 (m5w4 tt)
     - 3.615 (m4w16 tt)
   * - 4
     - 3
     - 1.731
     - 1.638
     - 0.034
     - 0.379
     - 1.731 (m5w4 tt)
     - 1.638 (m5w4 tt)
   * - 5
     - 3
     - 0.814
     - 0.753
     - 0.042
     - 0.242
     - 1.023 (m5w4 ss)
     - 1.429 (m4w16 ff)
   * - 6
     - 3
     - 0.599
     - 0.584
     - 0.063
     - 0.078
     - 0.619 (m4w16 ss)
     - 0.846 (m4w16 ss)
   * - 7
     - 3
     - 0.485
     - 0.422
     - 0.059
     - 0.090
     - 0.485 (m5w4 tt)
     - 0.547 (m5w4 ss)
   * - 8
     - 4
     - 0.435
     - 0.254
     - 0.023
     - 0.030
     - 0.435 (m5w4 tt)
     - 0.373 (m4w16 tt)
   * - 9
     - 4
     - 0.438
     - 0.262
     - 0.025
     - 0.041
     - 0.438 (m5w4 tt)
     - 0.265 (m5w4 ss)
   * - 10
     - 5
     - 0.403
     - 0.131
     - 0.024
     - 0.029
     - 0.403 (m5w4 tt)
     - 0.267 (m4w16 ff)

We chose K = 8 as the default, where the architecture proposes 6. Six corners
meet every gate, but leave m4w16 at ss at 0.85 of the L bound. Eight corners
halve the worst excess over all models, and more corners add no margin to
``ladder_r``. The corners are not nested from one K to the next, so the figures
do not fall steadily with K. K = 3 fails the model gate on the 20 ps slew,
which shows that gate at work on a real ladder.

Ladders at every corner
-----------------------

The tables below come from ``jiskin ladder --corner tt ss ff`` at K = 8 on the
same models, and ``tools/ladder_table.py`` prints them from
``build/ladder/*.json``. The model gate is judged at the unseen points of the
filament reference with the bounds of the fit, 5% or 0.5 ohm/mm in R and 5% or
0.02 nH/mm in L.

.. list-table:: Ladders against the filament reference at the unseen points
   :header-rows: 1

   * - Case
     - Corner
     - Sections kept
     - Corners (GHz)
     - R0 (ohm/mm)
     - L_inf (nH/mm)
     - ladder_r
     - ladder_l
   * - m5w4
     - tt
     - 4
     - 0.97, 3.09, 31.4, 100
     - 8.279
     - 0.2505
     - 0.435 at 37.6 GHz
     - 0.254 at 2.37 GHz
   * - m5eddy
     - tt
     - 3
     - 3.09, 9.85, 100
     - 25.512
     - 0.3918
     - 0.075 at 15 GHz
     - 0.114 at 6.68 GHz
   * - m4w16
     - tt
     - 3
     - 3.09, 9.85, 100
     - 31.950
     - 0.4068
     - 0.214 at 37.6 GHz
     - 0.373 at 8.41 GHz
   * - m5w4
     - ss
     - 4
     - 3.09, 9.85, 31.4, 100
     - 12.942
     - 0.2704
     - 0.200 at 37.6 GHz
     - 0.178 at 7.5 GHz
   * - m5eddy
     - ss
     - 3
     - 9.85, 31.4, 100
     - 39.590
     - 0.4103
     - 0.056 at 37.6 GHz
     - 0.073 at 10.6 GHz
   * - m4w16
     - ss
     - 3
     - 3.09, 9.85, 100
     - 47.820
     - 0.3998
     - 0.047 at 15 GHz
     - 0.118 at 7.5 GHz
   * - m4w16
     - ff
     - 3
     - 3.09, 9.85, 100
     - 20.104
     - 0.3939
     - 0.262 at 37.6 GHz
     - 0.349 at 7.5 GHz

Against the model itself the ladder of m5w4 at tt holds R within 2.4% and L
within 3.1% over all 145 points, the widest of the seven, and the report gives
the figure for every case. The ladder sits nearer the reference than the model
does in places, since the two errors need not add.

The gates judge the 72 unseen points only. The report also takes the same
excess over all 145 grid points. There the largest figure is 0.513 in R on
m5w4 at tt at 39.8 GHz, against 0.435 at the unseen points, and every ladder
stays under its bounds at every grid point (``jiskin ladder --corner tt ss
ff`` once the report took that line, on models and references run afresh as
above). Between grid points
nothing is solved, so nothing is judged there.

The line
--------

Writer
~~~~~~

``segment.subcircuit`` writes one segment of a given length from node ``a`` to
node ``b``. It holds R0, L_inf (left out when it is zero) and each R_k in
parallel with its L_k, all in series, each multiplied by the length once, so
the corners stay. The return is node 0 of the circuit that uses it.

``segment.add_line`` puts N equal pi sections into a flat netlist of
``jiskin/sim/mna.py``, each the elements of the segment of length/N with
C·len/(2N) to ground at both of its ends. The subcircuit and the line take
their elements from one list, ``segment.parts``, and the netlist writes the
ngspice deck, so our solver and ngspice run the same line. C per unit length is
the stack's at the corner's cap corner (``typ``, ``high``, ``low``).
``tests/test_segment_count.py`` holds this writer to the line's Elmore delay on
the 40 ohm, 1 pF line behind 20 kohm of the second review's case 1, at N = 1
and 2, within 1%. The rule that doubles N on the wire delay behind a real
driver, and the ngspice check at 2N, belong to the bench, so
``todo:case:segment_count`` stays on the pending list for that part.

Exact line
~~~~~~~~~~

``line.distributed`` is the transfer V_far/V_source of the uniform line as a
two-port between the source resistance and the load capacitance. It is written
in exp(-2 gamma len), so nothing overflows at high frequency.
``line.response`` turns a transfer into the response to the ideal ramp by
inverse FFT on a grid sampled to 2 THz (0.25 ps).

* The ramp is not periodic, so we transform the error against the ramp,
  (H - 1) X, which is zero before the ramp and decays to zero.
* Its DC bin is minus the first moment, taken from Im H just above 0 Hz.
* The window starts at 4.1 ns and doubles, up to five times, until the error
  stays under 1e-5 of the swing over the window's seventh eighth. Otherwise
  the run stops with the point's name.

Delay runs from the source's 50% to the far end's first rising 50% crossing.
Slew runs from the far end's first 20% crossing to its first 80% crossing. Both
are interpolated linearly between samples.

The exact line runs with the ladder's own Z(f) and with the filament
reference. The reference's R and L are interpolated linearly in log f between
grid points, held at their 10 MHz values below the grid and held at their
39.8 GHz values above it. As a separate error we also run the reference with
the HF form kT sqrt f and Lext + kT/(2 pi sqrt f) continued from the top point,
and report the difference.

Section count
~~~~~~~~~~~~~

N is chosen in the frequency domain (design review finding 20). We take the
sectioned line's delay and slew at every power of two up to 1024 against the
distributed line. N is the first count after the last one outside 0.05%, so
every larger count tried also lies within 0.05%. The sectioned slew swings
about the distributed value as N grows, and the first count that lands inside
can be a lucky one. ngspice then runs that N once.

Line gates
----------

The points are 5 mm into 5 fF behind an ideal ramp: 25 ohm at 100 ps
(r25_s100), 25 ohm at 20 ps (r25_s20) and 50 ohm at 100 ps (r50_s100), with
slews from 20% to 80%. They run on m5w4 at every corner where it has a model
and on m4w16 where it has none, which today is ff (design review finding 17).

* **Writer gate** (spec row ``ladder_writer``). ngspice runs the written line
  at the chosen N with reltol 1e-5, trtol 1 and a largest step of a hundredth
  of the slew. Its delay and slew must lie within 1% or 0.5 ps of the exact
  line of the ladder's own Z(f).
* **Model gate** (spec row ``ladder_model``). The exact line of the ladder's
  Z(f) must lie within 5% or 2 ps of the exact line of the reference, in delay
  and in slew. A ladder that misses is left out with its case and corner and
  listed on ``signoff/pending`` as ``todo:ladder:CASE/CORNER`` with its
  figures. None misses today.

Both are rows of our own in ``signoff/jiskin.toml``, fed by the ``ladder``
bench. Like ``ladder_r`` and ``ladder_l`` they may never stand on the pending
list. The bench (``jiskin ladder --bench``) solves and fits every case at the
corner that signoff names, as the fit bench does, because signoff does not
order its benches. It then synthesises and judges each written model.

.. list-table:: Line points from jiskin ladder --corner tt ss ff, delay / slew in ps
   :header-rows: 1

   * - Line
     - Point
     - N
     - Exact ladder
     - ngspice ladder
     - Writer
     - Exact reference
     - Model
     - Continued minus held
   * - m5w4 tt
     - r25_s100
     - 8
     - 45.15 / 97.96
     - 45.14 / 97.94
     - 0.024
     - 45.08 / 98.06
     - 0.030
     - -0.001 / -0.003
   * - m5w4 tt
     - r25_s20
     - 32
     - 43.67 / 27.51
     - 43.67 / 27.50
     - 0.016
     - 43.62 / 27.52
     - 0.024
     - +0.023 / -0.115
   * - m5w4 tt
     - r50_s100
     - 32
     - 64.17 / 109.32
     - 64.17 / 109.35
     - 0.024
     - 64.13 / 109.47
     - 0.027
     - +0.001 / -0.079
   * - m5w4 ss
     - r25_s100
     - 8
     - 65.04 / 105.22
     - 65.04 / 105.27
     - 0.044
     - 65.06 / 105.28
     - 0.010
     - +0.000 / +0.007
   * - m5w4 ss
     - r25_s20
     - 64
     - 54.86 / 52.47
     - 54.89 / 52.46
     - 0.056
     - 54.89 / 52.83
     - 0.137
     - -0.164 / -0.010
   * - m5w4 ss
     - r50_s100
     - 8
     - 84.81 / 127.83
     - 84.82 / 127.82
     - 0.015
     - 84.82 / 127.96
     - 0.020
     - +0.000 / -0.001
   * - m4w16 ff
     - r25_s100
     - 4
     - 44.60 / 98.17
     - 44.60 / 98.15
     - 0.028
     - 44.66 / 98.28
     - 0.026
     - -0.000 / -0.001
   * - m4w16 ff
     - r25_s20
     - 64
     - 42.81 / 31.14
     - 42.81 / 31.16
     - 0.041
     - 42.68 / 31.32
     - 0.092
     - +0.013 / -0.171
   * - m4w16 ff
     - r50_s100
     - 4
     - 56.81 / 104.84
     - 56.83 / 104.88
     - 0.040
     - 56.85 / 104.89
     - 0.013
     - +0.002 / +0.018

We ran ``jiskin ladder --corner tt ss ff`` again after the line moved to the
flat netlist of the solver (the note The MNA transient solver). Every ngspice
figure of the report moved by 0.001 ps or less, and the writer figure of two
points went from 0.023 to 0.024. The table gives the second run.

The writer sits at under 0.06 of its bound and the model at under 0.14. The
largest spread between holding and continuing the reference above 39.8 GHz is
0.17 ps, on the 20 ps slew, which is under a tenth of the model gate's 2 ps
floor.

Full minus RC
~~~~~~~~~~~~~

The shift is the full line minus the RC line, where RC means the DC R and C
alone. We take it from the exact line of the reference and from the ngspice
ladder line at the same N.

.. list-table:: Full minus RC, delay / slew in ps
   :header-rows: 1

   * - Line
     - Point
     - Exact line of the reference
     - ngspice ladder line
   * - m5w4 tt
     - r25_s100
     - +3.63 / -8.70
     - +3.69 / -8.83
   * - m5w4 tt
     - r25_s20
     - +10.74 / -26.22
     - +10.80 / -26.24
   * - m5w4 tt
     - r50_s100
     - +3.89 / -12.65
     - +3.93 / -12.78
   * - m5w4 ss
     - r25_s100
     - +5.06 / -12.74
     - +5.04 / -12.77
   * - m5w4 ss
     - r25_s20
     - +5.77 / -24.67
     - +5.76 / -25.04
   * - m5w4 ss
     - r50_s100
     - +4.63 / -15.00
     - +4.62 / -15.12
   * - m4w16 ff
     - r25_s100
     - +2.99 / -7.84
     - +2.94 / -8.05
   * - m4w16 ff
     - r25_s20
     - +9.18 / -20.47
     - +9.30 / -20.64
   * - m4w16 ff
     - r50_s100
     - +3.25 / -8.72
     - +3.23 / -8.76

The architecture, section Where the effect matters, quotes delay shifts of
about 7.4, 9.8 and 6.0 ps at these three points from a probe made before the
design. On m5w4 at tt we find 3.6, 10.7 and 3.9 ps. The probe's R and L came
from another field solver and an eight-section ladder fitted to it, which we
have not run. The ``shift`` gate takes its figures from the bench and not from
these numbers.

Second simulations and hand values
----------------------------------

* **Segment in .ac.** ``tests/test_segment.py`` runs one written 1 mm segment
  with its far end shorted, at five frequencies from 10 MHz to 40 GHz, against
  the Python Z(f). The worst error is 2.3e-4% in R and 2.8e-4% in L, against
  0.1%. A segment whose inductors carried the length twice would read a
  thousandth of L, so the test cannot miss it.
* **Exact line, RC.** A distributed RC line with an open end behind an ideal
  source gives a 50% delay of 0.37875 RC, within 1% of 0.38 RC
  (``tests/test_line.py``). In a scratch run during development, not kept,
  twice the C gave 0.757 RC.
* **Exact line, LC.** A lossless line driven through its characteristic
  impedance into an open end gives len·sqrt(LC) to 1e-6. In the same scratch
  runs twice the C gave 66.7 ps and twice the L 60.8 ps, against 44.7 ps.
* **ngspice line, RC.** ``run_line`` on a short RC line is held to the Elmore
  and distributed-RC hand values within 2%.
* **Full minus RC.** ``tests/test_ladder.py`` runs an m5w4-like ladder at
  25 ohm and 20 ps through ``judge_point`` and holds the ngspice shift to that
  of the exact line within 0.3 ps. A run of that case gave 10.76 ps and
  10.77 ps in delay and -26.05 ps and -26.22 ps in slew.
* **Synthesis.** A model whose LF pole sits on one of the corners comes back
  as that one section, with every other corner dropped
  (``tests/test_foster.py``). A ladder of one section at its corner frequency
  holds half its R and half its L, by hand.

A ladder with every R times 1.05
--------------------------------

Design review finding 18 says that a ladder 5% high in R meets ``ladder_r``
and still moves the 20 ps slew by 5.4%. ``tests/cases/ladder_r105.toml`` keeps
the m5w4 ladder at tt with every resistor times 1.05 as a case, and
``tests/test_ladder_r105.py`` runs it.

* It misses ``ladder_r`` at 1.144 at 6.68 GHz, where the plan expects a pass.
  The ladder's own R already lies 1.2% above the reference there, and scaling
  every resistor also moves each corner up by 5%. The test is kept as an
  expected failure and the case stands on the pending list as
  ``todo:case:ladder_r105``.
* Its model-gate figure is 0.609, from the 20 ps slew at 28.74 ps against
  27.52 ps, 4.4% high. It meets the model gate.

Planted fault
-------------

``tests/faults/ladder_double_l.patch`` is a deliberate test bug that doubles
every inductor of the written segment. The ``[[fault]]`` entry
``ladder_double_l`` must fail spec row ``ladder_writer``. In a patched copy,
``jiskin ladder --corner tt`` gave writer excesses of 11.2, 22.6 and 6.2 at
the three points.

Cost in CI
----------

``.ci/run`` on a clean clone of commit 5cc60ac, pinned to two cores with
``taskset``, took 21 min 30 s and ended SIGNOFF OPEN, against 18 min 21 s on
the commit before this step. Its spec check, which now also runs the ladder
bench at three corners, took 179 s against 132 s. The eight fault entries took
216 s against 144 s, since the new entry runs the ladder bench at every corner
in a patched copy.

What was not run
----------------

* The line points run only on the line case of each corner. m5eddy and m4w16
  at tt and ss have no line figures, only ``ladder_r`` and ``ladder_l``.
* Nothing is judged above 39.8 GHz, where the ladder follows its own corners to
  100 GHz. The reference is held there, and the continued form bounds that
  choice at 0.17 ps.
* The reference's R and L are interpolated apart, so its Z(f) is not exactly
  causal. Its exact line shows a precursor of up to 2e-4 of the swing before
  the ramp, which the settling rule leaves out.
* The wire-delay rule for N behind a driver and the ngspice 2N check wait for
  the bench.
