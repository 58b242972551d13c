Driver models
=============

Design
------

Each line that we time is driven by a sky130_fd_sc_hd cell, and the solver
needs that cell as a model. We model each arc of a driver, for each output
edge, in two ways. The table model is a chain of current sources, one for
each stage of the cell from the input pin to the output, each read from a
table over its two node voltages, with the capacitances of each node beside
it. The Thevenin baseline is the cell's own ramp behind a resistance. Both are
built from the extracted netlist at the corner, and both are played back
against the transistors in ngspice and in our own solver. Today the drivers
are inv_2, arc A to Y, and clkbuf_4, arc A to X, at tt, ss and ff.

.. list-table:: Parts
   :header-rows: 1

   * - Part
     - What it does
   * - ``jiskin/driver/model.py``
     - the chain of stages, the DC sweep and table of each stage, the
       recorded run and the capacitances fitted to it, the Thevenin sweep and
       the model files
   * - ``jiskin/driver/playback.py``
     - the loads, the playback in ngspice and in the solver, the report, and
       the stage behind ``jiskin driver`` and signoff's bench ``driver``
   * - ``jiskin/common/table.py``
     - the table type and its bilinear reading
   * - ``jiskin/driver/thevenin.py``
     - the ramp response through RC, the Thevenin fit and the effective
       capacitance
   * - ``jiskin/sim/mna.py``
     - the ``TableCurrent`` and ``Feedthrough`` elements, their ngspice cards,
       and Newton in the transient and at the DC point
   * - ``decks/driver_dc.sp``, ``decks/driver_record.sp``,
       ``decks/driver_playback.sp``
     - the deck templates of the sweep, the recorded run and the playback

``jiskin driver --corner tt ss ff`` builds both models of each cell at each
corner, writes them under ``build/driver``, plays them back and writes
``build/report/driver_CORNER.txt``. ``make driver`` runs it once the netlists
are extracted, and ``make`` runs it with the rest. A model reads the extracted
netlist and the kit's device models at its corner and no Liberty, so it is
built at ss and ff as well, where no Liberty exists yet.

Chain of stages
~~~~~~~~~~~~~~~

A stage is the group of transistors whose drain or source is one node, and
its control is the one gate node of that group. We start at the arc's output
and follow each stage's control back until it is an input pin, which must be
the arc's own pin. Two gate nodes on one stage stop the build, because one
table cannot then stand for every state of the other inputs, and so does a
chain that comes back to a node it has passed.

.. list-table:: Stages
   :header-rows: 1

   * - Cell
     - Arc
     - Stages
   * - inv_2
     - A to Y, negative unate
     - A to Y
   * - clkbuf_4
     - A to X, positive unate
     - A to a_27_47, then a_27_47 to X

The model is driven from its input pin alone, by the same ramp as the
transistors. The output acts back on a_27_47 through the output stage's
capacitances, as it does in the cell, so the internal node follows the load.
Earlier the internal node was a waveform recorded once into 10 fF and forced
by a voltage source, so the load could not act back on it.

Stage tables
~~~~~~~~~~~~

Each stage has a table of the current that it drives into its output node,
I(v_control, v_output).

* A nested DC sweep of the extracted netlist at the corner forces the stage's
  control and output with voltage sources and holds every other node of the
  chain at 0 V, which at DC reaches the stage through no path. Each runs from
  a quarter of the supply below ground to a quarter above the supply in 192
  steps, at tt from -0.45 V to 2.25 V in steps of 14.1 mV. An internal node
  is brought out as a last port of a copy of the cell's subcircuit.
* The table is a subset of that grid whose every swept point holds the swept
  current within 1% or 1 uA, whichever is larger. Its midpoints, halfway
  along each row and each column between table points and at the centre of
  each cell, are among those points. It starts at every eighth point. A
  point on a table row or column that misses halves its interval there. A
  point inside a cell that misses halves the intervals of its cell that a
  point on an edge halves, or else both, and we check again, for up to eight
  rounds. An interval of two fine steps cannot be halved, so a miss that
  needs one stops the build and asks for a finer sweep.
* One table serves both output edges of the arc. The capacitances belong to
  each edge.
* The table is read by bilinear interpolation. While Newton iterates, the
  solver continues the edge cells linearly beyond the axes, so that a stray
  iterate still sees a slope. An accepted point outside the axes is an error.

