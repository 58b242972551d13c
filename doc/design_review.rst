Design review table
===================

This note is our own table of the faults that reviewers found in the plan.
Each row gives the failing case, its severity, the fix that we adopted or the
reason why there is none, and the test or run that shows the fix at work.

The findings come from four reviews, and each review has a table of its own.
Findings 1 to 14 are those of the design review of the architecture. Three
reviewers carried it out before any design work, and each of them hunted one
kind of failure across the whole plan, so a finding that two or three of them
reached is listed once. A fourth reviewer read only the section Where the
effect matters, which was added after that review, and found faults 11 to 14.
Every one of these findings has a fix, and each fix is already part of the
architecture, so no row of the first table gives a reason for leaving a fault
unfixed. The second table holds the cases of the second review of the plan,
in which a person files each case as an issue. The third table holds findings
16 to 20, from a review of the plan as it was changed after the Filament and
Model stages were built. The fourth table holds findings 21 to 26, from a
review of the plan as it was changed again after the ladder, the solver and
the driver models were built.

So far we have built the first stage, which we call the spine, and the Stack,
Cross-section, Filament, Model and Ladder stages, the linear part of the
Solver stage, the driver models of inv_2 and clkbuf_4, the Bench stage with
its SPEF and SDF, and the STA of the bench path. The spine characterises sky130_fd_sc_hd__inv_2 and
sky130_fd_sc_hd__clkbuf_4 at the tt corner in ngspice and writes the result as
Liberty, and ``signoff run`` judges it in CI. The later stages are those of
the architecture, section Flow. They are the other cells and corners of
Characterise, the driver models of the other four cells, the Yosys mapping
and the study. For many rows the covering
test belongs to one of those later stages. In that case the table names the
stage, and the test stands on the pending list until it exists. Findings 1 to
3 are met by the Model stage, findings 9 and 16 by the Solver stage, findings
18 and 20 by the Ladder stage, findings 11, 17 and 21 and the case of the
second review by the Bench stage, and findings 7, 22 and 23 by the Bench
stage's SPEF and SDF with the STA of the bench path. Finding 24 is met by the import-graph test,
and findings 10 and 14 by the timed CI run named in the note The wire bench.
Finding 6 is partly met by the spine, findings 4 and 8 by the Filament stage
and finding 22 by the Bench stage, and their rows say which part.


