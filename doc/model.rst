The piecewise model and its fit
===============================

Design
------

The second step of the method turns the filament solver's R(f) and L(f) of each
case and corner into the series-impedance model of the reference paper
(Theoretical Framework, sections 2.1 to 2.3). The model has three bands, and
their edges come from the stack. The Foster ladder of the next step is fitted to
this model.

* ``jiskin/model/piecewise.py`` holds the model as numpy functions of frequency and a
  parameter record per band.
* ``jiskin fit`` reads ``build/rl/CASE_CORNER.csv``, fits each band with lmfit
  and writes ``build/fit/CASE_CORNER.json`` (the model), a plot of the model
  against the reference per case and corner, and ``build/report/fit_CORNER.txt``.
  ``make fit`` runs it at tt, ss and ff after ``make rl``.
* ``jiskin fit --bench`` is signoff's ``fit`` bench. At the corner that signoff
  names, it solves every case, writes the CSV files, reads them back through
  the same reader and fits them. It prints the figures of spec rows ``fit_r``,
  ``fit_l`` and ``continuity``, one value per case.

.. list-table:: Bands
   :header-rows: 1

   * - Band
     - Range
     - R and L
     - Parameters
   * - LF (Region I)
     - below f_MF
     - R0 and L0 (equations 5 to 7) plus an eddy loop of constant R_DCe and Le
     - R0, L0, a = Le/R_DCe, b = m^2/R_DCe
   * - MF (Regions II to IV)
     - f_MF to f_HF
     - Rm and Lm (equations 9 and 10) plus the eddy loop of equations 11 to 13
     - Rs0, Lextm, k1, k2, k3, a_MF, b_MF
   * - HF (Region V)
     - f_HF and above
     - Rh and Lh (equations 16 and 17) plus the eddy loop of equation 18
     - kT, Lext, a_HF, b_HF

The LF band carries its own eddy loop, which equation 7 leaves out. On m5w4 at
tt the return current starts to gather under the signal a decade below f_MF.
The LF band with R0 and L0 alone misses the reference between 1.26 and 2.0 GHz
with fit_l at 1.53 of its bound (0.031 nH/mm at 1.88 GHz), while the band with
its loop holds 0.015 there. ``tests/test_lf_without_eddy.py`` runs this case
from ``tests/cases/lf_without_eddy.toml`` and asserts the miss.

Eddy term
---------

Every band adds the eddy loop of the reference paper, section 2, equation 1,
which is m^2 w^2/(Reddy + j w Leddy) with Reddy = R_DCe + A sqrt f and
Leddy = Le + A/(2 pi sqrt f). We split it into real and imaginary parts
ourselves and do not copy equation 2.

* The real part is m^2 w^2 Reddy/(Reddy^2 + w^2 Leddy^2). It adds to R, as in
  equation 2.
* The imaginary part is -m^2 w^3 Leddy/(Reddy^2 + w^2 Leddy^2). It is negative
  for positive parameters, so the loop lowers L. Equation 2 prints it with a
  plus sign.
* With R_DCe dropped, as the paper does in the MF and HF bands,
  Leddy/Reddy = a/sqrt f + 1/(2 pi f) with a = Le/A. Equation 11, and with it
  equations 13 and 18, prints 1/f for the second term.

We follow the derivation. ``piecewise.eddy`` returns the negative L and
``piecewise.skin_loop`` uses 1/(2 pi f). The LF band keeps R_DCe and drops A,
so its a = Le/R_DCe and b = m^2/R_DCe are constants.

``tests/test_piecewise.py::test_eddy_term_matches_derivation`` derives the term
with sympy and runs the code's own arithmetic on sympy symbols. The difference
must simplify to zero in the general form, in the LF case and in the MF and HF
case. The test also checks the sign of L and the 1/(2 pi f) term.
``test_eddy_term_pinned_values`` holds R = 1000 ohm/m and L = -5e-8 H/m at
w = 1e10 rad/s, a = 5e-11 s and b = 1.25e-17, which fails if the real and
imaginary parts change places.

Region edges and the band rule
------------------------------

f_MF comes from equation 8 and f_HF from equations 14 and 15, with the
signal's conductivity and both sheet resistances of the corner. Neither is
fitted. ``tests/test_edges.py`` checks both for m5w4 at tt against the
equations written out by hand (2.26 and 24.2 GHz).

A band must hold twice as many fit values as it has parameters, counting R
and L at each fit point, and three unseen points between its edge and the next
present edge. Otherwise it is absent. The band below then runs on over its
range, the report prints the computed edge, and the continuity item at that
edge is printed as not applicable with the reason. On our grid the HF band
needs f_HF at or below 28.2 GHz (``test_hf_band_limit_on_the_grid``), so it is
present only for m5w4 at tt and ff and for m5eddy at ff.