Capacitances
~~~~~~~~~~~~

Each stage's output node k has a capacitance to ground, a capacitor from the
stage's control, and, where the control is an internal node, a feedthrough.
The feedthrough is a current of a capacitance times the rate of the control
voltage into the output alone.

* We run the transistor cell twice for each output edge, behind the same
  100 ps input ramp, into 10 fF and into 100 fF, and record every node of the
  chain. The output must settle within 1% of the supply before each run ends.
  Neither load is on the playback list.
* At every recorded point, each stage's table current, less what the load
  draws on the output, must equal the charging current of its node's
  capacitances, which is linear in the capacitances. We solve for all of them
  at once by non-negative least squares (scipy's ``nnls``), over both runs.
  Each node's rows of a run are scaled by the largest current that its own
  capacitances carry in that run, which is the table current less what the
  load draws, so that every node and every run counts.
* The residual of a node is the root mean square of its scaled misses. The
  report and the model file give it, and one over 10% stops the build. The
  built models leave 1.4% to 3.5%. The made-up runs of
  ``tests/test_driver.py`` leave 48% when each is given the other's load.
* Two loads set the rate of a stage's output apart from that of its control,
  so that the fit can tell the capacitor from the capacitance to ground. A
  fit to the 10 fF run alone met the gate too, at 0.652, 0.720 and 0.899 of
  the bound at tt, ss and ff in ``jiskin driver --corner tt ss ff`` on commit
  1d156d0, and the second run lowers each corner's worst (section Results).
* The capacitor of the stage that a node drives also loads that node, so the
  fit ties the two nodes of clkbuf_4 together.
* An input pin is an ideal source in every run, so the first stage needs no
  feedthrough. The capacitances of each edge are fitted to that edge's run.

We fit the capacitances to the cell's own runs rather than take them from
small-signal runs, as the architecture's section Driver models plans, because
the small-signal values did not hold the chained model. Versions of this
step's code, run with ``jiskin driver --corner tt`` over the playback loads
below, gave these worst excesses for clkbuf_4. The first row is the code of
commit 973b088 with the new loads, the middle three are trial versions that
were not committed, and the last is commit 1d156d0.

.. list-table:: Trial models of clkbuf_4 at tt
   :header-rows: 1

   * - Model
     - Worst excess
   * - recorded control wave into 10 fF, as before this step
     - 1.534, fall into 27.7 fF, slew
   * - chained stages, capacitances the mean of small-signal runs at 100 MHz
       at nine bias points of each stage's output edge
     - 3.389, fall into 8.84 fF, slew
   * - the same with the Miller coupling split into a back capacitor and a
       feedthrough
     - 1.901, fall into 8.84 fF, slew
   * - the same with the forward term taken at the control's crossings
     - 1.601, fall into 8.84 fF, slew
   * - chained stages, capacitances fitted to the run into 10 fF
     - 0.652, fall into 15.6 fF, slew

The split is needed because a transistor's capacitances are not reciprocal.
At the nine bias points of X's fall at tt, driving a_27_47 in a small-signal
run moved 1.63 to 1.94 fF worth of current into X, while driving X moved 1.05
to 1.71 fF worth into a_27_47, less at every point and 1.05 or 1.06 fF at
seven of them. A capacitor alone must use one value for both, and
with the larger one a_27_47 slowed while X fell and X's falling slew came out
6 to 7 ps slow. In the fitted model the capacitor carries the back coupling
and the feedthrough carries the rest of the forward one.

Thevenin baseline
~~~~~~~~~~~~~~~~~

* The transistor cell runs into 16 lumped loads spaced evenly in log from
  3 fF to 3 pF, with the same 100 ps input, at reltol 1e-5. Its delay and slew
  are read between those loads by pchip over the load.
* The ramp is the cell's own edge. We take the 20% to 80% slew at the smallest
  load, run it straight back to no load along the slew's slope there, and
  divide it by 0.6 to get the ramp from 0% to 100%. One ramp serves every load
  of an edge, for instance 46.75 ps on the rise of inv_2 at tt.
* Into a lumped load, the resistance is the one whose RC gives the cell's slew
  at that load, and the start then puts the delay on the cell's delay. The
  fitted start counts from the input's 50% time, and the playback gives the
  subcircuit the absolute time.
* Into a line, the fit runs at the effective capacitance. We start from the
  total capacitance of the line and the receiver, fit the source there and run
  it into the line in our own solver. The charge through the resistance up to
  the driver output's 50% crossing, over half the supply, names the next
  capacitance. The loop ends when the capacitance moves by under 1e-4 of
  itself, and fails after 30 rounds.

The fit meets the delay and the slew at the load and leaves the delay slope
over the load free. A resistance that met the slope as well would need a slew
of at least twice the slope times the load. In the Thevenin sweeps of the six
model files, the cells' slews fall to 0.66 to 0.98 of that from about 12 fF
up, because the output of a cell is not an exponential, so no single
resistance meets all three there. Near 1 pF the slew of inv_2 at tt grows
only 1.43 times as fast as its delay on the rise and 1.32 times on the fall,
where an RC gives twice. The resistance therefore follows the load, and the
report gives it at each lumped load. On the rise of inv_2 at tt, from the
sweep in the model file of the run of section Results, it is 4571.4 ohm into
10 fF and 3790.5 ohm into 1 pF.

Written files
-------------

.. list-table:: Files of jiskin driver
   :header-rows: 1

   * - File
     - What it holds
   * - ``build/driver/CELL_ARC_CORNER.json``, for instance
       ``inv_2_A_Y_tt.json``
     - the generator, the cell, the arc and its sense, the corner and its
       supply, the input slew, each stage's control node (and whether it is a
       pin), output node and table (control axis, output axis and current in
       A) with its worst swept point and worst midpoint, and for each output
       edge each stage's capacitance to ground, capacitor, feedthrough,
       starting level and fit residual, and the Thevenin sweep of 16 loads
       with their delay and slew
   * - ``build/driver/CELL_ARC_CORNER.sp``
     - for each output edge the table-model subcircuit and the Thevenin
       subcircuit
   * - ``build/report/driver_CORNER.txt``
     - every figure of this note at the corner

