The MNA transient solver
========================

Design
------

The fourth step of the method runs the ladder lines, and later the driver
models, in our own transient solver, because the study of where the effect
matters needs thousands of points. ngspice runs the same netlists as the
reference. This note covers the linear part, which takes R, C, L, K and PWL
voltage and current sources. The table current source of the driver models
is an element of the same solver, and the note Driver models describes it and
its Newton loop.

.. list-table:: Parts
   :header-rows: 1

   * - Part
     - What it does
   * - ``jiskin/sim/mna.py``
     - the netlist type, its ngspice deck and reader, the solver, and the
       delay and slew measurement
   * - ``jiskin/ladder/solver.py``
     - the deck list and the stage behind ``jiskin solver`` and signoff's
       ``solver`` bench
   * - ``decks/mna_tran.sp``
     - the template of every deck that a netlist writes for ngspice
   * - ``tools/benchmark_solver.py``
     - the speed benchmark against ngspice, which CI does not run

``jiskin solver`` reads the written ladder of m5w4 at tt,
``build/ladder/m5w4_tt.json``, and the stack's C at the tt cap corner. It runs
each deck of the list in ngspice at the reference step and at half of it, and
in our solver, and writes ``build/solver/solver.json`` and
``build/report/solver.txt``. ``make solver`` runs it after ``make ladder``.
The bench, ``jiskin solver --bench``, solves, fits and synthesises m5w4 at tt
afresh instead of reading the ladder, and prints the figures.

One netlist for both simulators
-------------------------------

``mna.Netlist`` is a flat list of elements with probes. The solver runs it,
and ``Netlist.deck`` writes it as an ngspice deck with a ``meas`` of each
delay and slew. ``mna.read`` reads such a deck back, and a test holds the
round trip to the same values.

* Element names start with their SPICE letter and are lower case. Values are
  written with ``repr``, the shortest text that Python reads back to the same
  double. ngspice's parser can land one unit in the last place away, a part
  in 1e16.
* ``K`` couples two inductors with M = k sqrt(L1 L2), each dotted at its
  first node as in SPICE. k may be negative, but not 0 and not 1 or more in
  size.
* A current source drives its current from its first node through itself to
  its second, as in SPICE.
* Every node needs a DC path to ground through resistors, inductors or
  voltage sources. A floating node, a zero or negative R, C or L and an
  unknown element each stop with a message that names the deck and the node
  or element. A PWL whose times do not rise stops with the two times, and
  with the deck and line when ``mna.read`` meets it.

The ladder lines of step 3 come from the same writer. ``segment.add_line``
puts the pi sections into a netlist, and ``segment.run_line`` runs that
netlist's deck, so the ladder bench and the solver bench run one kind of line.

Method
------

The unknowns are the node voltages and the branch currents of inductors and
voltage sources. The circuit is G x + C dx/dt = b(t), with the inductances and
mutual inductances in the branch rows of C.

* The DC point at t = 0 comes from G x = b(0). With table sources it comes
  from damped Newton, and from gmin stepping where that fails (the note
  Driver models, section In the solver).
* Integration is trapezoidal in the companion form of SPICE. We carry the
  storage currents C dx/dt from step to step, so every step meets Kirchhoff's
  laws exactly at its own time. In the form that averages G x over the
  step, the rows without a derivative, such as a voltage source's, would
  hold only on average.
* Backward Euler takes the first two steps after t = 0 and after each source
  corner, starting at an eighth of the largest step.
* The step lands on every source corner and on the stop time.
* The local truncation error of a trapezoidal step is h^3/12 times the third
  derivative, which we take from the third divided difference over four
  points. We judge six times that, h^3/2 times the third derivative, on the
  capacitor node voltages and the inductor currents, against 1e-4 of the
  value plus 1 uV or 1 nA. A step over that bound is rejected and cut by
  up to four times. A step whose estimate is under an eighth of the bound
  doubles, up to the largest step.
* Steps are the largest step over a power of two, except where a corner
  clips one. The largest step is a fiftieth of the shortest source edge.
* The matrix is sparse. Each LU factorisation of G + alpha C is kept,
  sixteen at most, keyed by alpha, so a step size that comes back reuses it.
* A run stops with an error that names the deck after 2,000,000 steps or
  20,000 rejected steps. Both limits are counts.

Delay and slew are interpolated linearly between accepted points. Each probe
has a low and a high level and one or more edges. Delay runs from the input's
50% time to the probe's first 50% crossing in the edge's sense after the
edge's start. Slew is the time between the 20% and 80% crossings. A waveform
that never crosses a level is an error.

