Solver performance
==================

This note records what our two solvers cost. The filament solver gives the
reference R(f) and L(f), and the MNA solver runs the lines in the transient.

Filament solver
---------------

We measured the filament solver in time and memory on the three cases at
corner tt. The figures come from tools/benchmark_filament.py on 2026-12-22.

Method
~~~~~~

We measure each case on its converged mesh and on the halved mesh of the mesh
check. Every measurement runs in a fresh Python process, one at a time, with
``OPENBLAS_NUM_THREADS=1`` and ``OMP_NUM_THREADS=1`` set before numpy loads.
Each process reports its thread count after the solves, and every one of them
ran with a single thread.

* Build time is the construction of ``Solver``, which is dominated by the
  ln GMD matrix of every filament pair.
* Seconds per frequency is the mean time of ``Solver.impedance`` over 10 MHz,
  1 GHz, 10 GHz and the grid's top point at 39.8 GHz, each solved three times.
  One call forms the complex symmetric filament system R + jωL, solves it for
  the conductor incidence and reduces the result to the conductor impedance
  matrix and the loop impedance.
* Peak memory is ``ru_maxrss`` of the measuring process in MB of 10^6 bytes.
  It includes the interpreter, numpy, scipy and the mesh, which together hold
  about 59 MB before the solver is built.

Results
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - Mesh
     - Filaments
     - Build (s)
     - Per frequency (s)
     - Peak memory (MB)
   * - m5w4
     - converged
     - 972
     - 0.64
     - 0.053
     - 116
   * - m5w4
     - halved
     - 3888
     - 6.74
     - 2.886
     - 959
   * - m5eddy
     - converged
     - 919
     - 0.50
     - 0.055
     - 118
   * - m5eddy
     - halved
     - 3676
     - 6.21
     - 2.422
     - 846
   * - m4w16
     - converged
     - 440
     - 0.12
     - 0.008
     - 81
   * - m4w16
     - halved
     - 1760
     - 1.55
     - 0.378
     - 265

An earlier run on the same day agreed within 6% in the time per frequency of
the halved meshes and within 25% in their build time. The converged meshes
take tens of milliseconds per frequency, and there the two runs differed by
about a third.

Cost of a run
~~~~~~~~~~~~~

From the table, one sweep of 145 frequencies costs the build plus 145 times the
time per frequency on the converged mesh. The halving check costs both builds
plus four frequencies on each mesh. These sums leave out process start, reading
the stack and meshing. For m5eddy, ``jiskin rl`` also sweeps the case without
its floating layer, which we did not measure.

.. list-table::
   :header-rows: 1

   * - Case
     - Sweep of 145 frequencies (s)
     - Halving check at four frequencies (s)
   * - m5w4
     - 8.3
     - 19.1
   * - m5eddy
     - 8.5
     - 16.6
   * - m4w16
     - 1.3
     - 3.2

The halving check solves at 10 MHz, f_MF, 20 GHz and 39.8 GHz rather than at
our set. In a separate check on the halved m5w4 mesh, a single solve took
between 2.67 s and 2.81 s across our four frequencies, so we take the time per
frequency as independent of frequency.

The architecture, section Run control and scale, budgets about 0.4 s per
frequency for the CI sample. We measured about 0.05 s on the converged meshes.

Observations
~~~~~~~~~~~~

* Four times the filaments made a solve between 34 and 54 times slower across
  the two runs, below the factor of 64 that N^3 predicts. The small meshes
  still carry fixed overhead. Build time grew by 10 to 13 times, below the 16
  of N^2.
* The halved m5w4 mesh has 3,888 filaments and one complex matrix of that size
  takes 242 MB. The architecture, section Filament solver, still gives about
  7,400 filaments and 0.9 GB per complex matrix for this check.