Findings of the design review of the architecture
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 22 18 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Stage of the test and status
   * - 1
     - On m5w4 at tt, equation 8 puts f_MF at 2.3 GHz, yet the return current
       begins to gather under the signal near 1 GHz. An LF band with constant
       R0 and L0 then misses L at 2.0 GHz by 11%, an error of 0.040 nH/mm
       where the gate allows 0.02 nH/mm, and R comes out 0.6 ohm/mm high.
       Either the unseen-point gate of the LF band or the 2% jump gate at
       f_MF fails. All three reviewers reached this case.
     - high
     - Every band carries the eddy term, the LF band included. Below f_MF the
       loop resistance is R_DCe alone, so the term there is a single RL pole
       with constant a and b (the architecture, section Piecewise model). The
       design review reports a reviewer's fit of m5w4 with this term at 0.03%
       in R and 0.12% in L below f_MF.
     - Spec rows ``fit_r``, ``fit_l`` and ``continuity`` on m5w4 at tt. A case
       in ``tests/cases`` compares L0 alone with the filament reference from
       1.26 to 2.0 GHz and must miss.
     - Model and Fitting, built. On m5w4 at tt the fit meets fit_r at 0.693
       and fit_l at 0.346 of their bounds, with jumps of 0.11% at f_MF and
       1.43% at f_HF. The case without the LF eddy term misses with fit_l at
       1.53 at 1.88 GHz, where the full LF band holds 0.015 (the note The
       piecewise model and its fit).
   * - 2
     - Equations 14 and 15 put f_HF at 24 GHz for m5w4 at tt, at 38 to 43 GHz
       for m5w4 and the thin line at ss, and at 50 to 120 GHz for m4w16. The
       HF band is then left with no grid points, or with two fit points for
       four parameters and no unseen point, so its gates are empty or the fit
       crashes.
     - high
     - A band stands only if it has at least twice as many fit values as
       parameters and at least three unseen points between 10 MHz and 40 GHz.
       Otherwise we declare it absent, print its computed edge, let the band
       below run to 40 GHz and print the continuity item at that edge as not
       applicable, with the reason. The grid holds 40 points per decade.
     - Unit cases with f_HF at 39.5, 41 and 58.8 GHz, and the fit run of
       m5w4 at ss.
     - Model and Fitting, built. ``tests/test_fit.py`` runs the three edges
       and the limits of the rule on the grid. The HF band is present up to
       f_HF of 28.2 GHz. m5w4 at ss (f_HF 38.1 GHz) fits LF and MF only, with
       its f_HF item not applicable.
   * - 3
     - Three planted faults slip through the fit gates. With the sign of the
       skin inductance flipped, a free Lext and the HF eddy term follow the
       flipped form within 1.3% on m5w4 and 2.5% on the thin line. With the
       real and imaginary parts of the eddy term swapped, a floating met1
       under a 40 um met3 plane moves R and L by under 1.5%, so b falls to
       zero and the fit passes. An f_HF computed from the width instead of
       the thickness is absorbed on the thin case.
     - high
     - The fault entry of each patch names an own test that catches it. A
       hand value of L_h at pinned parameters catches the sign flip, the sympy
       derivation of the eddy term catches the swap, and the f_HF hand value
       for m5w4 catches the width error. We choose the eddy case so that its
       floating layer moves R or L by at least 5%, and the fit rows carry one
       item for each case and corner.
     - ``signoff run`` applies each patch to a copy of the project, where it
       must fail the named test or spec item. The same test or item passes on
       a clean copy.
     - Model and Fitting, built, with five fault entries. ``signoff run``
       catches each patch by its own test and by a fit row. The fit rows on
       m5eddy alone do not catch the eddy swap (fit_r 0.92, fit_l 0.86 at
       tt), so that case stands on the pending list as
       ``todo:fault:eddy_swap_m5eddy``.
   * - 4
     - With outer filaments of one third of the skin depth, halving the mesh
       at 39.8 GHz moves R by 0.63%, beyond the 0.5% convergence limit. A
       uniform fine mesh over a 40 um plane and a floating layer would need
       12,600 filaments, and its halved check about 40 GB.
     - high
     - Outer filaments are at most one sixth of the skin depth at 40 GHz and
       grow by a factor of at most 1.2, and the mesh is graded across the
       plane and the floating layer as well. The halved check has about 7,400
       filaments and needs 0.9 GB per complex matrix. It runs on m5w4 at tt in
       CI and on every case in full runs.
     - The halving run at 10 MHz, f_MF, f_HF (or 20 GHz) and 40 GHz, with R
       and L held to a change under 0.5%.
     - Filament, built. Spec row ``mesh`` runs the halving on m5w4 at every
       corner inside ``signoff run``, and ``make rl`` on every case. The
       largest change is 0.225%, on m5w4 at tt (the note Stack, cross-sections
       and the filament solver, section Mesh convergence). The m5w4 mesh has
       972 filaments and its halved check 3,888.
   * - 5
     - In xor2_1 with B = 1, A and B drive the output devices directly while
       the internal NOR node stays low. A table I(v_internal, v_out) keyed on
       that node would never switch the output.
     - medium, and high where the bench uses that state
     - We choose the controlling node of the table for each arc and each
       ``when`` state from the netlist. For xor2_1 it is the switching input
       pin itself, or else we use a three-dimensional table.
     - Driver playback of xor2_1 with A rising at B = 0 and at B = 1 into
       1 mm of m5w4, in spec row ``driver_playback``.
     - Solver, in its driver models, with xor2_1 characterised in the
       Characterise stage. The driver models of inv_2 and clkbuf_4 are built,
       and spec row ``driver_playback`` plays them back at every corner (the
       note Driver models). It will take the xor2_1 playback of both B states
       as two more table models once xor2_1 is characterised. The build picks
       the one gate node on the output from the netlist and stops where it
       finds two, so xor2_1 cannot get a table keyed on the NOR node. Until
       then the playback stands on the pending list as ``todo:review:5``.
   * - 6
     - On 5 mm the far-end slews reach about 4 ns for inv_2, 11 ns for
       a21oi_2 and 17 ns for xor2_1 at tt, and up to 50 ns at ss. The plan
       first ended the slew index at 3 ns, and OpenSTA extrapolates the
       receiver arc beyond a table without a warning.
     - medium
     - The slew index runs to 1.2 times the largest far-end slew that the
       bench measures. The STA script fails when any timed slew or load falls
       outside its table.
     - STA of xor2_1 on 5 mm of m5w4 at tt and at ss.
     - Partly the spine and the STA step. The Liberty index takes input
       slews to 20.48 ns and loads to 1.5 pF, above 1.2 times the 17 ns
       estimated for xor2_1 at tt. ``sta/path.tcl`` now fails when
       ``report_dcalc`` puts a slew or load of a timed arc outside its two
       index points, and ``tests/test_sta.py`` shows it fail on a load under
       the table and an input slew past it. The STA of xor2_1 waits for its
       Liberty and stands on the pending list as ``todo:review:6``.
   * - 7
     - For inv_2 on 5 mm the driver delay is about 3 ns and the wire delay
       about 20 ps. A doubled or swapped SDF value moves the path by 0.6%,
       well inside the 10% path gate. The SPEF also held only the line, so
       the check that every net is annotated failed on the port nets.
     - medium
     - We compare each SDF value directly with the ngspice delay from driver
       output to receiver input, within 5% or 2 ps, in spec row ``sdf_wire``.
       The SPEF carries a ``*D_NET`` for every net of the bench netlist.
     - Row ``sdf_wire`` on clkbuf_4 and inv_2 at 5 mm. A patch that doubles
       one SDF value must fail it.
     - Bench and STA, built. Row ``sdf_wire`` reads each SDF value back and
       holds it to ngspice at every point of the CI sample, clkbuf_4 and inv_2
       at 1, 3 and 5 mm, at every corner. In ``make bench`` on commit 9184ef8
       its worst figure is 0.376 at tt, on inv_2 on 5 mm of m4w16. The patch
       ``tests/faults/sdf_doubled.patch`` fails the own test on inv_2 on 5 mm
       of m5w4 at tt, entry ``sdf_doubled_test``. The SPEF has a ``*D_NET``
       for every net, each port joined to its pin by a resistor of zero, and
       OpenSTA finds every driver annotated. Case 1 of the second review
       shows a way in which this row could pass with a wrong wire delay, and
       the bench's section rule closes it.
   * - 8
     - L at 10 MHz on m5w4 is 0.408 nH/mm, while the microstrip closed form
       gives 0.25 to 0.28 nH/mm, so the planned 15% hand check would fail a
       correct solver. At ss the high-C corner puts L·C/(mu0·eps0) at 5.9 to
       6.2, above the planned bound of 5.5.
     - medium
     - We hold L at 10 MHz to the geometric-mean-distance formula for uniform
       currents, about 0.41 nH/mm, and apply the microstrip form to L at
       40 GHz, which the review puts 6% away. The permittivity bound takes the
       nominal C and spans 3.0 to 6.0.
     - The hand-check tests on m5w4 and m5eddy at every corner.
     - Filament, built. Spec rows ``hand_l_dc``, ``hand_l_hf`` and
       ``permittivity`` run on every case at every corner. L at 10 MHz on
       m5w4 is 0.408 nH/mm, within 0.001% of the uniform-current formula. The
       microstrip form misses L at 40 GHz by 19% unless it carries the
       internal inductance of the skin layers, which we add. The permittivity
       figure lies between 4.69 and 5.52. The misses of ``hand_l_hf`` and
       ``hand_r_hf`` on m5eddy and m4w16 stand on the pending list.
   * - 9
     - A 1 mm line behind 1 kohm, run in ngspice with default tolerances and
       ``.tran 100p``, is 6.3 ps (2.2%) off a converged run in slew. The
       reference alone would then fail the solver gate of 1% or 0.5 ps.
     - medium
     - Reference decks run with reltol 1e-5, trtol 1 and a largest step of
       one hundredth of the slew, and the own solver's largest step is one
       fiftieth. We budget 0.1 ps for the reference and 0.3 ps for the
       solver.
     - Halving the reference step on that deck, which must move the result
       by under 0.05 ps.
     - Solver, built. The ``solver`` bench runs every deck of the solver's
       list in ngspice at a hundredth of the input slew and at half of it,
       and our own spec row ``solver_reference`` holds the largest move to
       0.05 ps. In ``jiskin solver`` on the m5w4 tt ladder, the 1 mm line
       behind 1 kohm of this finding (deck ``rc_1mm``) moved by 0.0006 ps,
       and the worst deck, the coupled one, by 0.038 ps (the note The MNA
       transient solver).
   * - 10
     - The CI plan added up to 77 to 128 core-minutes, or 39 to 64 minutes on
       two cores, against a limit of 60 minutes. The bench ran once in the
       flow and again for each corner in signoff, the two edges ran in
       separate transients, and N was searched in ngspice.
     - medium
     - A single ``signoff run`` runs the benches, and both edges share one
       transient. The own solver finds N and ngspice checks it once. The
       architecture keeps a CI budget table, and each issue that adds CI work
       times a run pinned to two cores.
     - A timed CI run on two cores.
     - Bench, built. The notes of the earlier stages give the time of each run
       pinned to two cores before the wire bench, the last of them 47 min 6 s
       with the chained driver models (the note Driver models). The CI run on
       commit 27a188a pinned to two cores took 41 min 56 s and ended in SIGNOFF
       OPEN, with the spec benches at 819 s and the fault entries at 445 s.
       Over the three corners the wire bench ran for 715 s and the shift bench
       for 92 s, two commands running side by side, with every bench point
       halved (the note The wire bench). An earlier run on commit 422a560,
       which halved one point per case and corner, took 36 min 30 s.
   * - 11
     - The delay shift is -0.005 ps for clkbuf_4 on 1 mm and -0.003 ps for
       inv_2 on 5 mm. With a floor of 0.1 ps the shift gate always rests on
       its floor. A solver that drops every inductor then passes, while two
       runs within their budgets can differ by 0.8 ps and fail.
     - high
     - The floor is 0.8 ps, the sum of the budgets. Only three fixed study
       points, with shifts of 6 to 10 ps, feed the gate, and the full and RC
       decks of a point run on the same forced time points. Cells under
       0.8 ps are printed as below resolution.
     - The fault entry ``shorted_inductors``, whose patch
       ``tests/faults/shorted_inductors.patch`` shorts every inductor in the
       solver's stamp and must fail spec row ``shift`` at the three study
       points of the architecture.
     - Bench, built. The ``shift`` bench runs the three study points, 5 mm into
       5 fF behind 25 ohm at 100 ps, 25 ohm at 20 ps and 50 ohm at 100 ps, on
       m5w4 at tt and ss and on m4w16 at ff. The full and RC lines of a point
       run in one deck, so they share their time points. At tt ngspice gives
       delay shifts of +3.688, +10.796 and +3.925 ps, and ``shift.excess`` is
       at most 0.006. A run of the patched copy at ff gave ``shift.excess``
       10.0 at each point, because the patched solver's shift is zero. In the CI
       run on commit 422a560 signoff printed the same 10.0000 at every corner
       and took it as a command that ignores its corner, so it counted the
       entry as an error rather than a catch. The shift bench now prints the
       halving figure of each study point too (own spec row ``shift_step``),
       so its output differs by corner under the patch as well, and
       ``signoff run --only faults`` counted all 12 entries as caught. The
       entry ``shorted_inductors_test`` applies the same patch and runs a test
       of ``tests/test_shift.py`` that holds the solver's shift to the gate at
       the first study point. In the wire bench every delay shift of the two
       drivers prints as below resolution. Their slew shifts reach -0.69 ps at
       tt and -0.40 ps at ss. At ff the falling output of clkbuf_4 on 5 mm of
       m4w16 reaches -0.98 ps, which is above the resolution of 0.8 ps (the
       run of make bench named in the note The wire bench).
   * - 12
     - From the kit's delay slopes the Thevenin resistance is 2.9 to 5.7 kohm
       for clkbuf_4, 4.5 to 11.7 kohm for inv_2 and about 20 kohm for xor2_1,
       with output edges of 0.5 to 1.5 ns. All of these lie off a map that
       stops at 3 kohm and 200 ps, and the fitted resistance moves by about a
       factor of two with the load.
     - medium
     - The map spans 10 ohm to 30 kohm and 20 ps to 2 ns. The cells appear
       beside it, by their measured bench shift against length, and are not
       placed on it.
     - A study check that fails when any plotted point lies outside the
       swept axes.
     - The study of the architecture, section Where the effect matters, which
       runs outside CI on top of the Bench stage. The check stands on the
       pending list until it exists.
   * - 13
     - On 5 mm with a 20 ps edge the delay shift is +6.7% at 40 ohm, -2.7% at
       50 ohm, -7.9% at 65 ohm and +0.85% at 110 ohm, while the slew shift
       lies between -8% and -37%. A 1% contour of the delay shift alone marks
       105 ohm as safe.
     - medium
     - The map shows signed shifts with their zero contours. We draw the 1%
       and 5% contours on the larger of the delay and slew shifts, taken as
       its envelope over all lower resistances.
     - The study table holds 5 mm at 20 ps for 40 to 110 ohm, and the written
       boundary lies above 110 ohm.
     - The study, as for finding 12. The table check stands on the pending
       list until it exists.
   * - 14
     - A study grid of 660 points at N = 512 takes about two core-hours of
       ngspice for each corner, because the delay converges to 0.1% only at
       first order. About 73 core-minutes are left in CI.
     - medium
     - The study runs outside CI, under ``make study``, with the segments
       chosen by convergence of the shift to 0.1 ps. CI runs only the three
       shift points.
     - A CI run pinned to two cores with the shift points added.
     - Bench, built. The three shift points enter CI through the ``shift``
       bench, and the study stays outside CI under ``make study``. The CI run
       on commit 27a188a pinned to two cores took 41 min 56 s and ended in
       SIGNOFF OPEN, with the spec benches at 819 s and the fault entries at
       445 s. Over the three corners the wire bench ran for 715 s and the shift
       bench for 92 s, two commands running side by side, with every bench
       point halved (the note The wire bench). An earlier run on commit
       422a560, which halved one point per case and corner, took 36 min 30 s.