ngspice measures the same figures with the levels written into the deck. The
delay is a ``trig at=`` the input's 50% time with a ``targ`` at the probe's
50% crossing. The slew is a ``trig`` and ``targ`` pair on the probe. Both take
``td=`` at the edge's start. ngspice keeps a measure to seven significant
digits, so we measure the differences and not the absolute times. The fall
of the current deck crosses near 4.2 ns, where an absolute time read through
``echo`` resolves only 0.01 ps.

Reference decks run with reltol 1e-5, trtol 1 and a largest step of a
hundredth of the input slew (design review finding 9). The bench runs each
deck again at half that step.

Deck list
---------

The list is fixed and does not depend on the corner, so the bench runs once
(``no_corners``). The wire comes from m5w4 at tt. R0 is 8.2791 ohm/mm, L at
0 Hz 0.4080 nH/mm and C 0.1868 fF/um.

.. list-table:: Decks
   :header-rows: 1

   * - Deck
     - Circuit
     - Probes
   * - ``rc_1mm``
     - DC R plus C of m5w4 on 1 mm in 16 pi sections, behind 1 kohm, 100 ps
       ramp, 5 fF load
     - near and far end, rising
   * - ``ladder_r25_s20``
     - the m5w4 tt Foster ladder on 5 mm in 32 pi sections, behind 25 ohm,
       20 ps ramp, 5 fF load
     - near and far end, rising
   * - ``ladder_r25_s100``
     - the same line with a 100 ps ramp
     - near and far end, rising
   * - ``coupled``
     - two 5 mm RL lines of DC R and L at 0 Hz in 32 sections each, K = 0.3
       between the inductors of each section pair, both behind 50 ohm from one
       20 ps ramp, loads of 5 fF and 10 fF
     - both far ends, rising
   * - ``current``
     - a 1 mA PWL current pulse with 50 ps edges into 1 kohm and 0.2 pF in 10
       pi sections, with 1 kohm to ground at the far end
     - input and far end, rising and falling

The ramps run from 0 V to 1 V, and their slew is 20% to 80%. On the coupled
deck both lines are driven in phase, because a quiet victim cannot show the
sign of K (design review finding 16). The two loads differ, so that a probe
read from the wrong line or a coupling stamped on one side only shows. The
current deck's levels are set by hand to the settled values, 2 V at the input
and 1 V at the far end.

Results
-------

The figures come from ``jiskin solver`` on the m5w4 tt ladder of
``make ladder``, which is the same ladder that the bench synthesises. Delay and
slew are in ps. Excess is the solver's difference from ngspice over 1% of the
ngspice figure or 0.5 ps, whichever is larger, for the worse of delay and
slew. Halving is the largest move of the ngspice delay or slew when the
reference step is halved.

.. list-table:: Solver against ngspice
   :header-rows: 1

   * - Deck
     - Probe
     - ngspice delay
     - ngspice slew
     - Solver delay
     - Solver slew
     - Excess
     - Halving (ps)
   * - ``rc_1mm``
     - far rise
     - 139.588
     - 273.377
     - 139.596
     - 273.386
     - 0.006
     - 0.0006
   * - ``rc_1mm``
     - near rise
     - 138.772
     - 273.375
     - 138.778
     - 273.377
     - 0.005
     - 0.0005
   * - ``ladder_r25_s20``
     - far rise
     - 43.670
     - 27.501
     - 43.670
     - 27.500
     - 0.002
     - 0.0001
   * - ``ladder_r25_s20``
     - near rise
     - 8.624
     - 73.657
     - 8.624
     - 73.657
     - 0.000
     - 0.0006
   * - ``ladder_r25_s100``
     - far rise
     - 45.153
     - 97.957
     - 45.153
     - 97.958
     - 0.001
     - 0.0004
   * - ``ladder_r25_s100``
     - near rise
     - 23.633
     - 108.792
     - 23.633
     - 108.792
     - 0.001
     - 0.0001
   * - ``coupled``
     - far1 rise
     - 55.966
     - 37.081
     - 55.959
     - 37.044
     - 0.074
     - 0.0382
   * - ``coupled``
     - far2 rise
     - 56.215
     - 37.602
     - 56.208
     - 37.577
     - 0.050
     - 0.0237
   * - ``current``
     - in rise
     - 146.485
     - 366.324
     - 146.486
     - 366.323
     - 0.000
     - 0.0002
   * - ``current``
     - in fall
     - 146.485
     - 366.324
     - 146.485
     - 366.319
     - 0.001
     - 0.0003
   * - ``current``
     - far rise
     - 218.130
     - 374.841
     - 218.130
     - 374.841
     - 0.000
     - 0.0000
   * - ``current``
     - far fall
     - 218.130
     - 374.841
     - 218.130
     - 374.841
     - 0.000
     - 0.0000

