Driver models
=============

Design
------

Each line that we time is driven by a sky130_fd_sc_hd cell, and the solver
needs that cell as a model. We model each arc of a driver, for each output
edge, in two ways. The table model is a current
source read from a table over two node voltages, with two capacitors beside it.
The Thevenin baseline is the cell's own ramp behind a resistance. Both are built
from the extracted netlist at the corner, and both are played back against the
transistors in ngspice and in our own solver. Today the drivers are inv_2, arc
A to Y, and clkbuf_4, arc A to X, at tt, ss and ff.

.. list-table:: Parts
   :header-rows: 1

   * - Part
     - What it does
   * - ``jiskin/driver/model.py``
     - the control node, the DC sweep and its table, the recorded control, the
       small-signal capacitances, the Thevenin sweep and the model files
   * - ``jiskin/driver/playback.py``
     - the loads, the playback in ngspice and in the solver, the report, and
       the stage behind ``jiskin driver`` and signoff's bench ``driver``
   * - ``jiskin/common/table.py``
     - the table type and its bilinear reading
   * - ``jiskin/driver/thevenin.py``
     - the ramp response through RC, the Thevenin fit and the effective
       capacitance
   * - ``jiskin/sim/mna.py``
     - the ``TableCurrent`` element, its ngspice B-source, and Newton in the
       transient and at the DC point
   * - ``decks/driver_dc.sp``, ``decks/driver_ac.sp``,
       ``decks/driver_ac_point.sp``, ``decks/driver_record.sp``,
       ``decks/driver_playback.sp``
     - the deck templates of the sweep, the small-signal runs, the recording
       and the playback

``jiskin driver --corner tt ss ff`` builds both models of each cell at each
corner, writes them under ``build/driver``, plays them back and writes
``build/report/driver_CORNER.txt``. ``make driver`` runs it once the netlists
are extracted, and ``make`` runs it with the rest. A model reads the extracted
netlist and the kit's device models at its corner and no Liberty, so it is
built at ss and ff as well, where no Liberty exists yet.

Table current source
~~~~~~~~~~~~~~~~~~~~

The table gives the current that the cell drives into its output,
I(v_ctl, v_out), where v_ctl is the node that switches the output devices
(section Control node).

* A nested DC sweep of the extracted netlist at the corner forces both nodes
  with voltage sources. Each runs from a quarter of the supply below ground to
  a quarter above the supply in 192 steps, at tt from -0.45 V to 2.25 V in
  steps of 14.1 mV.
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
* The capacitances come from small-signal runs at 100 MHz with two copies of
  the cell in one deck. The first drives the output with the control held and
  gives the whole output capacitance. The second drives the control with the
  output held and gives the Miller capacitance from control to output. The
  bias points are the control and output voltages where the output crosses
  10%, 20% and so on up to 90% of the swing on the recorded edge, nine in
  all, and each capacitance is the mean over them. The capacitor to ground
  takes the whole output capacitance less the Miller part. A Miller
  capacitance below zero, or not below the whole, stops the build.
* The table is read by bilinear interpolation. While Newton iterates, the
  solver continues the edge cells linearly beyond the axes, so that a stray
  iterate still sees a slope. An accepted point outside the axes is an error.

The tables below come from ``jiskin driver --corner tt ss ff`` on the working
tree of this step, as ``make driver`` runs it, and ``tools/driver_table.py``
prints them from the three reports. The worst midpoint and the worst swept
point are shares of the 1% or 1 uA bound, the second over all 37,249 points
of the sweep. The output capacitance is the capacitor to ground.

.. list-table:: Table models, capacitances in fF
   :header-rows: 1

   * - Cell
     - Corner
     - Control node
     - Table
     - Worst midpoint
     - Worst swept point
     - Output / Miller, rise
     - Output / Miller, fall
   * - inv_2
     - tt
     - A
     - 46 x 51
     - 0.9749
     - 0.9749 over 37249
     - 0.788 / 1.370
     - 0.963 / 1.071
   * - inv_2
     - ss
     - A
     - 38 x 38
     - 0.9867
     - 0.9867 over 37249
     - 0.938 / 1.341
     - 1.136 / 1.026
   * - inv_2
     - ff
     - A
     - 44 x 52
     - 0.9697
     - 0.9739 over 37249
     - 0.639 / 1.391
     - 0.742 / 1.154
   * - clkbuf_4
     - tt
     - a_27_47 (internal)
     - 43 x 56
     - 0.9749
     - 0.9749 over 37249
     - 1.135 / 2.630
     - 1.688 / 1.759
   * - clkbuf_4
     - ss
     - a_27_47 (internal)
     - 38 x 45
     - 0.9718
     - 0.9941 over 37249
     - 1.398 / 2.557
     - 1.949 / 1.692
   * - clkbuf_4
     - ff
     - a_27_47 (internal)
     - 46 x 54
     - 0.9998
     - 0.9998 over 37249
     - 0.894 / 2.665
     - 1.315 / 1.926