Cases of the second review of the plan
--------------------------------------

In the second review a person reads the plan and files each failing case as
an issue. We add each case here with the fix that we adopt and the test that
will show it. Case 1 shows how a segment count shared by the reference and the
model can make both wrong in the same way, so that no gate which compares the
two can see it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 28 22 18 14

   * - Case
     - Where in the plan
     - Failing case
     - Fix
     - Test or run that covers it
     - Stage of the test and status
   * - 1
     - The architecture, section Foster ladder, last paragraph, and section
       Bench, spec row ``sdf_wire``.
     - The segment-count test lets the wire delay be 50% too long while every
       row still passes. Take xor2_1 on 5 mm of m5w4 at tt. Each segment puts
       all of its C/N after the ladder, so N segments give a wire delay of
       RC(N+1)/(2N). That is about 40 ps at N = 1 and 30 ps at N = 2, where
       the true value is near 20 ps. N doubles until the far-end delay,
       counted from the driver's input, changes by under 0.1%. For xor2_1
       into 1 pF that delay is about 14 ns, so the limit is about 14 ps, and
       the 10 ps step does not reach it. N therefore stays at 1 or 2. For
       inv_2 the search ends at N = 4 or 8, with the wire 12 to 25% long. The
       ngspice, solver, SPEF and SDF lines all use the same N, so
       ``sdf_wire``, ``bench_full`` and ``sta_path`` pass with a wrong wire
       delay.
     - We adopt this as the rule for the Ladder and Bench stages. Each segment
       becomes a pi section with half of its C at each end. N doubles until
       the wire delay itself, from driver output to receiver input, changes
       by under 1%, rather than the far-end delay from the driver's input.
       The ngspice check at 2N is held to the same 1% on that wire delay.
     - The bench's section rule at every point, and spec row
       ``bench_sections``, where ngspice runs twice the chosen N at every
       point whose N the time rule chose and must move the wire delay by
       under 1%. A test holds the ngspice RC wire delay of inv_2 on
       5 mm of m5w4 at tt to its Elmore value, about 19.5 ps. The case itself
       is shown in ngspice by ``tests/test_segment_count.py`` on a 40 ohm,
       1 pF line behind 20 kohm into 5 fF. With C/N after each segment the
       wire delay is 40.2 ps at N = 1 and 30.2 ps at N = 2, while the far-end
       delay from the driver's input (13.95 ns) moves by 5.4 ps, so the
       plan's 0.1% rule stops at N = 2. Pi sections give 20.2 ps at N = 1 and
       N = 2, the Elmore value of the line.
     - Ladder and Bench, built. The line writer puts half of each section's
       C at either end, and ``tests/test_segment_count.py`` holds the written
       pi sections to 20.2 ps at N = 1 and 2 on the case's line. The bench
       doubles N in the own solver until the wire delay of both edges moves
       by under 1%. On lines of about 3 mm and shorter, 1% of the Elmore wire
       delay lies below ngspice's own step error of 0.1 ps, so there N comes
       from the frequency domain instead. ``line.wire_section_count`` compares
       the wire delay of the sectioned line with that of the distributed line
       (``line.wire_delay``) behind the driver's Thevenin source. Every point
       came out at N = 1, since pi sections carry the Elmore delay exactly
       and the drivers' edges last hundreds of ps to several ns. With twice
       the sections ngspice moved the wire delay by at most 0.112% at tt,
       0.117% at ss and 0.185% at ff (the run of make bench named in the note
       The wire bench). ``todo:case:segment_count`` has left the pending
       list.