* Every figure meets spec row ``solver_linear`` with a wide margin. The worst
  is the coupled deck's far end at 0.074, a difference of 0.037 ps in slew.
* Halving the reference step moves no figure by more than 0.038 ps,
  against 0.05 ps. The coupled deck, whose lightly damped RLC sections ring,
  moves the most. Our own spec row ``solver_reference`` holds this bound at
  every signoff run, and the pending check counts it as a gate.
* We ran the solver alone on the coupled deck with k = -0.3. Its far ends
  came out 7.9 ps earlier in delay and about 28 ps slower in slew, where the
  gate allows 0.56 ps and 0.5 ps. The in-phase drive puts the far end at
  56.0 ps with the right sign. Design review finding 16 gives 58.35 ps for
  its symmetrical deck, whose wire figures we did not have.

Planted fault
-------------

``tests/faults/k_sign.patch`` stamps every mutual inductance with the wrong
sign in the solver and leaves the ngspice deck as it is. Its ``[[fault]]``
entry ``k_sign`` expects spec row ``solver_linear`` to fail. In the signoff
run inside CI on commit feb64eb, the patched copy gave ``solver_linear``
57.28 on the coupled deck, and every other planted fault was caught as
before. We regenerated the patch against the final ``jiskin/sim/mna.py`` after
that run, with the same one-line change, because its context had moved.

Cost in CI
----------

``.ci/run`` on a clean clone of commit feb64eb, pinned to two cores with
``taskset``, took 23 min 13 s and ended SIGNOFF OPEN, against 19 min 20 s on
the commit before this step. Its spec check, which now also runs the solver
bench once, took 223 s against 174 s. The nine fault entries took 242 s
against 183 s, since the new entry runs the solver bench in a patched copy.

Speed
-----

``tools/benchmark_solver.py`` times 100 points of the 5 mm ladder deck in our
solver and in ngspice. The note Solver performance, section MNA solver
against ngspice, gives the method and the figures.

* On a quiet machine ngspice took 2.08 times as long as our solver over the
  100 points, 0.975 s per point against 0.470 s.
* Points behind a high resistance dominate both totals.
* On the shortest decks, behind 10 ohm, ngspice is faster, at 0.118 s
  against 0.173 s.

Tests
-----

``tests/test_mna.py`` holds the solver to hand values and its errors to their
messages, and ``tests/test_solver.py`` holds the stage.

* An RC step gives 0.69 RC and a slew of ln 4 RC to 0.1%, and an LC
  resonance gives its period 2 pi sqrt(LC) to 0.1%.
* Two coupled inductors of unequal L give v2 = M di1/dt with the sign of the
  dot convention, for k of either sign, in the solver and in ngspice.
* The ``rc_1mm`` deck's delay and slew lie within 0.5% of the single-pole
  ramp response at the line's Elmore time constant.
* The current deck settles at the hand levels before its fall, and the
  coupled deck's delay moves by more than 5 ps with the sign of K.
* The gate is tested just past and just inside 1% and 0.5 ps, the worse of
  delay and slew and the larger halving move are picked in both orders, and
  a missing figure, a missing ladder and a garbled ladder each fail.
* The ngspice measures of a rise and a fall are held to ln 4 RC, and a
  missing, repeated, negative or garbled measure fails.

What was not run
----------------

* The bench and the shift points are later steps.
* The deck list of row ``solver_linear`` is linear. The table current source
  and its Newton loop are held to ngspice by their own tests and, as a
  reported figure, by the driver playback (the note Driver models).
* We ran the deck list on m5w4 at tt only, as the architecture fixes it. The
  solver has not run the ladders of the other cases and corners.
* The two backward Euler steps after a corner are first order. The coupled
  pair of ``tests/test_mna.py`` takes a 1 ns current ramp, and its secondary
  answers with a 40 ps time constant. There the restart steps of 2.5 ps
  delay the secondary's edges by about 0.15 ps, 0.5% of their delay, which
  is why that test holds the delay to 1%. We have not shortened the restart
  step, because every deck of the list meets the gate.