The model file keeps the sweep and not a fitted source. The playback fits the
Thevenin source to each load as it runs.

.. list-table:: Subcircuits of CELL_ARC_CORNER.sp
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Parameters
     - Elements
   * - ``jiskin_inv_2_A_Y_EDGE_CORNER``
     - A Y
     - none
     - ``bstage0`` from ground into Y, ``cground0`` from Y to ground,
       ``cmiller0`` from A to Y
   * - ``jiskin_clkbuf_4_A_X_EDGE_CORNER``
     - A X
     - none
     - ``bstage0``, ``cground0`` and ``cmiller0`` from A into a_27_47, then
       ``bstage1``, ``cground1`` and ``cmiller1`` from a_27_47 into X, and the
       feedthrough ``ffeed1`` with its copy source ``effeed1``, capacitor
       ``cffeed1`` and sense source ``vffeed1``
   * - ``jiskin_CELL_ARC_EDGE_CORNER_thevenin``
     - the output, Y or X
     - ``start``, the absolute time at which the ramp starts, ``ramp``, its
       length from 0% to 100%, and ``r``
     - ``vsource``, the ramp between the rails in the sense of the edge, and
       ``rsource`` from it to the output

EDGE is ``rise`` or ``fall``. A capacitance that the fit puts at zero is left
out of the subcircuit. Each table source is one B-source,
``bstageK 0 OUT i = ...``, whose current is a sum over the output axis. Each
term is a hat in v(OUT), one at its own output point and zero at the
neighbours, times a pwl in v(CTL) that holds the table's column at that point.
That sum is the bilinear interpolation of the table. Each hat carries two zero
points beyond its neighbours where the axis has them, so that ngspice's pwl,
which continues its end segments, continues the edge cells linearly beyond the
axes as the solver does. No instance in a playback deck carries ``m=``, so each
instance stands for one cell.

The feedthrough is four linear cards. An E source copies v(CTL) onto a node of
its own, a capacitor of the feedthrough's value runs from there to a zero-volt
source, and an F source puts that source's current into OUT. ngspice then
integrates the term as it integrates any capacitor. A negative feedthrough
would turn the F source's gain to -1, and the fit allows none.