Every table holds every swept point. clkbuf_4 at ff comes closest, at 0.99982
of the bound in its model file, and the table sizes run from 38 to 56 points
an axis. On clkbuf_4 at ss the worst swept point, 0.9941, lies off the
midpoints, whose worst is 0.9718, so a check at the midpoints alone would not
have seen it.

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
report gives it at each lumped load. On the rise of inv_2 at tt it is
4571.4 ohm into 10 fF and 3790.5 ohm into 1 pF.

Control node
------------

The table needs the one node whose voltage switches the output devices. We
take it from the cell's subcircuit in the extracted netlist, as the gate node
of the transistors whose drain or source is the arc's output. Output
transistors with two or more gate nodes stop the build, because one table
cannot then stand for every state of the other inputs. A node found this way
that is a pin must be the arc's own input pin.

.. list-table:: Control nodes
   :header-rows: 1

   * - Cell
     - Arc
     - Control node
     - Its waveform in playback
   * - inv_2
     - A to Y, negative unate
     - A, the input pin
     - the input ramp itself
   * - clkbuf_4
     - A to X, positive unate
     - a_27_47, the internal node that drives the output inverter
     - recorded from ngspice

For an internal node we copy the cell's subcircuit with the node brought out
as a last port. The DC sweep and the small-signal runs force the node with a
voltage source and hold pin A at 0 V. In playback the node needs a waveform of
its own. We record it from an ngspice run of the whole cell with the same
100 ps input ramp, into 10 fF, and the output must settle within 1% of the
supply before the run ends. Its times count from the input's 50% time. We keep
the fewest samples whose straight segments pass within a thousandth of the
supply of every sample dropped, 30 to 33 an edge in the reports. The same run
gives the bias points of the small-signal runs, for inv_2 as well.

The recording load is 10 fF, the lightest of the playback loads. There the
slews run from 32 to 87 ps in the reports, so the slew bound is the 2 ps floor
or little above it, 4.4 ps at most. The cell's own output and Miller
capacitance, 1.9 to 4.0 fF, is a fifth to two fifths of the load. The
recorded wave is fixed, so in playback the control node does not feel the
load back through the cell. The playback shows the cost of that at the
heavier loads. Into 100 fF the table model of clkbuf_4 runs late in delay by
8.7 ps on the rise and 7.2 ps on the fall at tt, and by 16.4 ps on the rise
at ss, 0.371 to 0.715 of the bound over the corners. inv_2, whose control is
its input, stays at 0.108 or under there.

Written files
-------------

.. list-table:: Files of jiskin driver
   :header-rows: 1

   * - File
     - What it holds
   * - ``build/driver/CELL_ARC_CORNER.json``, for instance
       ``inv_2_A_Y_tt.json``
     - the generator, the cell, the arc and its sense, the corner and its
       supply, the control node and whether it is a pin, the input slew, the
       table (control axis, output axis and current in A) with its worst
       swept point and worst midpoint, and for each output edge the output and Miller capacitance,
       the recorded control wave (null for a pin) and the Thevenin sweep of 16
       loads with their delay and slew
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
     - ``bdrive`` from ground into Y, ``coutput`` from Y to ground, ``cmiller``
       from A to Y
   * - ``jiskin_clkbuf_4_A_X_EDGE_CORNER``
     - X
     - ``start``, the input's 50% time
     - ``vcontrol`` on a_27_47, the recorded wave shifted by ``start``, then
       ``bdrive``, ``coutput`` and ``cmiller`` from a_27_47 to X
   * - ``jiskin_CELL_ARC_EDGE_CORNER_thevenin``
     - the output, Y or X
     - ``start``, the absolute time at which the ramp starts, ``ramp``, its
       length from 0% to 100%, and ``r``
     - ``vsource``, the ramp between the rails in the sense of the edge, and
       ``rsource`` from it to the output

