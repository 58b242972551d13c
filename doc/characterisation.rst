Characterisation
================

Design
------

We characterise each driver on the netlist that ``signoff extract`` writes from
the kit layout with ``parasitics = "c"``, so that our tables and the sign-off
runs see the same circuit. The device models are the corner's files from
``libs.tech/combined``, included one by one. Each deck is a template in
``decks/``. An arc's points run in ngspice processes of one thread each, every
process in a run folder of its own under ``build/run/char/``. The worker count
is the number of cores that the process may run on, so a run pinned with
``taskset`` starts no more workers than it has cores.

* Delay is taken at 50% of VDD and slew from 20% to 80%, with a straight input
  ramp whose 20% to 80% time is the index value.
* Both output edges of a point run in one transient. After each input ramp the
  window holds for eight times the cell's slowest RC plus 0.5 ns, and the run
  fails when the output has not settled within 1% of its rail before the next
  edge.
* Leakage is the supply power at the operating point of each input state with
  gmin at 1e-15 S. ngspice's default gmin of 1e-12 S adds several pW of shunt
  current, more than the leakage itself. The second measurement solves each
  state again at 1e-16 S, and the two must agree within 5%.
* Internal energy per output edge is the supply energy over that edge's window,
  less the load's C V^2 on the rising output. As a hand check, the supply
  energy of the fastest rising edge into 1.5 pF must lie within 5% of C V^2.

Step rule
---------

The largest time step of a point is a fiftieth of its shorter output edge, the
edge being the 20% to 80% slew over 0.6. An output edge is not known before the
run, so each point first runs with a step taken from its measured neighbours,
or on the first grid from the longer of the input ramp and the cell's RC. A
point whose step then exceeds its own limit runs again at half the limit, up to
four passes. A fast input ramp needs no step of its own, because ngspice puts a
breakpoint at each corner of the ramp and steps inside it.

The old rule took a fiftieth of the input ramp, which is 0.68 ns at 20.48 ns and
longer than the output edge at small loads. clkbuf_4 rise_transition at
20.48 ns and 0.5 fF read 514 ps under it and reads 248 ps now.

Every arc also runs a convergence sample. The four corners of the grid (one of
them the slowest slew at the smallest load) and one interior point run again
with the step halved and reltol at 1e-5 instead of 1e-4. Every delay and slew
must move by under 0.5% or 0.2 ps, whichever is larger, or the cell fails
with its figures. ``jiskin char --whole-grid`` runs the same check on every
grid point.

Index refinement
----------------

The run starts from 12 input slews doubling from 0.01 ns to 20.48 ns and
12 loads from 0.0005 pF to 1.5 pF. Each round measures every grid point and the
midpoint of every grid cell. Bilinear interpolation at a midpoint is the mean
of the cell's four corners, and it must lie within half the specification's
bound of 5% or 2 ps, that is 2.5% or 1 ps, in all four tables.

For a cell that misses, we also run the midpoints of its four edges and find
the axis whose linear interpolation misses. That axis gains the interval's
midpoint. Where neither edge misses, both axes gain one. The index is shared by
every cell of the library, and the refinement stops after eight rounds or at
64 points on an axis. An arc that still misses leaves its cell out.

A cell midpoint does not show every error. Where a table bends one way in slew
and the other in load, the two errors cancel at the centre, while an input
slew on the index sees the load error alone. ``--whole-grid`` therefore also
runs the midpoint of every interval along every grid line and holds it to the
same bound. ``make test`` runs the cell midpoints only, because the edge
midpoints double the points of each round.

Written tables must also keep their shape. No entry of a delay or transition
table may lie below the highest entry to its left in the same row by more than
0.1% or 0.1 ps, so a row that falls in small steps fails too. A delay may fall
with input slew, because a slow ramp gives a negative delay.

Pin capacitance
---------------

rise_capacitance is the charge drawn by the pin over the rising input ramp
alone, from its start to its end, divided by VDD. fall_capacitance is the same
over the falling ramp. The ramp is the 0.1 ns condition of the grid (20% to
80%), into the smallest load. ``capacitance`` is the mean of the two.

We do not integrate to the settled state. Charge is a state function, so the
whole settled swing gives the same figure on both edges, while the Miller
charge that a driver sees during its edge differs between them.

The second measurement drives the pin with a constant current through the same
swing, with 1 GOhm to the starting rail so that the operating point exists.
The capacitance is the current times the time from rail to rail over VDD. Each
edge must agree with its own second measurement.

* Rise within 1%. On a rising input the pull-down has all but settled the
  stage when the pin reaches the rail under either drive.
* Fall within 5%. On a falling input the output still lags when the pin
  reaches the rail, by an amount that depends on the path the pin takes, so
  the two drives part further. At tt they stand 0.9% (inv_2) and 1.2%
  (clkbuf_4) apart.
* Exchanged edges fail the rise bound, because rise and fall of both cells
  differ by more than 1% at tt.