* The peak of the halved m5w4 run is about four complex matrices. In a separate
  check, the process stood at 418 MB after the build and at 469 MB after
  forming the complex system, and the solve raised the peak to 958 MB.
  ``scipy.linalg.solve`` copies the C-ordered matrix, so ``overwrite_a`` has no
  effect. Passing the transpose, which is the same symmetric matrix in Fortran
  order, gave the same solution in one trial, took 2.19 s instead of 2.94 s and
  raised the peak by about 1 MB. We have not changed the solver.

Command and machine
~~~~~~~~~~~~~~~~~~~

From the project folder::

   .venv/bin/python tools/benchmark_filament.py --cases m5w4 m5eddy m4w16 --corner tt

The script also takes ``--repeats``, the number of passes over the frequency
set, which is 3 by default.

* ``nproc`` reports 8 CPUs, and ``lscpu`` gives the model name AMD EPYC on a
  KVM hypervisor.
* Python 3.11.7, numpy 2.4.6 and scipy 1.17.1 from the project's virtual
  environment.
* ``numpy.show_config()`` names scipy-openblas 0.3.31.188.0 as BLAS and LAPACK.
  The solve runs in scipy, whose own configuration names scipy-openblas 0.3.30.

MNA solver against ngspice
--------------------------

The study of where the effect matters runs thousands of line points, so we
want our solver to take less time per point than ngspice.
``tools/benchmark_solver.py`` measures this on the 5 mm ladder deck of the
solver's list.

Method
~~~~~~

* The deck is the m5w4 tt Foster ladder of ``make ladder`` on 5 mm in 32 pi
  sections, behind a 100 ps ramp, into 5 fF. The source resistance takes 100
  values log-spaced from 10 ohm to 10 kohm.
* Our solver runs the 100 points one after another in one process. The
  script sets one BLAS thread before numpy loads. Each time covers building the system, the transient and the
  measurement.
* ngspice runs the same 100 netlists as decks, one batch process each, at the
  reference settings of the bench (reltol 1e-5, trtol 1, a largest step of a
  hundredth of the input slew). Each time covers the process, from its start
  to its exit. In a loop of 20 ngspice runs of a deck with one source and
  one resistor, pinned to the same core, each run took about 9 ms.
* The script pins nothing itself. We ran it with ``taskset -c 7``, so both
  simulators shared one core.

Results
~~~~~~~

We ran the script three times on the same day. The first run shared the
machine with a signoff faults run and two test runs, and the other two ran on
a quiet machine. The table gives the third run.

.. list-table::
   :header-rows: 1

   * - Source
     - Solver (s)
     - ngspice (s)
   * - all 100 points
     - 46.98
     - 97.50
   * - per point
     - 0.470
     - 0.975
   * - 10 ohm
     - 0.173
     - 0.118
   * - 327.5 ohm
     - 0.176
     - 0.230
   * - 10 kohm
     - 2.592
     - 5.726

ngspice took 2.08 times as long as our solver over the sweep. The second run
gave 1.86, and the loaded first run 3.84. Our solver took 532,274 steps over
the 100 points, and its worst figure against ngspice was 0.036 of the
solver gate (1% or 0.5 ps) in all three runs.

Observations
~~~~~~~~~~~~

* The high resistances dominate both totals. Their stop time grows with the
  Elmore delay, while both largest steps stay fixed by the input slew.
* On the short decks behind a low resistance, ngspice is the faster of the
  two. At 10 ohm it took 0.118 s against our 0.173 s. We profiled
  ``mna.transient`` with cProfile on one point behind 3 kohm, 9,276 steps.
  Of its 1.11 s, 0.35 s went to the LU solves and the rest to the Python
  around them, so a solver step costs about 120 us under the profiler.
* The two run at different largest steps. ngspice takes a hundredth of the
  slew, and our solver a fiftieth of the 0% to 100% edge, which is about 3.3
  times longer. We compare the two set-ups that the gate uses, not equal
  steps.

The command was, from the project folder::

   taskset -c 7 .venv/bin/python tools/benchmark_solver.py

It takes ``--ladder``, ``--count``, ``--least``, ``--most``, ``--slew`` and
``--sections`` to change the sweep.