Every parameter of the Thevenin subcircuit must be given. The defaults
(``start`` of -1 s, ``ramp`` of -1 s, ``r`` of 0) give falling PWL times or a
resistor of zero, which ngspice mends with a warning, and our ngspice runner
fails a run on either warning. ``tests/test_driver.py`` runs an instance with
each parameter left out.

In the solver
-------------

``mna.TableCurrent`` takes a name, a control node, an output node and a table,
and drives the table's current from ground into the output. The netlist check
refuses an output on ground or on the control, and counts the output as a DC
path to ground. ``mna.Feedthrough`` takes a name, a control node, an output
node and a value, and adds the value to the C matrix in the output's row and
the control's column, with the sign of a current into the output.

* The linear part, G + alpha C, is factored once for each step coefficient and
  kept as before. With each factorisation we also solve once for every node's
  response to a unit current into each table output.
* A step's solution is the linear solution plus that response times the table
  currents. Newton runs on the table currents alone, one unknown per source,
  and starts from the currents of the last accepted point. The two stages of
  clkbuf_4 are two unknowns, and each sees the other through the response.
* Where a Newton step takes the iterate into another table cell without
  lowering the largest residual, we halve it, up to 30 times, because the
  slope jumps at the cell edges.
* Newton ends when no control or output node moves by more than 1 nV and the
  currents agree with the table within 1 nA. ``NEWTON_LIMIT`` allows 50
  iterations at each time point. Both limits below are counts, and a miss
  stops the run with an error that names the deck.
* The DC point at t = 0 runs damped Newton on the whole system from zero, with
  ``DC_NEWTON_LIMIT`` at 500. Where that fails, it steps a conductance from
  every node to ground from 1 mS down to 1 pS by decades and then to none,
  each solution starting the next, as SPICE's gmin stepping does. The model of
  clkbuf_4 at ss needs it on the rise. There damped Newton from 0 V found no
  step that lowered the residual within 30 halvings, and gmin stepping
  reaches a_27_47 at 1.6 V and X at 0 V. The flat-cell case that
  ``tests/test_mna_table.py`` kept as an expected failure now passes too.
* After the DC point and after every accepted step, each source's control and
  output must lie inside its axes. Otherwise the run stops with the source,
  the time, both voltages and the axes.

The step control and the measurement are those of the note The MNA transient
solver, section Method. In the solver the receiver at the far end is its pin A
capacitance for the edge, from the characterisation at the corner.

Playback
--------

Spec row ``driver_playback`` holds the table model in ngspice to the
transistors. Its figure is ``driver.playback_excess`` with a maximum of 1.

.. list-table:: Playback loads
   :header-rows: 1

   * - Load
     - Circuit
     - Probes
   * - 5fF, 8.84fF, 15.6fF, 27.7fF, 49fF, 86.6fF, 153fF, 271fF, 479fF,
       848fF, 1.5e+03fF
     - a capacitor at the driver output, eleven loads spaced evenly in log
       from 5 fF to 1.5 pF, 4.04 a decade
     - out
   * - 1mm, 2mm, 3mm, 4mm, 5mm
     - m5w4 DC R plus C at the corner in 16 pi sections, ending in an inv_2
       receiver on pin A
     - out and far

With the three loads of 10 fF, 100 fF and 1 pF that the row took before this
step, the falling slew of the recorded-control model of clkbuf_4 missed
between about 15 and 50 fF while both neighbours passed. At four loads a
decade, a band half a decade wide holds at least two of them. The record
loads of the capacitance fit, 10 fF and 100 fF, are not on the list.

The report of each corner gives the wire and the receiver's pin capacitance,
here from the run of section Results.

.. list-table:: Playback lines of m5w4, DC R plus C
   :header-rows: 1

   * - Corner
     - R (ohm/mm)
     - C (pF/mm)
     - Sections
     - Receiver
     - Receiver pin A, rise / fall (fF)
   * - tt
     - 8.278
     - 0.1868
     - 16
     - inv_2
     - 4.692 / 4.607
   * - ss
     - 12.941
     - 0.2249
     - 16
     - inv_2
     - 4.585 / 4.322
   * - ff
     - 4.686
     - 0.1643
     - 16
     - inv_2
     - 4.766 / 4.729

* Every run takes the same input, a straight ramp from 0.2 ns whose 20% to 80%
  slew is 100 ps.