Fitting
-------

Each band is fitted on the fit points of its own range, from the bottom band
up, with lmfit's trust-region least squares on the relative errors of R and L.

* Each parameter is scaled by its seed and bounded at zero. Every parameter of
  the paper's bands is a resistance, an inductance, a time constant or a squared
  coupling, so none may go negative.
* The MF and HF fits carry a soft continuity term. It is the relative
  difference of R and of L from the band below at the band's edge, weighted by
  the square root of the band's fit points, so that the edge weighs as much as
  the band's fit points together.
* A fit that does not converge stops the run. A fit that misses a gate is not
  loosened.

Every seed but the start of the MF and HF loops comes from a closed form of
the stack and the case.

* LF: R0 is the DC resistance of the signal and the whole plane, and L0 the
  uniform-current inductance of the filament note's hand check. The loop is a
  pole at f_MF (a = 1/(2 pi f_MF)) that takes L from L0 down to Hammerstad's
  microstrip inductance (b/a = L0 - L_ms).
* MF: Rs0 is the signal's DC resistance and Lextm the microstrip inductance.
  k3 makes the ground term's inductance at the band's foot equal to L0 - L_ms.
  k2 comes from the plane's share of Wheeler's incremental-inductance rule at
  the top point, and k1 = k2/sqrt(f_HF) ends the square-root rise at f_HF.
* HF: kT is Wheeler's resistance at the top point over its square root, and
  Lext the microstrip inductance.
* The MF and HF loops have their corner at the band's edge (a = 1/(2 pi
  sqrt(f_edge))) and start with b/a at a hundredth of the microstrip
  inductance. This start is a chosen share and not a closed form of the loop.
  ``test_m5w4_at_tt_does_not_depend_on_the_eddy_seeds`` scales it by 0.1 and
  by 10 and holds the gate figures within 1e-3 of their value.

Gates
-----

The bench prints one value of each spec row per case at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``fit_r``
     - worst R error at the unseen points over 5% of the reference or 0.5 ohm/mm
     - 1
   * - ``fit_l``
     - worst L error at the unseen points over 5% of the reference or 0.02 nH/mm
     - 1
   * - ``continuity``
     - largest jump of R or L across a present edge, taken on the value from below
     - 2%

A case and corner that misses one of them is left out of ``build/fit`` and
stands on the pending list as ``todo:fit:CASE/CORNER`` with its figures. The
bench prints no figure for such a case, only a comment.

* The row must start with "missed" and give every missed figure as the report
  prints it, such as ``fit_r 1.275`` or ``continuity 2.84%``. A new or larger
  miss of a listed case therefore prints its figures, which fail the row.
* A case that misses without that row prints its figures too.
* A row for a case that meets stops the bench, so that no stale row stays on
  the list.

Results
-------

The tables below come from ``make rl fit`` (``jiskin rl --corner tt ss ff
--mesh all``, then ``jiskin fit --corner tt ss ff``) and are printed by
``tools/fit_table.py``. ``signoff run`` solves and fits the same cases afresh
and gives the same figures.

.. list-table:: Edges, bands and gates
   :header-rows: 1

   * - Case
     - Corner
     - f_MF (GHz)
     - f_HF (GHz)
     - Bands
     - fit_r
     - fit_l
     - Largest jump
     - Model
   * - m5w4
     - tt
     - 2.26
     - 24.2
     - LF, MF, HF
     - 0.693
     - 0.346
     - 1.43%
     - written
   * - m5eddy
     - tt
     - 11.24
     - 40.9
     - LF, MF
     - 0.054
     - 0.079
     - 0.05%
     - written
   * - m4w16
     - tt
     - 6.20
     - 79.2
     - LF, MF
     - 0.104
     - 0.145
     - 0.15%
     - written
   * - m5w4
     - ss
     - 3.42
     - 38.1
     - LF, MF
     - 0.129
     - 0.133
     - 0.12%
     - written
   * - m5eddy
     - ss
     - 17.12
     - 64.3
     - LF, MF
     - 0.083
     - 0.094
     - 0.08%
     - written
   * - m4w16
     - ss
     - 8.96
     - 119.0
     - LF, MF
     - 0.069
     - 0.102
     - 0.12%
     - written
   * - m5w4
     - ff
     - 1.39
     - 13.5
     - LF, MF, HF
     - 0.958
     - 0.540
     - 2.84%
     - left out
   * - m5eddy
     - ff
     - 6.78
     - 22.8
     - LF, MF, HF
     - 1.275
     - 0.556
     - 3.63%
     - left out
   * - m4w16
     - ff
     - 4.10
     - 49.5
     - LF, MF
     - 0.143
     - 0.158
     - 0.11%
     - written