EDGE is ``rise`` or ``fall``. The table source is one B-source,
``bdrive 0 OUT i = ...``, whose current is a sum over the output axis. Each
term is a hat in v(OUT), one at its own output point and zero at the
neighbours, times a pwl in v(CTL) that holds the table's column at that point.
That sum is the bilinear interpolation of the table. Each hat carries two zero
points beyond its neighbours where the axis has them, so that ngspice's pwl,
which continues its end segments, continues the edge cells linearly beyond the
axes as the solver does. No instance in a playback deck carries ``m=``, so each
instance stands for one cell.

Every parameter of a subcircuit must be given. The defaults (``start`` of
-1 s, ``ramp`` of -1 s, ``r`` of 0) give falling PWL times or a resistor of
zero, which ngspice mends with a warning, and our ngspice runner fails a run
on either warning. ``tests/test_driver.py`` runs an instance with each
parameter left out.

In the solver
-------------

``mna.TableCurrent`` takes a name, a control node, an output node and a table,
and drives the table's current from ground into the output. The netlist check
refuses an output on ground or on the control, and counts the output as a DC
path to ground.

* The linear part, G + alpha C, is factored once for each step coefficient and
  kept as before. With each factorisation we also solve once for every node's
  response to a unit current into each table output.
* A step's solution is the linear solution plus that response times the table
  currents. Newton runs on the table currents alone, one unknown per source,
  and starts from the currents of the last accepted point.
* Where a Newton step takes the iterate into another table cell without
  lowering the largest residual, we halve it, up to 30 times, because the
  slope jumps at the cell edges.
* Newton ends when no control or output node moves by more than 1 nV and the
  currents agree with the table within 1 nA. ``NEWTON_LIMIT`` allows 50
  iterations at each time point. The DC point at t = 0 runs damped Newton on
  the whole system from zero, with ``DC_NEWTON_LIMIT`` at 500. Both limits are
  counts, and a miss stops the run with an error that names the deck.
* After the DC point and after every accepted step, each source's control and
  output must lie inside its axes. Otherwise the run stops with the source,
  the time, both voltages and the axes.
* The recorded control of clkbuf_4 is a sampled PWL. It has no corners, so the
  step takes no backward Euler restart at its samples and need not land on
  them. Its edge for the largest step is its 20% to 80% time between its
  first and last value, over 0.6, since the recorded node drifts by
  microvolts long after its edge.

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
   * - 10fF, 100fF, 1000fF
     - a capacitor at the driver output
     - out
   * - 1mm, 3mm, 5mm
     - m5w4 DC R plus C at the corner in 16 pi sections, ending in an inv_2
       receiver on pin A
     - out and far

The report of each corner gives the wire and the receiver's pin capacitance,
here from the same run of ``jiskin driver --corner tt ss ff``.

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
  in both runs. The second ngspice run holds the table model and the Thevenin
  baseline, each on its own copy of the load and the receiver.
* Delay runs from the input's 50% time to the probe's 50% crossing, and slew
  from its 20% to its 80% crossing. The excess is the model's difference from
  the transistors over 5% of the transistor figure or 2 ps, whichever is
  larger, for the worse of delay and slew. Two cells, two edges, three lumped
  loads with one probe and three lines with two give 36 figures at a corner.
* The step rule is the characterisation's. The largest step is a fiftieth of
  the fastest edge, at first the input ramp of 167 ps from 0% to 100%. After
  a run, the fastest measured slew over 0.6 names the edge. A run whose step
  was coarser than a fiftieth of it runs once more at half of what it asks,
  and one that still breaks the rule stops the playback.
* Every probe of the transistor run must end within 1% of the supply of its
  rail. The model runs are judged on their edges alone (section Planted
  fault), and the output of the table model must stay inside the table's
  output axis, which ngspice does not check by itself, so the deck measures
  its highest and lowest value.

The bench, ``jiskin driver --bench``, builds both models afresh at the corner
that signoff names and plays them back in ngspice alone. It prints
``playback_excess`` for each of the 36 points, with the Thevenin figure on the
comment line above. Its models and its report go under the run folder, so the
files of ``make driver`` stay as they were.