* The transistor run is the extracted cell into the load. On a line the
  receiver is the extracted inv_2, so ngspice runs transistors at the far end
  in both runs. The second ngspice run holds the table model and, in
  ``make driver``, the Thevenin baseline, each on its own copy of the load and
  the receiver.
* Delay runs from the input's 50% time to the probe's 50% crossing, and slew
  from its 20% to its 80% crossing. The excess is the model's difference from
  the transistors over 5% of the transistor figure or 2 ps, whichever is
  larger, for the worse of delay and slew. Two cells, two edges, eleven lumped
  loads with one probe and five lines with two give 84 figures at a corner.
* The step rule is the characterisation's. The largest step is a fiftieth of
  the fastest edge, at first the input ramp of 167 ps from 0% to 100%. After
  a run, the fastest measured slew over 0.6 names the edge. A run whose step
  was coarser than a fiftieth of it runs once more at half of what it asks,
  and one that still breaks the rule stops the playback.
* Every probe of the transistor run must end within 1% of the supply of its
  rail. The model runs are judged on their edges alone (section Planted
  fault), and each stage's output node must stay inside its table's output
  axis, which ngspice does not check by itself, so the deck measures its
  highest and lowest value. Each stage's output starts at the level of the
  recorded transistor run by an ``.ic`` line.

The bench, ``jiskin driver --bench``, builds both models afresh at the corner
that signoff names and plays back the table model alone, in ngspice alone. It
prints ``playback_excess`` for each of the 84 points, with the transistor and
model figures on the comment line above, and ends with a comment line for
each cell and output edge that gives its worst excess and the load where it
falls. Its models and its report go under the run folder, so the files of
``make driver`` stay as they were.

* The bench leaves out the Thevenin baseline, which no row gates. On a line
  its effective capacitance takes up to 30 runs of the own solver, 8.7 s of
  the 11.4 s of clkbuf_4's rise on 5 mm at ss, so the bench at ss took 47 s
  on two cores without it against 93 s with it.
* ngspice steps the two circuits of a deck together, so the table model's
  figures move a little when the baseline leaves its deck. At ss the bench's
  worst per cell and edge lie within 0.001 of the bound of those of the run
  of section Results.

Results
~~~~~~~

All tables of this section and the table of playback lines above come from
one run of ``jiskin driver --corner tt ss ff`` on commit 3d64da9, as
``make driver`` runs it, and ``tools/driver_table.py`` prints them from its
model files and reports. The report of each corner gives every one of the 84
points with all four models.

.. list-table:: Worst excess per corner
   :header-rows: 1

   * - Corner
     - Points
     - Table model (ngspice)
     - Thevenin (ngspice)
     - Table model (solver)
     - Thevenin (solver)
   * - tt
     - 84
     - 0.574 (clkbuf_4 fall 15.6fF out)
     - 0.168 (clkbuf_4 fall 5mm out)
     - 0.576 (clkbuf_4 fall 15.6fF out)
     - 0.152 (clkbuf_4 fall 5mm out)
   * - ss
     - 84
     - 0.629 (clkbuf_4 rise 5fF out)
     - 0.150 (clkbuf_4 fall 5mm out)
     - 0.631 (clkbuf_4 rise 5fF out)
     - 0.135 (clkbuf_4 fall 5mm out)
   * - ff
     - 84
     - 0.742 (clkbuf_4 fall 27.7fF out)
     - 0.143 (clkbuf_4 fall 5mm out)
     - 0.752 (clkbuf_4 fall 27.7fF out)
     - 0.125 (clkbuf_4 fall 5mm out)

.. list-table:: Worst excess of the table model in ngspice per cell and output edge
   :header-rows: 1

   * - Cell
     - Corner
     - Output edge
     - Excess
     - Load
     - Probe
     - On
   * - inv_2
     - tt
     - rise
     - 0.117
     - 5fF
     - out
     - slew
   * - inv_2
     - tt
     - fall
     - 0.421
     - 5fF
     - out
     - slew
   * - inv_2
     - ss
     - rise
     - 0.034
     - 8.84fF
     - out
     - slew
   * - inv_2
     - ss
     - fall
     - 0.396
     - 5fF
     - out
     - slew
   * - inv_2
     - ff
     - rise
     - 0.200
     - 5fF
     - out
     - slew
   * - inv_2
     - ff
     - fall
     - 0.403
     - 5fF
     - out
     - slew
   * - clkbuf_4
     - tt
     - rise
     - 0.457
     - 5fF
     - out
     - slew
   * - clkbuf_4
     - tt
     - fall
     - 0.574
     - 15.6fF
     - out
     - slew
   * - clkbuf_4
     - ss
     - rise
     - 0.629
     - 5fF
     - out
     - slew
   * - clkbuf_4
     - ss
     - fall
     - 0.450
     - 5fF
     - out
     - slew
   * - clkbuf_4
     - ff
     - rise
     - 0.291
     - 5fF
     - out
     - slew
   * - clkbuf_4
     - ff
     - fall
     - 0.742
     - 27.7fF
     - out
     - slew