.. list-table:: LF parameters
   :header-rows: 1

   * - Case
     - Corner
     - r0 (ohm/mm)
     - l0 (nH/mm)
     - a (s)
     - b (H s/m)
   * - m5w4
     - tt
     - 8.279
     - 0.408
     - 6.738e-11
     - 6.541e-18
   * - m5eddy
     - tt
     - 25.51
     - 0.4744
     - 1.822e-11
     - 7.47e-19
   * - m4w16
     - tt
     - 31.95
     - 0.5478
     - 2.591e-11
     - 3.132e-18
   * - m5w4
     - ss
     - 12.94
     - 0.408
     - 4.504e-11
     - 4.358e-18
   * - m5eddy
     - ss
     - 39.59
     - 0.4744
     - 1.295e-11
     - 5.172e-19
   * - m4w16
     - ss
     - 47.82
     - 0.5478
     - 1.795e-11
     - 2.169e-18
   * - m5w4
     - ff
     - 4.687
     - 0.408
     - 1.077e-10
     - 1.052e-17
   * - m5eddy
     - ff
     - 14.73
     - 0.4744
     - 2.787e-11
     - 1.168e-18
   * - m4w16
     - ff
     - 20.1
     - 0.5478
     - 3.88e-11
     - 4.706e-18

.. list-table:: MF parameters
   :header-rows: 1

   * - Case
     - Corner
     - rs0 (ohm/mm)
     - lextm (nH/mm)
     - k1 (m/ohm)
     - k2 (m Hz^0.5/ohm)
     - k3 (m Hz/ohm)
     - a (s Hz^0.5)
     - b (H s Hz^0.5/m)
   * - m5w4
     - tt
     - 7.791
     - 0.2819
     - 2.449e-05
     - 39.97
     - 1.933e-12
     - 2.329e-22
     - 1.416e-14
   * - m5eddy
     - tt
     - 25.19
     - 0.4429
     - 0.0003005
     - 8.304e-12
     - 6.993e+06
     - 7.515e-25
     - 2.755e-14
   * - m4w16
     - tt
     - 30.22
     - 0.3804
     - 1.573e-05
     - 17.09
     - 5.427e+04
     - 5.179e-05
     - 1.161e-15
   * - m5w4
     - ss
     - 12.28
     - 0.2863
     - 2.808e-05
     - 33.61
     - 5.62e-09
     - 8.784e-24
     - 1.482e-14
   * - m5eddy
     - ss
     - 38.44
     - 0.4287
     - 9.146e-05
     - 4.662e-17
     - 4.843e+06
     - 2.852e-08
     - 1.246e-14
   * - m4w16
     - ss
     - 45.16
     - 0.3778
     - 2.082e-05
     - 11.37
     - 2.003e+05
     - 3.435e-05
     - 1.253e-19
   * - m5w4
     - ff
     - 4.35
     - 0.2773
     - 1.481e-05
     - 48.93
     - 1.045e-17
     - 2.047e-29
     - 1.36e-14
   * - m5eddy
     - ff
     - 14.44
     - 0.4413
     - 0.0004189
     - 7.975e-11
     - 5.858e+06
     - 1.253e-13
     - 3.614e-14
   * - m4w16
     - ff
     - 18.96
     - 0.381
     - 8.41e-06
     - 22.98
     - 7.256e-28
     - 5.896e-05
     - 2.434e-15

.. list-table:: HF parameters
   :header-rows: 1

   * - Case
     - Corner
     - kt (ohm/(m Hz^0.5))
     - lext (nH/mm)
     - a (s Hz^0.5)
     - b (H s Hz^0.5/m)
   * - m5w4
     - tt
     - 0.07855
     - 0.2219
     - 4.556e-05
     - 8.673e-23
   * - m5w4
     - ff
     - 0.05911
     - 0.2242
     - 6.667e-05
     - 2.573e-22
   * - m5eddy
     - ff
     - 0.1173
     - 0.317
     - 1.66e-05
     - 6.614e-32

The gates judge the unseen points only. The report also takes the same excess
over all 145 grid points, fit points included. For the seven written models
the largest is 0.789 in R and 0.389 in L, both on m5w4 at tt at 39.8 GHz, so
each written model holds its bounds at every grid point. Between grid points
nothing is solved, so nothing is judged there.

Misses
------

Two of the nine cases and corners miss, both at ff, and both in the HF band.

* m5w4 at ff meets fit_r (0.958) and fit_l (0.540), but R jumps 2.84% at f_HF
  (13.5 GHz).
* m5eddy at ff misses fit_r (1.275 at 37.6 GHz) and jumps 3.63% at f_HF
  (22.8 GHz).