Results
~~~~~~~

All tables of this section come from the same run of
``jiskin driver --corner tt ss ff`` as the tables of section Design, printed
by ``tools/driver_table.py``. The run inside CI on commit f2a3920 passed row
``driver_playback`` at 0.9407, at tt, over 36 values at each corner. That
commit refined its tables at the midpoints alone, and its ss table of inv_2
had one point more on each axis than the one here. The worst figure of each
corner in the table below agrees with that run's to three decimals.

.. list-table:: Worst excess per corner
   :header-rows: 1

   * - Corner
     - Points
     - Table model (ngspice)
     - Thevenin (ngspice)
     - Table model (solver)
     - Thevenin (solver)
   * - tt
     - 36
     - 0.941 (clkbuf_4 fall 10fF out)
     - 0.168 (clkbuf_4 fall 5mm out)
     - 0.947 (clkbuf_4 fall 10fF out)
     - 0.152 (clkbuf_4 fall 5mm out)
   * - ss
     - 36
     - 0.828 (clkbuf_4 fall 10fF out)
     - 0.150 (clkbuf_4 fall 5mm out)
     - 0.837 (clkbuf_4 fall 10fF out)
     - 0.135 (clkbuf_4 fall 5mm out)
   * - ff
     - 36
     - 0.782 (clkbuf_4 fall 10fF out)
     - 0.143 (clkbuf_4 fall 5mm out)
     - 0.784 (clkbuf_4 fall 10fF out)
     - 0.125 (clkbuf_4 fall 5mm out)

The next table gives, for each cell, corner and load, the worst excess over
both edges and both probes, with the edge, probe and figure of the gated one.
Only the table model in ngspice is gated. The other three columns are reported.