* Every point meets ``driver_playback`` at every corner. The worst is the
  falling output of clkbuf_4 into 27.7 fF at ff, on the slew, 0.742 of the
  bound. Every cell, edge and corner has its worst at 27.7 fF or below, and
  the slew sets each of them.
* From 49 fF up and on the lines the table model stays at 0.489 or under,
  that worst on the fall of clkbuf_4 into 49 fF at ff. At tt the falling
  output of clkbuf_4 runs 1.8 to 2.4 ps late in delay from 86.6 fF up and on
  every line, well inside a bound that has grown to 14 ps or more there.
* Before this step, over the same loads at tt, the recorded-control model of
  clkbuf_4 reached 1.534 (section Capacitances). The fit to both runs also
  lowers the worst of each corner against the fit to the 10 fF run alone
  (0.652, 0.720 and 0.899).
* The Thevenin baseline in ngspice stays at 0.168 or under, worst on the
  lines, where the effective capacitance stands in for the line. Into a lumped
  load it meets the sweep's delay and slew at that load by construction, so
  its figures there show how closely the sweep and its pchip reading match
  the playback run, not how good the model is.
* The solver figures follow those of ngspice, 0.576 against 0.574 at tt. On
  the lines the solver takes the receiver as its pin capacitance where
  ngspice runs its transistors, so those columns do not compare the solvers
  alone. They are not gated. Spec row ``bench_full``, which will hold the
  solver against ngspice behind a transistor driver and a ladder, stays on the
  pending list until the wire bench is written.

.. list-table:: Table models, one row a stage, capacitances in fF
   :header-rows: 1

   * - Cell
     - Corner
     - Stage
     - Table
     - Worst midpoint
     - Worst swept point
     - Ground / capacitor / feedthrough, rise
     - Ground / capacitor / feedthrough, fall
     - Fit residual, rise / fall
   * - inv_2
     - tt
     - A to Y
     - 46 x 51
     - 0.9749
     - 0.9749 over 37249
     - 0.628 / 1.366 / 0.000
     - 0.285 / 1.532 / 0.000
     - 2.49% / 3.07%
   * - inv_2
     - ss
     - A to Y
     - 38 x 38
     - 0.9867
     - 0.9867 over 37249
     - 0.771 / 1.326 / 0.000
     - 0.442 / 1.487 / 0.000
     - 2.22% / 3.01%
   * - inv_2
     - ff
     - A to Y
     - 44 x 52
     - 0.9697
     - 0.9739 over 37249
     - 0.471 / 1.409 / 0.000
     - 0.134 / 1.574 / 0.000
     - 2.78% / 2.94%
   * - clkbuf_4
     - tt
     - A to a_27_47
     - 32 x 39
     - 0.9945
     - 0.9945 over 37249
     - 5.998 / 0.590 / 0.000
     - 7.142 / 0.765 / 0.000
     - 1.58% / 1.57%
   * - clkbuf_4
     - tt
     - a_27_47 to X (internal control)
     - 43 x 56
     - 0.9749
     - 0.9749 over 37249
     - 2.176 / 1.361 / 1.053
     - 2.248 / 0.759 / 2.320
     - 2.96% / 2.82%
   * - clkbuf_4
     - ss
     - A to a_27_47
     - 28 x 28
     - 0.9401
     - 0.9401 over 37249
     - 5.613 / 0.704 / 0.000
     - 6.991 / 0.743 / 0.000
     - 1.75% / 1.43%
   * - clkbuf_4
     - ss
     - a_27_47 to X (internal control)
     - 38 x 45
     - 0.9718
     - 0.9941 over 37249
     - 2.408 / 1.368 / 0.885
     - 2.440 / 0.813 / 2.169
     - 3.52% / 2.85%
   * - clkbuf_4
     - ff
     - A to a_27_47
     - 35 x 39
     - 0.9500
     - 0.9500 over 37249
     - 5.725 / 0.836 / 0.000
     - 7.154 / 0.798 / 0.000
     - 1.43% / 1.93%
   * - clkbuf_4
     - ff
     - a_27_47 to X (internal control)
     - 46 x 54
     - 0.9998
     - 0.9998 over 37249
     - 1.972 / 1.366 / 1.102
     - 2.039 / 0.769 / 2.385
     - 2.77% / 3.11%

