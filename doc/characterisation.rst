Characterisation
================

Design
------

We characterise each driver on the netlist that ``signoff extract`` writes from
the kit layout with ``parasitics = "c"``, so that our tables and the sign-off
runs see the same circuit. The device models are the corner's files from
``libs.tech/combined``, included one by one. Each deck is a template in
``decks/`` and runs one cell, one arc and the whole grid in one ngspice process
with one thread, in a run folder of its own under ``build/run/char/``.

* Delay is taken at 50% of VDD and slew from 20% to 80%, with a straight input
  ramp whose 20% to 80% time is the index value.
* Both output edges of a grid point run in one transient. The window after
  each edge is sized from a drive resistance per cell, and the run fails when
  the output has not settled within 1% of its rail before the next edge.
* The grid has 12 input slews doubling from 0.01 ns to 20.48 ns and 12 loads
  from 0.0005 pF to 1.5 pF.
* Pin capacitance is the charge drawn over the swing. As a second measurement
  we integrate the AC capacitance at 37 bias points across the swing, and the
  two must agree within 5%.
* Leakage is the supply power at the operating point of each input state with
  gmin at 1e-15 S. ngspice's default gmin of 1e-12 S adds several pW of shunt
  current, more than the leakage itself. The second measurement solves each
  state again at 1e-16 S, and the two must agree within 5%.
* Internal energy per output edge is the supply energy over that edge's window,
  less the load's C V^2 on the rising output. As a hand check, the supply
  energy of the fastest rising edge into 1.5 pF must lie within 5% of C V^2.

A failed or missing measure, an unsettled output or a disagreement of a second
measurement fails the cell. Nothing takes a default.

Results
-------

The figures below come from ``make test`` inside ``.ci/run`` on a clean clone
of main, with the report of ``signoff run signoff/jiskin.toml`` (signoff 1.6c)
and ``build/report/char_tt.txt``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst arcs item
     - Kit median (all cells)
     - Pin capacitance, charge and AC
   * - sky130_fd_sc_hd__inv_2
     - rise slew at 1.28 ns and 1 pF, 34.6 ps (0.65%)
     - 6.43%, inv_2 furthest at 8.3%
     - 4.699 fF and 4.673 fF
   * - sky130_fd_sc_hd__clkbuf_4
     - fall slew between points at 0.24 ns and 1.5 fF, 1.43 ps (5.5%, inside the 2 ps floor)
     - 6.43%
     - 2.308 fF and 2.341 fF

Against the kit's tt_025C_1v80 tables, the median error of inv_2 is 15.7% in
cell_rise and 12.4% in rise_transition, with our rising edges the slower, while
cell_fall is at 1.7% and fall_transition at 3.7%. We have not found the cause.
These medians are taken per table from signoff's ``models/reference.tt.csv``.
The kit median of 6.43% over 608 entries stays within the 10% bound. The slew
of clkbuf_4 between grid points at small loads is the closest item to its
bound, so the next grid change should refine the slew index there.

A whole CI run of ``.ci/run`` on a clean clone, pinned to two cores with
taskset, took 78 s of wall time. The checks of ``signoff run`` report 14 s
between them.
