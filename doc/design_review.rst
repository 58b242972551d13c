Design review table
===================

This note is our own table of the faults that reviewers found in the plan.
Each row gives the failing case, its severity, the fix that we adopted or the
reason why there is none, and the test or run that shows the fix at work.

The findings come from two places. Findings 1 to 14 are those of the design
review of the architecture. Three reviewers carried it out before any design
work, and each of them hunted one kind of failure across the whole plan, so a
finding that two or three of them reached is listed once. A fourth reviewer
read only the section Where the effect matters, which was added after that
review, and found faults 11 to 14. Every one of these findings has a fix, and
each fix is already part of the architecture, so no row gives a reason for
leaving a fault unfixed. The second table holds the cases of the second review
of the plan, in which a person files each case as an issue. The third table
holds findings 16 to 20, from a review of the plan as it was changed after the
Filament and Model stages were built.

So far we have built the first stage, which we call the spine, and the Stack,
Cross-section, Filament, Model and Ladder stages, the linear part of the
Solver stage and the driver models of inv_2 and clkbuf_4. The spine characterises sky130_fd_sc_hd__inv_2 and
sky130_fd_sc_hd__clkbuf_4 at the tt corner in ngspice and writes the result
as Liberty, and ``signoff run`` judges it in CI. The later stages are those
of the architecture, section Flow. They are the other cells and corners of
Characterise, the driver models of the other four cells, Bench and STA. For most rows the
covering test belongs to one of those later stages. In that case the table
names the stage, and the test stands on the pending list until it exists.
Findings 1 to 3 are met by the Model stage, and findings 9 and 16 by the
Solver stage. Findings 6 and 10 are partly met by the spine, and findings 4
and 8 by the Filament stage, and their rows say which part.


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
     - Partly the spine. Its Liberty index already takes input slews to
       20.48 ns and loads to 1.5 pF, which is above 1.2 times the 17 ns
       estimated for xor2_1 at tt. The Bench stage sets the final top from the
       slews that it measures, and the STA stage adds the check that fails
       outside a table. The STA test stands on the pending list until it
       exists.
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
     - Bench, with the annotation check in the STA stage. The row and the
       patch stand on the pending list until they exist. Case 1 of the second
       review shows a way in which this row can pass with a wrong wire delay.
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
     - Partly the spine and the Filament, Model and Ladder stages. The
       characterisation note gives the time of a CI run pinned to two cores
       with the Liberty alone, the filament note that of a run with the
       filament sample added (16 min 51 s), the model note that of a run
       with the fit bench and its faults added (19 min 3 s), and the ladder
       note that of a run with the ladder bench and its fault added
       (21 min 30 s), the solver note that of a run with the solver bench
       and its fault added (23 min 13 s), and the driver note that of a run
       with the driver bench and its fault added (26 min 8 s) and of one with
       the chained driver models and the longer playback load list
       (47 min 6 s). The bench
       part of the budget
       belongs to the Bench stage, and its timed run stands on the pending
       list until it exists.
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
     - A patch that drops the ladder's inductors in the solver, which must
       fail row ``shift`` at 25 ohm on 5 mm with a 100 ps edge.
     - Bench, on the Ladder and Solver stages. The patch stands on the pending
       list until it exists.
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
     - Bench, where the shift points enter CI. The timed run stands on the
       pending list until it exists.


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
     - The segmented RC line of xor2_1 on 5 mm of m5w4 at tt, compared with
       the Elmore value of the distributed line, RC/2, within 1%. A second
       check that doubling the chosen N moves the wire delay by under 1%.
       The case itself is shown in ngspice by ``tests/test_segment_count.py``
       on a 40 ohm, 1 pF line behind 20 kohm into 5 fF. With C/N after each
       segment the wire delay is 40.2 ps at N = 1 and 30.2 ps at N = 2, while
       the far-end delay from the driver's input (13.95 ns) moves by 5.4 ps,
       so the plan's 0.1% rule stops at N = 2. Pi sections give 20.2 ps at
       N = 1 and N = 2, the Elmore value of the line.
     - Ladder, built for the writer, and Bench, not built yet. The line
       writer of the Ladder stage puts half of each section's C at either end,
       and ``tests/test_segment_count.py`` now holds the written pi sections
       to 20.2 ps at N = 1 and 2 on the case's line. The doubling rule on the
       wire delay behind a driver and the 2N check run in the bench, and stand
       on the pending list as ``todo:case:segment_count`` until it exists.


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
     - The bench at ff on m4w16, and the shift points' figure at ff stated
       against the 0.8 ps floor.
     - Ladder, built for its own gates, and Bench, not built yet. The
       ``ladder`` bench runs its line points on m4w16 at ff, where m5w4 has no
       model, and ``ladder_writer`` and ``ladder_model`` get their figures
       there (``doc/ladder.rst``). The bench at ff stands on the pending list
       until it exists.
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