The HF form R = kT sqrt f has no DC part. Equation 14 puts f_HF where the met5
skin depth is still about half the strip's thickness (0.61 um of 1.26 um for
m5w4 at tt and at ff), so the measured R grows more slowly than sqrt f. With
the continuity term, the fit trades the jump at f_HF against the error at the
top of the grid. We did not tune the weight per case. We keep the rule above
and list both cases.

Cost in CI
----------

``.ci/run`` on a clean clone of commit d62923c, pinned to two cores with
``taskset``, took 19 min 3 s and ended SIGNOFF OPEN, against 15 min 51 s
before this step. Its spec check, which now runs the stack, filament and fit
benches at three corners, took 142 s against 108 s. The seven fault entries
took 141 s against 19 s, since two of the new entries run the fit bench at
every corner and three run pytest in a copy of the project.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Patch
     - Caught by
   * - ``eddy_swap.patch``, the eddy term's real and imaginary parts swapped
     - ``test_eddy_term_matches_derivation``, and spec row ``fit_l``
   * - ``skin_sign.patch``, the sign of kT/(2 pi sqrt f) in Lh flipped
     - ``test_high_band_inductance_by_hand`` (Lh at 30 GHz with given kT and
       Lext). The fit rows do not catch it, as the HF fit then runs to
       lmfit's limit of evaluations and stops the bench, which is no catch.
   * - ``fhf_width.patch``, f_HF from the width instead of the thickness
     - ``test_f_hf_of_m5w4_at_tt_by_hand``, and spec row ``fit_r``

In the CI run of commit d62923c (section Cost in CI), ``signoff run`` caught
every entry. The fit rows under each patch gave these figures at tt.

.. list-table::
   :header-rows: 1

   * - Patch
     - m5w4
     - m5eddy
     - m4w16
   * - ``eddy_swap.patch``
     - fit_r 1.15, fit_l 1.77
     - fit_r 0.92, fit_l 0.86
     - fit_r 1.29, fit_l 2.03
   * - ``fhf_width.patch``
     - fit_r 8.36, fit_l 6.17
     - fit_r 1.56, fit_l 0.75
     - fit_r 3.04, fit_l 1.70

``test_skin_sign_stops_the_hf_fit_of_m5w4`` in ``tests/test_fit_faults.py``
shows the skin-sign patch stopping the HF fit of m5w4 at tt. The architecture
expects the fit to absorb that patch. Ours fails to converge instead, which is
no catch either.

The swapped eddy term fails ``fit_l`` through the LF pole, which carries the
return crowding of m5w4 and m4w16. On m5eddy the fit still meets both rows,
so the architecture's expectation that the fit rows catch the swap on m5eddy
does not hold. That case stands on the pending list, and
``tests/test_fit_faults.py`` keeps it as an expected failure.

The paper's transition frequencies
----------------------------------

We recompute the band edges of the paper's Metal-1 line from the geometry of
its section 3. The signal is aluminium in Metal-4 with w = 4 um and
t = 925 nm. The plane is in Metal-1 with h = 3 um, tg = 665 nm and
wg = 300 um. Section 3.1 introduces this line as w = 4 um and t = 3 um. We
take t = 925 nm and h = 3 um, because section 3 gives 925 nm for every signal
trace and 3 um as the height over Metal-1.

The paper states no conductivity, and equation 8 needs one through Rs0 and
Rg0. We take bulk aluminium, 3.77e7 S/m (2.65e-8 ohm m at 20 C), for both
metals. ``edges.paper_metal1_line`` builds the line for any conductivity and
``edges.implied_conductivity`` gives the conductivity that puts f_HF at a
stated frequency.

.. list-table:: Edges of the paper's Metal-1 line (``tests/test_edges.py::test_paper_transition_frequencies``)
   :header-rows: 1

   * - Quantity
     - Value
     - How obtained
   * - f_MF at bulk aluminium
     - 0.308 GHz
     - Equation 8 with Rs0 = 7169 ohm/m and Rg0 = 133.0 ohm/m
   * - Conductivity that keeps f_MF within 0.25 to 0.35 GHz
     - 3.32e7 to 4.64e7 S/m
     - f_MF scales as 1/sigma
   * - f_HF at bulk aluminium
     - 33.3 GHz
     - Equations 14 and 15, a = 4.243
   * - Conductivity implied by f_HF = 29 GHz
     - 4.33e7 S/m, 1.149 times bulk aluminium
     - a/(pi mu0 t^2 f_HF)
   * - f_MF at the implied conductivity
     - 0.268 GHz
     - Equation 8

Bulk aluminium reproduces the paper's f_MF of about 0.3 GHz. The paper's
f_HF of 29 GHz needs a conductivity 15% above bulk aluminium, which a
deposited line is not expected to reach. We therefore only compare f_HF with
the paper and state the conductivity that it implies. The implied value still
lies inside the range that keeps f_MF near 0.3 GHz, so f_MF alone does not
settle the conductivity.