* Every table holds every swept point. The output stage of clkbuf_4 at ff
  comes closest, at 0.9998 of the bound, and the table sizes run from 28 to 56
  points an axis. On clkbuf_4 at ss the worst swept point of the output
  stage, 0.9941, lies off the midpoints, whose worst is 0.9718.
* The feedthrough of the output stage of clkbuf_4 is 0.89 to 1.10 fF on the
  rise and 2.17 to 2.39 fF on the fall, beside a capacitor of 1.36 to 1.37 fF
  and 0.76 to 0.81 fF. The coupling from a_27_47 into X is thus 1.6 to 4.1
  times the coupling back, in the same sense as the small-signal runs showed.
* The fit residuals are 1.4% to 3.5% of each node's largest charging current.

Planted fault
-------------

``tests/faults/driver_axes.patch`` is a deliberate test bug in the writer of
the B-source. Each hat then reads v(CTL) and each row v(OUT), so ngspice reads
the table with its axes swapped. The solver reads the table itself and is not
touched. The ``[[fault]]`` entry ``driver_axes`` expects spec row
``driver_playback`` to fail. Signoff applies the patch to a copy of the
project and runs that row alone there, at every corner.

A model with swapped axes does not finish its output edge. We therefore
record the waves of the model deck and measure them in Python, by the same
linear interpolation as ngspice's measures. An edge that a model has not
finished by the end of the run gives lower bounds of its delay and slew from
the end of the run, and those bounds must already miss the gate, or else the
point is undecided and the bench stops. The transistor decks are measured by
ngspice as before, and an edge of theirs that does not finish stops the bench.
Each stage's output starts at the level of the recorded transistor run by an
``.ic`` line, so that ngspice's operating point does not hunt over a table
that may be wrong.

In the run inside CI on commit 3d64da9, the entry was caught by
``driver_playback`` at 771.62 at ff, with all 252 values over the bound,
from 112.9 up. The clean run of the row there gave 0.7423 at ff.

Cost in CI
----------

``.ci/run`` on a clean clone of commit 3d64da9, pinned to two cores with
``taskset``, took 47 min 6 s and ended SIGNOFF OPEN. The spec benches took
715 s and the fault entries 773 s, against 275 s and 288 s in the run of
commit 973b088, which took 23 min 32 s. The driver bench builds and plays back
both models at three corners inside the spec check, and the ``driver_axes``
entry does it again in the patched copy, so the longer load list and the
second stage count twice.

Commit ddb740d then left the Thevenin baseline out of the bench (section
Playback), which halved the bench at ss on two cores, from 93 s to 47 s. The
whole CI run was not timed again for this note.

Tests
-----

* ``tests/test_table.py`` reads a table whose four corners all differ off the
  grid in both axes, in the last interval and on the last point, against
  hand values, continues it outside the axes, and refuses falling, repeated
  or short axes, values of the wrong shape and garbled records.
* ``tests/test_mna_table.py`` holds the table source in the solver to a hand
  value (a settle at tau ln 2), to ngspice on the same netlist on both edges,
  and the written B-source to ``Table`` at points inside and outside the
  axes. It runs each count limit and the damping, a table that the output
  leaves, Newton alone failing in a cell flat in the output, gmin stepping
  reaching that point, and gmin stepping that fails, with both failures named.
* ``tests/test_mna.py`` holds ``Feedthrough`` to R C dV/dt by hand for both
  signs and both edges, and to ngspice on the written deck. It refuses a
  feedthrough on ground, on one node twice or of zero, an element or node
  that takes the name of one of its cards or nodes, and counts it as no DC
  path.