``tests/test_capacitance.py`` runs the capacitance deck of inv_2 at its
production step and at a tenth of it with reltol 1e-5, and requires agreement
within 0.5%. The production step moves fall_capacitance by 0.15%, and a
tenfold larger step by 2.2%, which the test requires to fail.

Misses and failures
-------------------

A failed or missing measure, an unsettled output, or a point that still breaks
the step rule after four passes stops the run. Nothing takes a default.

A cell that misses one of our own bounds leaves the written library, and
``jiskin char`` names it with its figures on standard error and in the report.
Such bounds are the convergence sample, the midpoints, the row shape, and the
second measurements of capacitance, leakage and energy. The sign-off then
fails its ``liberty`` item for that cell unless ``signoff/pending`` lists it.

Results
-------

The figures below come from ``.ci/run`` on a clean clone of main, pinned to two
cores, with ``build/report/char_tt.txt`` and the report of
``signoff run signoff/jiskin.toml`` (signoff 1.6c). The whole-grid figures
come from one run of ``jiskin char --corner tt --whole-grid --jobs 7`` on the
same code, which took 632 s and wrote a library equal to the committed one.

The refinement took five rounds and ended with 40 input slews and 47 loads. The
slow end needs the density. At 10 to 20 ns the delays are differences of
nanosecond terms, such as inv_2 cell_fall, which runs from -265 ps at 0.02 pF to
+250 ps at 0.05 pF at 10.24 ns, and the 1 ps floor there asks for about 1.3 ns
between slews and 2 fF to 4 fF between loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - sky130_fd_sc_hd__inv_2
     - sky130_fd_sc_hd__clkbuf_4
   * - Worst midpoint, as a share of 2.5% or 1 ps
     - 0.98, cell_fall at 3.52 ns and 11.25 fF
     - 0.49, cell_rise at 14.72 ns and 11.25 fF
   * - Convergence sample, worst share of 0.5% or 0.2 ps
     - 0.03, cell_fall at 0.01 ns and 1.5 pF
     - 0.04, cell_fall at 0.01 ns and 1.5 pF
   * - Whole grid, 1880 points, worst share
     - 0.42, cell_fall at 17.28 ns and 59.4 fF
     - 0.26, cell_fall at 0.04 ns and 1.25 pF
   * - Edge midpoints, whole-grid run
     - all within 2.5% or 1 ps
     - all within 2.5% or 1 ps
   * - Largest step used
     - 0.088 ps to 116 ps
     - 0.33 ps to 44 ps
   * - Rise capacitance and constant current
     - 4.692 fF and 4.692 fF
     - 2.091 fF and 2.096 fF
   * - Fall capacitance and constant current
     - 4.607 fF and 4.649 fF
     - 1.916 fF and 1.940 fF

The sign-off passes ``liberty``, ``logic`` (2 of 2), ``arcs`` (26 of 26),
``reference`` and ``rebuilt`` for both cells.

* The kit median at tt over 4704 entries is 5.47%, with inv_2 furthest at
  5.81% and clkbuf_4 at 5.34%. These medians and the ones below are taken from
  signoff's ``models/reference.tt.csv``.
* The largest arcs difference is inv_2 fall_transition at 10.24 ns and 1.5 pF,
  4688 ps in the table against 4759 ps in the sign-off's run (1.5%). The
  whole-grid run holds that point within 0.5% at half the step and reltol
  1e-5. The sign-off's own deck integrates with gear at reltol 1e-3, and we
  take the difference to be its step error.
* Every between-points item is within 0.7%.

A whole ``.ci/run`` on a clean clone, pinned to two cores with taskset, took
14 min 17 s of wall time, of which the characterisation took 821 s.

Cause of the inv_2 rise gap
---------------------------

Our inv_2 rising edges are slower than the kit's tt_025C_1v80 tables while the
falling edges agree. The medians per table are 15.4% for cell_rise and 11.3%
for rise_transition, against 1.8% for cell_fall and 2.7% for fall_transition.

``tests/test_kit_schematic.py`` runs inv_2 at tt with the combined tt models on
two netlists, at an input slew of 0.01 ns and a load of 0.3314 pF, a grid point
of the kit's table.

* The kit's schematic netlist from ``libs.ref``, which has no parasitics, gives
  a cell_rise of 1.236 ns against the kit's 1.044 ns, 18.5% slower. Its
  cell_fall of 0.542 ns is within 0.7% of the kit's 0.545 ns.
* Our extracted netlist gives 1.240 ns and 0.544 ns, so its rise is within
  0.3% of the schematic's, and the extraction is ruled out.

The same deck meets the kit's fall delay, so its thresholds, ramp and load are
not the cause either. What remains is the device model. The result points to
the sky130_fd_pr__pfet_01v8_hvt pull-up of ``libs.tech/combined`` being weaker
than the model behind the kit's tables. We have not compared the pull-up
current itself, because the kit does not ship the runs behind its tables.