.. list-table:: Playback against the transistors, worst excess over edges and probes
   :header-rows: 1

   * - Cell
     - Corner
     - Load
     - Table model (ngspice)
     - Thevenin (ngspice)
     - Table model (solver)
     - Thevenin (solver)
   * - inv_2
     - tt
     - 10fF
     - 0.700 (fall out slew)
     - 0.016
     - 0.713
     - 0.016
   * - inv_2
     - tt
     - 100fF
     - 0.100 (fall out delay)
     - 0.009
     - 0.100
     - 0.008
   * - inv_2
     - tt
     - 1000fF
     - 0.033 (rise out slew)
     - 0.009
     - 0.033
     - 0.009
   * - inv_2
     - tt
     - 1mm
     - 0.061 (fall out delay)
     - 0.058
     - 0.040
     - 0.079
   * - inv_2
     - tt
     - 3mm
     - 0.035 (rise out slew)
     - 0.086
     - 0.023
     - 0.059
   * - inv_2
     - tt
     - 5mm
     - 0.033 (rise out slew)
     - 0.136
     - 0.025
     - 0.121
   * - inv_2
     - ss
     - 10fF
     - 0.687 (fall out slew)
     - 0.032
     - 0.703
     - 0.032
   * - inv_2
     - ss
     - 100fF
     - 0.108 (fall out delay)
     - 0.001
     - 0.108
     - 0.001
   * - inv_2
     - ss
     - 1000fF
     - 0.034 (rise out slew)
     - 0.008
     - 0.034
     - 0.008
   * - inv_2
     - ss
     - 1mm
     - 0.053 (fall out delay)
     - 0.050
     - 0.038
     - 0.049
   * - inv_2
     - ss
     - 3mm
     - 0.035 (rise out slew)
     - 0.081
     - 0.024
     - 0.055
   * - inv_2
     - ss
     - 5mm
     - 0.033 (rise out slew)
     - 0.128
     - 0.027
     - 0.113
   * - inv_2
     - ff
     - 10fF
     - 0.576 (fall out slew)
     - 0.018
     - 0.591
     - 0.018
   * - inv_2
     - ff
     - 100fF
     - 0.083 (fall out delay)
     - 0.012
     - 0.083
     - 0.013
   * - inv_2
     - ff
     - 1000fF
     - 0.023 (rise out slew)
     - 0.007
     - 0.023
     - 0.007
   * - inv_2
     - ff
     - 1mm
     - 0.058 (fall out delay)
     - 0.051
     - 0.083
     - 0.102
   * - inv_2
     - ff
     - 3mm
     - 0.025 (rise out slew)
     - 0.074
     - 0.029
     - 0.044
   * - inv_2
     - ff
     - 5mm
     - 0.023 (rise out slew)
     - 0.116
     - 0.016
     - 0.098
   * - clkbuf_4
     - tt
     - 10fF
     - 0.941 (fall out slew)
     - 0.001
     - 0.947
     - 0.001
   * - clkbuf_4
     - tt
     - 100fF
     - 0.550 (rise out delay)
     - 0.002
     - 0.550
     - 0.002
   * - clkbuf_4
     - tt
     - 1000fF
     - 0.095 (fall out delay)
     - 0.004
     - 0.095
     - 0.004
   * - clkbuf_4
     - tt
     - 1mm
     - 0.367 (rise out delay)
     - 0.070
     - 0.392
     - 0.055
   * - clkbuf_4
     - tt
     - 3mm
     - 0.155 (fall out delay)
     - 0.106
     - 0.178
     - 0.078
   * - clkbuf_4
     - tt
     - 5mm
     - 0.101 (fall out delay)
     - 0.168
     - 0.115
     - 0.152
   * - clkbuf_4
     - ss
     - 10fF
     - 0.828 (fall out slew)
     - 0.001
     - 0.837
     - 0.002
   * - clkbuf_4
     - ss
     - 100fF
     - 0.715 (rise out delay)
     - 0.001
     - 0.716
     - 0.002
   * - clkbuf_4
     - ss
     - 1000fF
     - 0.122 (rise out delay)
     - 0.008
     - 0.122
     - 0.008
   * - clkbuf_4
     - ss
     - 1mm
     - 0.419 (rise out delay)
     - 0.057
     - 0.425
     - 0.038
   * - clkbuf_4
     - ss
     - 3mm
     - 0.172 (rise out delay)
     - 0.095
     - 0.166
     - 0.068
   * - clkbuf_4
     - ss
     - 5mm
     - 0.109 (rise out delay)
     - 0.150
     - 0.103
     - 0.135
   * - clkbuf_4
     - ff
     - 10fF
     - 0.782 (fall out slew)
     - 0.000
     - 0.784
     - 0.001
   * - clkbuf_4
     - ff
     - 100fF
     - 0.612 (fall out delay)
     - 0.002
     - 0.613
     - 0.001
   * - clkbuf_4
     - ff
     - 1000fF
     - 0.141 (fall out delay)
     - 0.003
     - 0.142
     - 0.003
   * - clkbuf_4
     - ff
     - 1mm
     - 0.501 (fall out delay)
     - 0.069
     - 0.551
     - 0.060
   * - clkbuf_4
     - ff
     - 3mm
     - 0.251 (fall out delay)
     - 0.092
     - 0.276
     - 0.061
   * - clkbuf_4
     - ff
     - 5mm
     - 0.167 (fall out delay)
     - 0.143
     - 0.183
     - 0.125

* Every point meets ``driver_playback``. The worst at each corner is the
  falling output of clkbuf_4 into 10 fF, on the slew, 42.05 ps against
  40.16 ps at tt. Into 10 fF the table model's falling slew runs 1.2 to 2.6 ps
  slow on both cells at every corner.
* On clkbuf_4 into 100 fF and 1 mm the table model runs late by 4.9 to
  16.5 ps on every edge at every corner, as section Control node shows.
* The Thevenin baseline in ngspice stays at 0.168 or under, worst on the
  lines, where the effective capacitance stands in for the line. Into a lumped
  load it meets the sweep's delay and slew at that load by construction, so
  its figures there, 0.032 or under, show how closely the sweep and its pchip
  reading match the playback run, not how good the model is.
* The solver figures follow those of ngspice, with the table model at 0.947
  against 0.941 at tt. On the lines the solver takes the receiver as its pin
  capacitance where ngspice runs its transistors, so those columns do not
  compare the solvers alone.
* The solver figures are not gated. Spec row ``bench_full``, which will hold
  the solver against ngspice behind a transistor driver and a ladder, stays on
  the pending list until the wire bench is written. The bench prints
  ``playback_excess`` alone today.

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
The table model's output starts at its rail by an ``.ic`` line, as the
transistors' output does, so that ngspice's operating point does not hunt
over a table that may be wrong.