* ``tests/test_driver.py`` finds the chain of both cells from their netlists
  and refuses a loop and a node driven from two gates, forces each stage and
  holds the rest of the chain in the sweep deck, refuses a missing, short,
  garbled or shifted DC sweep, and refines a synthetic table where its kink
  lies. It fits the capacitances of made-up runs of a two-stage chain with
  linear tables, from one run and from two, to within 0.001 fF, holds a
  feedthrough that wants to be negative at zero, fails a stage with no
  current, a run that never moves and made-up runs each given the other's
  load, holds the residual limit just past and inside, refuses an arc whose
  chain starts at another pin, and refuses model records whose stages do not
  chain or whose capacitances, levels or residuals are negative or too few. It reads
  both B-sources of a written two-stage subcircuit in one ngspice run off the
  grid in both axes and in the last interval against ``Table``, picks the
  worst swept point, the worst playback and the worst per cell and edge in
  both orders, and holds the playback gate just past and inside 5% and 2 ps.
  It compares the tt table of inv_2 at two points with a separate ngspice
  ``.op`` of the transistors within 1%, and the Thevenin resistance of
  inv_2's fall at 1 pF with the slopes of the committed Liberty.
* ``tests/test_internal_node.py`` is the second simulation of the internal
  node. It builds the clkbuf_4 model at tt and holds a_27_47 in the own
  solver to the transistors' own a_27_47 into 30 fF, a load that the fit
  never saw, within 3.5 ps in delay and 8% in slew. The good model lies
  within 2.2 ps and 3.4%. The same model with its first stage's current
  doubled misses by 26 to 38 ps, and with its edges exchanged by 6.1 and
  9.3 ps in delay. It does not see the feedthrough. Without it, or with its
  sign turned, a_27_47 of the tt model still lies within 2 ps and 4.3%. At X
  the same two models miss the playback bound in the own solver, at 1.11
  and 2.08 of it.
* ``tests/test_playback.py`` measures synthetic waves that finish, stall
  below 20%, between 20% and 50% and between 50% and 80%, holds the lower
  bounds of an unfinished edge just past and inside 1 and in both orders,
  refuses garbled waves and recorded runs, holds each stage's node in
  playback to its own table's axis, checks the load list (4.04 loads a
  decade from 5 fF to 1.5 pF, lines of 1 to 5 mm), and holds the delivered
  charge of an RC step and the effective capacitance of a line to hand
  values.
* ``tests/test_thevenin.py`` holds the ramp response, the crossings, the fit
  and the effective capacitance to hand values and their error paths.
* ``tests/test_pending.py`` checks that the driver bench prints the figure of
  every ``driver.`` row.

What was not run
----------------

* The four other drivers of the library, nand2_4, a21oi_2, mux2_1 and xor2_1,
  have no model. Each stands on the pending list as a ``todo:driver`` row. The
  build takes a cell with one arc only.
* xor2_1 with B = 1 (design review finding 5), where A and B drive the output
  devices directly, waits for its characterisation, and
  ``todo:review:5`` stays open. The build as written stops on two gate nodes
  at one stage. The per-state control pin or the three-dimensional table of
  that finding is not built.
* Driver models are built at the 100 ps input slew alone. The tables are DC
  sweeps, but the recorded run, the capacitances fitted to it and the
  Thevenin sweep are all taken at 100 ps, and no other slew is played back.
* The capacitances are constants fitted to two runs for each edge, into
  10 fF and 100 fF. How they would vary over the edge is not reported. In the
  fit to the 10 fF run alone, on commit 1d156d0, the capacitance to ground of
  inv_2's falling output at ff sat at its bound of zero.
* The solver figures are not gated, and the Thevenin baseline is not gated in
  either simulator.
* The table is judged at every point of the 192-step sweep. Between those
  points nothing is checked.
* The playback is judged at its 16 loads. Between the lumped loads, 1.77
  times apart, nothing is checked, and the worst of each cell and edge lies
  at the lightest four, so a miss narrower than two neighbouring loads could
  still hide there.
* The lines are DC R plus C of m5w4 only. Ladder lines behind a driver belong
  to the wire bench.
* The playback decks do not run again at half the step, as the decks of the
  solver do.
* We did not run the upper-case ``.SUBCKT`` form of a netlist, which the
  netlist readers accept.