Findings of the review of the changed plan
------------------------------------------

The plan was changed after the Filament and Model stages were built, in the
ladder's second simulations, the solver's deck list, the driver playback, a
per-cell Liberty index and the CI budget. One reviewer read the changes with
the whole plan.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 22 18 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Stage of the test and status
   * - 16
     - Two 5 mm lines of m5w4 are coupled by K = +0.3 or -0.3, and only one is
       driven, behind 50 ohm at 20 ps. The driven far end gives the same delay
       and slew for either sign, and the quiet victim never crosses 50%. A
       fault in the sign of K then passes, or the clean deck stops on a
       missing crossing.
     - high
     - Both lines are driven in phase behind 50 ohm at 20 ps on 5 mm, where
       the sign of K moves the far-end delay by about 8 ps.
     - A patch that flips the sign of the mutual inductance, which must fail
       ``solver_linear`` on the coupled deck.
     - Solver, built. The coupled deck drives both lines in phase, with loads
       of 5 fF and 10 fF. In ``jiskin solver`` its far ends came out at
       55.97 ps and 56.22 ps in ngspice. With the sign flipped in the solver
       alone they move by 7.9 ps in delay. In the signoff run inside CI on
       commit feb64eb, ``tests/faults/k_sign.patch`` was caught with
       ``solver_linear`` at 57.28.
   * - 17
     - m5w4 and m5eddy have no written model at ff (continuity 2.84% and
       fit_r 1.275). With those two cases alone in the CI bench sample,
       ``bench_full``, ``sdf_wire``, ``sta_path`` and ``shift`` have no figure
       at ff. A missing bench fails, and a gate may not be listed.
     - high
     - m4w16, which has a model at every corner, joins the CI bench sample. A
       case without a model at a corner is left out there and listed.
     - The wire bench and the ``shift`` bench at ff on m4w16, with the shift
       points' figures at ff stated against the 0.8 ps floor.
     - Ladder and Bench, built. The ``ladder`` bench runs its line points on
       m4w16 at ff, where m5w4 has no model, and ``ladder_writer`` and
       ``ladder_model`` get their figures there (``doc/ladder.rst``). The
       wire bench at ff runs on m4w16 alone and lists the two cases that it
       leaves out as ``todo:fit:m5w4/ff`` and ``todo:fit:m5eddy/ff``. There
       ``bench_full`` comes out at 0.173 at worst, on 1 mm for the falling
       output of clkbuf_4. The ``shift`` bench at ff runs its three study
       points on m4w16, where ngspice gives delay shifts of +2.943, +9.300
       and +3.226 ps and slew shifts of -8.046, -20.640 and -8.764 ps, all
       above the 0.8 ps floor (the run of make bench named in the note The
       wire bench). ``sdf_wire`` and ``sta_path`` come with the SPEF and SDF
       step and the STA step.
   * - 18
     - One exact-line gate of 2% or 1 ps against the filament reference mixes
       the writer with the model and has no budget. A ladder 5% high in R
       everywhere meets ``ladder_r`` but moves the 25 ohm, 100 ps delay by
       2.2% and the 20 ps slew by 5.4%, and zeroing the response above
       40 GHz moves the 20 ps slew by 0.84 ps.
     - high
     - Two gates. The writer gate holds the ngspice ladder line to the exact
       line of the ladder's own Z(f) within 1% or 0.5 ps. The model gate holds
       the exact line of the ladder's Z(f) to that of the reference within 5%
       or 2 ps, with R and L held above 39.8 GHz, and the spread against
       continuing the HF form is reported.
     - The doubled-inductor patch must fail the writer gate. A ladder with
       every R times 1.05 is kept as a listed case.
     - Ladder, built. Spec rows ``ladder_writer`` and ``ladder_model`` run in
       the ``ladder`` bench at each corner, and the ``[[fault]]`` entry
       ``ladder_double_l`` must fail ``ladder_writer``. In
       ``jiskin ladder --corner tt ss ff`` the writer lies at 0.056 of its
       bound at worst and the model at 0.137, and the largest spread of the
       held reference against the continued one is 0.17 ps. The ladder with
       every R times 1.05 misses ``ladder_r`` at 1.144 on m5w4 at tt, against
       the finding, and meets the model gate at 0.609. It stands on the
       pending list as ``todo:case:ladder_r105``.
   * - 19
     - inv_2 set the shared 40 by 47 index and cost 14 core-minutes at tt, and
       at ss its slews reach about 60 ns. inv_2 alone at three corners takes
       42 to 52 core-minutes, and five new fault entries add 12 to 20, for
       50 to 65 minutes on two cores in all.
     - high
     - ``make`` characterises and refines the whole library and commits it.
       signoff judges the committed files in full. CI rebuilds a fixed sample
       at every corner, and ``rebuilt`` holds it to the committed library
       within 1%.
     - A CI run pinned to two cores with every driver at every corner, its
       time in the budget table.
     - Characterise, for the other cells and corners. Not built yet. The run
       stands on the pending list until it exists.
   * - 20
     - On 25 ohm at 20 ps the slew is about 30 ps, so a 0.1% doubling rule asks
       for 0.03 ps. 32 to 64 sections move the slew by only 0.046 ps, and the
       reference deck may carry 0.05 ps of step error, so the rule stops or
       runs on by chance.
     - low
     - N is chosen in the frequency domain, where the sectioned line is
       compared with the distributed one, and ngspice runs that N once.
     - The ladder bench's section count and its frequency-domain figure in the
       report.
     - Ladder, built. ``line.section_count`` takes every power of two up to
       1024 and picks the first count after the last one outside 0.05%. The
       report gives N and its figure at each point, for example 32 sections
       within 0.0004% in delay and 0.031% in slew on m5w4 at tt, 25 ohm and
       20 ps.