In the run inside CI on commit f2a3920, the entry was caught by
``driver_playback`` at 718.58 at ff, with all 108 values over the bound,
from 108.13 up.

Cost in CI
----------

``.ci/run`` on a clean clone of commit f2a3920, pinned to two cores with
``taskset``, took 26 min 8 s and ended SIGNOFF OPEN, with the spec benches at
305 s and the fault entries at 314 s. The run of the solver step took
23 min 13 s on commit feb64eb. The driver bench builds and plays back both
models at three corners inside the spec check, and the ``driver_axes`` entry
does it again in the patched copy.

Tests
-----

* ``tests/test_table.py`` reads a table whose four corners all differ off the
  grid in both axes, in the last interval and on the last point, against
  hand values, continues it outside the axes, and refuses falling, repeated
  or short axes, values of the wrong shape and garbled records.
* ``tests/test_mna_table.py`` holds the table source in the solver to a hand
  value (a settle at tau ln 2), to ngspice on the same netlist on both edges,
  and the written B-source to ``Table`` at points inside and outside the
  axes. It runs each count limit and the damping, and a table that the
  output leaves.
* ``tests/test_driver.py`` finds the control node of both cells from their
  netlists and refuses a stage driven from two gates, refuses a missing,
  short, garbled or shifted DC sweep, refines a synthetic table where its kink
  lies, takes a midpoint and a swept point off the midpoints just past and
  just inside the bound, picks the worst swept point and the worst playback
  in both orders, reads the table bilinearly at every swept point, and holds the playback
  gate just past and inside 5% and 2 ps. It compares the tt table of inv_2 at
  two points with a separate ngspice ``.op`` of the transistors within 1%,
  and the Thevenin resistance of inv_2's fall at 1 pF, from the model's own
  sweep of the transistors at 0.5, 1 and 2 pF, with the slopes of the
  committed Liberty, R ln 4 against the transition slope within 10% and R
  against the delay slope within a factor of 1.6.
* ``tests/test_playback.py`` measures synthetic waves that finish, stall
  below 20%, between 20% and 50% and between 50% and 80%, holds the lower
  bounds of an unfinished edge just past and inside 1 and in both orders,
  refuses garbled waves, capacitance records and recorded edges, and holds
  the delivered charge of an RC step and the effective capacitance of a line
  to hand values.
* ``tests/test_thevenin.py`` holds the ramp response, the crossings, the fit
  and the effective capacitance to hand values and their error paths.
* ``tests/test_pending.py`` checks that the bench prints the figures of every
  ``bench.`` row but those that wait for the wire bench.

What was not run
----------------

* The four other drivers of the library, nand2_4, a21oi_2, mux2_1 and xor2_1,
  have no model. Each stands on the pending list as a ``todo:driver`` row. The
  build takes a cell with one arc only.
* xor2_1 with B = 1 (design review finding 5), where A and B drive the output
  devices directly, waits for its characterisation, and
  ``todo:review:5`` stays open. The build as written stops on two gate nodes
  at the output. The per-state control pin or the three-dimensional table of
  that finding is not built.
* Driver models are built at the 100 ps input slew alone. The table is a DC
  sweep, but the recorded control, the bias points of the capacitances and
  the Thevenin sweep are all taken at 100 ps, and no other slew is played
  back.
* The solver figures are not gated, and the Thevenin baseline is not gated in
  either simulator.
* The recorded control of clkbuf_4 comes from 10 fF alone. A voltage source
  forces it, so the output cannot act back on it at any load.
* The capacitances are constants, the mean over nine bias points at one
  frequency. Their spread over the edge is not reported.
* The table is judged at every point of the 192-step sweep. Between those
  points nothing is checked.
* The lines are DC R plus C of m5w4 only. Ladder lines behind a driver belong
  to the wire bench.
* The playback decks do not run again at half the step, as the decks of the
  solver do.
* The DC point of the solver fails where Newton starts in a cell that is flat
  in the output voltage and only capacitors hold that node, which ngspice
  passes by gmin stepping. ``test_dc_point_from_a_cell_flat_in_the_output`` in
  ``tests/test_mna_table.py`` holds the case as an expected failure. The
  solver reached the DC point of every driver table of this step.
* We did not run the upper-case ``.SUBCKT`` form of a netlist, which the
  netlist readers accept.