Findings of the review of the plan after the driver models
----------------------------------------------------------

The plan was changed again after the ladder, the solver and the driver models
were built. The changes touched the bench's receiver and the source of its
SDF, the shift points, the corners of STA, the Yosys mapping and a folder for
each stage. One reviewer read the changes with the whole plan, and one more
fault, finding 26, came out of a run of ``rebuilt`` during that review.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 22 18 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Stage of the test and status
   * - 21
     - The plan budgeted the bench's 324 pairs of ngspice and solver runs at
       5 to 9 core-minutes, or 0.9 to 1.7 s a pair. With both largest steps
       set by the 100 ps input ramp, a 5 mm deck costs about 60 ms in ngspice
       and 27 ms in the solver for each simulated ns. inv_2 on 5 mm runs for
       about 92 ns, or 8 s a pair, and xor2_1 at ss for about 580 ns, or 51 s
       a pair. A fault whose ``fails`` names a bench row also reruns that
       whole bench at three corners. The ladder fault took the fault entries
       from 144 s to 216 s in this way, and the shift, SDF and axes faults
       would each rerun the wire bench.
     - high
     - The largest step follows the fastest edge that is still to come, and
       halving it must move no figure by more than 0.1 ps. The rows live in
       separate benches, ``driver``, ``bench``, ``shift`` and ``sta``, and
       the figure names of the limits follow them. The inductor fault then
       reruns only the three shift points and the axes fault only the
       playback. An own test on one fixed point catches the SDF fault.
     - A CI run pinned to two cores with the bench and its faults, and its
       time in the budget table of the architecture, section Build, test and
       CI.
     - Bench, built. In the own solver the largest step is a fiftieth of the
       input ramp while the ramp lasts, and after it a fiftieth of the fastest
       output-side edge that the run measures. A run whose edges ask for a
       finer step runs once more at that step. ngspice takes a hundredth of the
       same edge from the solver's figures as its largest step, with the
       corners of the input ramp as breakpoints. Our own spec row
       ``bench_step`` halves both largest steps at every point, and the halving
       moved no figure by more than 0.045 ps at tt, 0.051 ps at ss and 0.019 ps
       at ff. ``bench_full`` came out at 0.184 at tt, 0.165 at ss and 0.173 at
       ff at worst, each on 1 mm of m4w16 for the falling output of clkbuf_4
       (the run of make bench named in the note The wire bench). The wire bench
       prints ``bench.full_excess`` and the ``shift`` bench prints
       ``shift.excess``. The fault entry ``shorted_inductors`` names
       ``spec:shift``, so only the ``shift`` bench reruns for it, and the entry
       ``shorted_inductors_test`` catches the same patch by an own test (row
       11). The CI run on commit 27a188a pinned to two cores took 41 min 56 s
       and ended in SIGNOFF OPEN, with the spec benches at 819 s and the fault
       entries at 445 s. Over the three corners the wire bench ran for 715 s
       and the shift bench for 92 s, two commands running side by side, with
       every bench point halved (the note The wire bench). An earlier run on
       commit 422a560, which halved one point per case and corner, took 36 min
       30 s. The SDF fault and its own test belong to the SPEF and SDF step,
       and the ``sta`` bench to the STA step.
   * - 22
     - In ngspice the receiver's output is left open, so STA would see 0 fF
       on the output port. That load lies below the Liberty's first index
       point of 0.5 fF, and ``sta/path.tcl`` would then fail every clean path
       by its own rule against timing outside a table.
     - medium
     - The receiver drives a fixed 5 fF in ngspice, and STA puts the same
       load on the output port.
     - ``sta/path.tcl`` on every point of the CI sample, with no point
       outside a table.
     - Bench and STA, built. In the bench's deck the inv_2 receiver drives a
       fixed 5 fF. The solver takes inv_2's pin A capacitance of each edge in
       its place, 4.692 fF rising and 4.607 fF falling at tt. ``sta/path.tcl``
       sets 5 fF on ``out`` and timed all 30 points of ``make sta`` on commit
       9184ef8 at tt, and the CI sample in the ``sta`` bench, with no slew or
       load outside a table.
   * - 23
     - Every corner gets its SPEF and SDF, but STA runs only at a corner with
       a written Liberty, which today is tt alone. So 72 of the files are read
       by nothing but our own reader, while the specification asks that
       OpenSTA reads every written file without a warning.
     - medium
     - OpenSTA reads the SPEF and SDF of every corner against a written
       Liberty, with warnings fatal and every net annotated. It times paths
       only at the corners that have a Liberty of their own.
     - The STA bench at ss and ff, reading the SPEF and SDF of those corners.
     - Bench and STA, built. At every corner the ``bench`` bench has OpenSTA
       read the SPEF and SDF of each point of the CI sample, linked against
       the first written Liberty where the corner has none of its own, with
       warnings fatal and every net annotated. ``make sta`` on commit 9184ef8
       read the 30 points of ss and the 10 of ff the same way, with no
       warning. Paths are timed at tt alone.
   * - 24
     - The rule that a folder imports only the folders above it failed on the
       code as it stood. The solver imported the line's timing and the table
       type, the ladder and driver modules imported the solver, and the wire
       and ladder stages imported the corner table and the ngspice runner
       from ``char/``. No order of the stages could satisfy all of these.
     - medium
     - The parts that several stages share move to ``jiskin/common/``. They
       are the corner table, the ngspice runner, the worker pool, the
       waveform measures and the table type. The solver comes before the
       ladder and driver stages, and a test reads every import and fails on
       one that goes against the order.
     - The import-graph test, ``tests/test_imports.py``.
     - Common parts, built with the chained driver models.
       ``tests/test_imports.py`` reads every import of the package and fails
       on one that points down the order of the flow, and ``jiskin/common/``
       holds the shared parts. The order in the test now places the bench
       folder after the driver folder.
   * - 25
     - Yosys 0.69 with ``abc -liberty lib/jiskin_tt.lib`` stops on the parity
       block, and on a small design of inverters and buffers, with "Library
       with only 2 cell classes cannot be used". The library of inv_2 and
       clkbuf_4 therefore cannot be mapped.
     - low
     - None for now. The mapping comes with nand2_4 and the other logic
       drivers, because abc needs a library that holds a two-input gate.
     - ``sta/map.ys`` on each written library once it holds a two-input gate.
     - Yosys mapping, not built yet. Yosys 0.69 gave the same message again on
       ``lib/jiskin_tt.lib`` with the parity and compare block through
       ``synth`` and ``abc -liberty`` during the STA step. The mapping waits
       for nand2_4 and the logic drivers, and stands on the pending list as
       ``todo:yosys``, whose reason gives abc's message, and
       ``todo:review:25``.
   * - 26
     - ``rebuilt`` compares whole files. A built Liberty that held every
       other index point of the committed tables failed with 36 entries
       differing, and one that held inv_2 alone failed on its cell groups. A
       CI sample on part of the grid or part of the cells can therefore never
       pass it.
     - high
     - CI characterises a fixed list of cells afresh at every written corner
       into ``lib/sample_CORNER.lib``. That file is committed beside the
       library, built by the same code on the same index and held by a
       ``[[rebuilt]]`` entry. A test holds each cell group of the sample
       equal to the same cell in the full library.
     - ``rebuilt`` on the sample library in a CI run pinned to two cores.
     - Characterise, in the Liberty step, not built yet. The run stands on
       the pending list as ``todo:review:26``.

The review also showed two cases below its cut, and they have no row. On
inv_2 and 5 mm of m5w4 the rising and falling wire delays lie about 0.004 ps
apart, so no check could see them swapped in the SDF, and none is asked for.
A patch that removed the ladder's inductors would open the series branch and
stop the bench rather than fail ``shift``, so our planted patch shorts them.
