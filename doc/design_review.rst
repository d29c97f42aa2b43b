.. ------------------------------------------------------------------
.. design_review.rst   design review findings and their coverage
.. ------------------------------------------------------------------

==========================
pesad design review record
==========================

1 Scope
=======

Two readings of the pesad plan came before the build. The first gave twelve findings (R1 to R12), and the second gave four more cases (S1 to S4). An independent later reading of the changes made after the first build gave five more findings (T1 to T5). A review of the change to one edge a transient gave two more (H1 and H2), and a random draw of effort points at a later review gave one more (D1). Fitting the effort model on all nine written cells gave two more (E1 and E2), and the inner-stage term that fixed E1 gave one more (E3). A third trial as a new user led to the step-count limit of the plan's review (W2), and the re-sized cells under names of their own to two more of its findings (W3 and W5). Building the mission corners and tt_100C_1v80 in CI took up two findings of the review of turn 4 and one of turn 5 (K2, W1), the kit study two more (K1, W4), the drive-strength steps the five findings of that part's review (L1 to L5), and the tables between grid points two more (B1 and B2). Each finding is listed below with the case that fails, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names the row of ``signoff/pending`` that holds it, and the rule that the part must follow is written into that row.

2 First reading
===============

The findings of the first reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A cache keyed on deck text alone returns old tables after the netlist is edited in place, so a re-sized cell or the planted fault is never seen.
     - high
     - Each deck carries the netlist text, and the key hashes the deck, the model files that its ``.lib`` section loads, the ngspice start-up settings, the ngspice version and the pesad version. ``--no-cache`` runs every job afresh.
     - ``tests/test_flow.py::test_netlist_edit_misses_cache``, ``test_cached_job_skips_ngspice``, ``tests/test_spice.py::test_model_change_changes_key``. The fault rerun under ``signoff run`` stands in pending row ``spec:fault_stack_length``.
   * - R2
     - The kit writes no ``when`` on timing groups, so a direct comparison of conditions fails or proves nothing.
     - high
     - The kit's condition is derived as the Boolean difference of its function, split by sense, and ANDed with the group's ``when`` where one is written.
     - ``pesad check`` in ``make models`` over the nine written cells against three of the kit's Liberty files (``reports/equivalence.md``). ``tests/test_equivalence_fault.py`` applies ``tests/faults/flip_condition.patch`` to a copy and requires the check to fail on a21oi_1 B1. ``tests/test_equivalence.py`` covers a function one minterm apart, a group with the wrong sense, a narrowing ``when`` and a garbled kit function.
   * - R3
     - A plane in slew cannot fit where the input is much slower than the output, and training points lie outside some arcs' load limits.
     - high
     - A slew-times-load term, a domain per arc and test points at the range corners.
     - ``pesad effort --pending signoff/pending`` in ``make models``, whose unseen-point gate fails CI on a miss that the pending list does not name with its measured error, runs for the nine written cells at tt_025C_1v80 (``reports/effort.md``). ``tests/test_effort.py`` refuses a point just outside the domain. The other corners stand in pending row ``spec:effort``. The three fits that missed there (finding E1) pass with the full model of section 10.2.
   * - R4
     - Fixed step loads exceed small cells' load limits and never reach large ones.
     - high
     - Step loads at h = 2, 4 and 8 of the larger size, within every member's limit.
     - Not built. Pending row ``spec:steps``.
   * - R5
     - Fingers written with drain and source swapped are not merged, so npar of buf_8 and o2bb2ai_2 comes out too high.
     - medium
     - Fingers share a gate and an unordered pair of channel nets.
     - ``tests/test_stacks.py::test_fingers_in_both_orders``, ``test_buf_8_output_fingers``, ``test_driving_stage_counts`` (nine cells, kit and extracted netlists).
   * - R6
     - One job per deck kind loads the models 45 times a corner and overruns CI.
     - high
     - One job per cell, corner and phase.
     - ``reports/cost.md``, which gives the measured seconds per load, transient and job and the wall time of ``.ci/run``.
   * - R7
     - A window taken from the first grid point is wrong by orders of magnitude at large loads.
     - high
     - Windows come from probes at two loads and two slews per output, interpolated, with 4 times the prediction after the ramp.
     - ``tests/test_flow.py::test_window_prediction`` (inv_1 at tt_025C_1v80 in ngspice, within a factor of 4 at the largest slew and load), ``tests/test_tables.py`` for the interpolation.
   * - R8
     - Distributed jobs named client-side files and the executor comparison read a shared cache.
     - medium
     - Self-contained jobs whose decks carry the netlist. The comparison runs with the cache off.
     - The decks carry the netlist now. The Dask executor is not built: pending row ``spec:scale_out``.
   * - R9
     - A locked pending list cannot take a miss found after a part was built.
     - high
     - Only the limits file is locked.
     - The lock check of ``signoff run`` in CI.
   * - R10
     - The second source for the effort figures used the same deck, so swapped edge labels pass.
     - medium
     - The effort model of a21oi_1 A1 is compared per edge with the Liberty delay and with a plain deck at a point where the slew term is large, and the rise effort must exceed the fall effort.
     - ``tests/test_effort_sources.py::test_a21oi_a1_model_against_arcs_deck`` runs arcs.sp at s_ref and h = 4 per edge, where the slew term is zero. ``test_a21oi_a1_slew_term_against_direct_run`` runs a plain deck at 1.8 s_ref and h = 3, which is no training or test point, and requires the model within 5 % or 2 ps per edge and the eta term above twice that bound, so a doubled eta or one of the wrong sign fails. ``test_a21oi_a1_rise_effort_above_fall`` compares the two g. ``tests/test_effort_fault.py`` applies ``tests/faults/swap_effort_edges.patch`` to a copy and requires these three and ``test_inverter_g_per_edge`` to fail.
   * - R11
     - tau was defined with units of ps fF.
     - low
     - tau is the slope of delay against h.
     - ``tests/test_effort_sources.py::test_tau_hand_slope`` works the slope from two plain inv_1 decks at s_ref, h = 2 and h = 8, and requires it within 5 % of tau.
   * - R12
     - The load limit probes were left out of the budget.
     - low
     - Counted in the budget.
     - ``reports/cost.md`` gives the probe phase seconds per cell.

3 Second reading
================

The cases of the second reading were found in the plan text, and each was checked against what is built. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - CI was to skip the anchor corners to stay under a 45 minute cap, yet the kit medians there are accuracy gates that may never stand as pending, and ``signoff run`` must run whole.
     - high
     - CI builds all five corners, and the bound is the 60 minutes that CI has on 2 cores, not 45. Simulation cost is cut, with accuracy measured again, until the whole of ``.ci/run`` fits.
     - The corners are not built yet, so their ``present`` rows stay pending with this rule in their reason. ``reports/cost.md`` gives the measured cost on which the cut is planned.
   * - S2
     - In fa_1 the inner stages' energy is counted in both outputs' tables, and the side output's 5 fF is counted as internal energy.
     - medium
     - Subtract C VDD squared for every output that rises, and share the rest among the outputs that switch, so that the tables add up to the cell's energy for that edge. A test checks that sum on fa_1.
     - ``tests/test_energy.py`` compares the shared tables of one fa_1 point where SUM switches alone and one where SUM and COUT both switch with the direct integral of each transient, and requires the two tables of the shared edge to add up to the cell's energy for that edge.
   * - S3
     - Storing tau at half its value doubles the fitted g and p and leaves every delay check passing.
     - medium
     - Compare tau with a slope worked from two direct inv_1 runs at s_ref, and require the mean of inv_1's fitted rise and fall g to be 1 within a few percent. The bound was later set by T2. Each edge's fitted g is also compared with that edge's slope from the same runs over tau, because a mean over both edges does not change when the edges are swapped.
     - ``tests/test_effort_sources.py::test_tau_hand_slope``, and ``test_inverter_g_per_edge``, which requires each edge's slope over tau within 5 % of its fitted g. ``pesad effort`` refuses a corner whose inv_1 mean g lies outside 0.8 to 1.25.
   * - S4
     - A wider unseen-point bound of 10 % or 4 ps for a class of arcs would publish a fit that misses 5 % or 2 ps.
     - high
     - No wider bound. Every arc, state and edge keeps 5 % or 2 ps, and a fit that misses is left out and listed with its error.
     - ``pesad effort`` applies the one bound to every arc state and edge, and ``tests/test_effort_fit.py::test_unseen_bound`` has a test point just past 5 % and one just past 2 ps. The cells not fitted yet stand in pending row ``spec:effort``.

4 Later reading
===============

The changes made after the first build were read once more in an independent reading, which had the requirements, the plan and the measured cost figures. The changes read were the time step rule, the reduced model includes, ``alter``, the jobs per arc state, the curvature refinement, the bounds on tau, aborted runs and stale outputs, and the budgets. The findings of that reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The budget of 900 s per corner rested on no measurement. The old step was already 2 ps on six of the eight grid slews, and a ceiling of 5 ps alone gains at most about 3.7 times. That leaves 1460 to 1810 s per corner before effort points and refinement, and 61 to 75 minutes for five corners on 2 workers. The probe had no predicted transition for the new step rule, and a job bound of one eighth of the cell could not hold for cells with a single state.
     - high
     - The time step is set by truncation-error control with a charge tolerance scaled to the cell, which measured 8.5 times (a21oi_1) and 4.8 times (fa_1) fewer transient seconds on whole states within the convergence bound. With the reduced model includes and one job per output and arc state, the nine cells come near 900 s a corner. The probe uses the same settings, and effort points and refinement count in the budget. The largest job is bounded at 2 % of the five-corner total. A miss is recorded and the next design step is chosen from it (architecture, sections 8.3, 8.4 and 16).
     - ``reports/convergence.md`` (``pesad converge`` on a21oi_1, fa_1 and buf_8) chose a step ceiling of 20 ps, reltol 5e-5, trtol 1 and chgtol 5e-19 C per um2 of gate area, with every change within its bound. ``reports/cost.md``, from the clean-clone CI runs of 8a7e6f6, gives the nine cells as 442 to 454 s of one core a corner at the four CI corners, probe, grid, refinement and effort model included, and .ci/run as 579 s with 8 workers and 1594 s with 2 workers on two cores, every line met. The clean-clone CI runs of 20bf6d9 and b4b200f on an earlier host, whose jobs ran about 4 times slower, gave 1752 to 1901 s a corner, 2202 s and 5396 s, so pending row ``spec:budget`` stays open with both sets of figures. The largest job is fa_1's probe, about 1.1 % of the four-corner total.
   * - T2
     - A bound of 3 % on the mean fitted g of inv_1 fails a correct build. The domain drops the fall points of inv_1 at h = 1 and 2 at s_ref, and the inv_1 tables of the kit then give a mean g of 0.969 at tt and 0.964 at ff_n40C_1v95.
     - medium
     - tau is taken from the same in-domain points as the fit. The slope worked by hand from two direct inv_1 runs must lie within 5 % of tau, and the mean g must lie between 0.8 and 1.25, which still catches a factor of 2 (architecture, sections 10.1 and 11.3).
     - ``tests/test_effort_sources.py::test_tau_hand_slope`` and ``test_inverter_g_per_edge``, and the bound in ``pesad effort``, with its cases just past 0.8 and 1.25 in ``tests/test_effort.py::test_inverter_g``.
   * - T3
     - The plan still set the sources with ``alterparam``, which ngspice applies only after a ``reset``. With ``alter`` and no ``reset``, every slew row after the first would rerun the 10 ps ramp, and every check would pass on eight identical rows.
     - medium
     - Each source is set as a whole PWL vector with ``alter``. Each point measures the 20 % to 80 % time of its input and fails its job when that time is more than 1 % off the slew asked for (architecture, section 8.2).
     - ``tests/test_stimulus.py`` runs inv_1 decks whose ramp is 1.2 % long and 1.2 % short, and one whose point lost its ``alter`` and kept the earlier 200 ps ramp, and requires each job to fail; 0.8 % off passes. ``tests/test_spice.py`` holds the cases just inside and past 1 % in both directions. ``tests/test_stimulus.py::test_same_values_as_reset_deck`` runs two a21oi_1 arc states at two slews and one pin capacitance point with ``alter`` and with the ``reset`` deck, at the default chgtol (3.7125e-19 C) and at 3.712e-19 C, and requires all 26 printed values to be identical at both. They are. Before deck numbers carried sixteen digits, the two decks agreed at 3.713e-19 C by chance only. ngspice's netlist parser holds ``1.800000e+00`` one bit below 1.8, while the reset deck's parameters held the nearest value, and the supply one bit apart moved the later time steps. Three values then differed in the seventh digit, by at most 2.96e-6 of their value at 3.7125e-19 C and 1.97e-6 at 3.712e-19 C, and a sweep of the alter and reset decks over 31 chgtol values from 3.700e-19 to 3.730e-19 C agreed at two of them. The same deck moved up to 5.2e-4 of a value between 3.712e-19 and 3.713e-19 C, so the disagreement was about a hundred times below the deck's own step noise.
   * - T4
     - When a cell failed at one corner, the removal of its outputs deleted its Verilog model, which signoff reads at every corner. A cell that was correct at tt then failed there on a missing file.
     - medium
     - A failure at one corner removes the entries of that corner only. The Verilog model is removed only when the cell is written at no corner (architecture, section 14).
     - ``tests/test_characterise.py::test_cell_fails_at_one_of_two_corners``.
   * - T5
     - The SUM output of fa_1 switches alone when B equals CIN and together with COUT otherwise. One internal_power table per related pin with no ``when`` is then wrong for one of the two states by the difference between the shares.
     - medium-low
     - internal_power is written per related pin and sense with the ``when`` of that group, and OpenSTA must read it with no warning (architecture, section 8.3).
     - ``tests/test_energy.py`` (the same two fa_1 points against their direct integrals, and the tables per arc group with their ``when``) and ``tests/test_liberty.py::test_opensta_reads_library``, which reads two internal_power groups of one related pin with different ``when`` and requires no warning from OpenSTA.

5 Review of the single-edge change
==================================

A random check of the committed tables against plain ngspice decks found that the second edge of each point started from the inner nodes that the first edge left behind. The plan was changed to one edge a transient, started from the operating point of the arc state, and read once more by a reviewer who had no part in the change. The findings of that reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - One transient ramped the related pin up and then down, so the second edge started from the inner nodes that the first left. The committed sample gave a21oi_1 A1 to Y rise at 358.4 ps and 1.0 fF as 196.3 ps and 92.9 ps against 205.0 ps and 88.1 ps from the operating point (-4.3 % and +5.5 %), at a point that signoff does not sample. Over all 512 entries of inv_1 and a21oi_1, the four groups that the second edge builds reached -6.40 % and +7.78 %.
     - high
     - Every transient of the probe and main phases makes one edge of the related pin and starts from the operating point of its state, so both edges of a point are two transients. The windows, the energy integral, its leakage term and the C VDD squared term follow the single edge, and pin capacitance and the window probes follow the same rule (architecture, section 8.3).
     - ``tests/test_operating_point.py::test_main_deck_agrees_with_effort_deck`` runs the main deck and the effort deck for a21oi_1 A1 to Y rise (A2=1, B1=0) at 358.4 ps and 1.0115 fF and at h = 4 and s_ref, and requires delay and transition within 1 %. ``tests/test_operating_point_fault.py`` applies ``tests/faults/two_edge_transient.patch``, which puts the falling edge back after the rising one in one transient, to a copy and requires that test to fail.
   * - H2
     - The leakage part of the probe sets gmin to 1e-15 and relied on a later ``reset`` to restore it. With ``alter`` and no ``reset``, every later probe transient would start at gmin 1e-15, and a21oi_1's floating pull-up node would start at 0.398 V instead of 0.489 V.
     - low
     - A deck part that changes an option restores it itself: the leakage part sets gmin back to 1e-12 at its end (architecture, section 8.4).
     - ``tests/test_operating_point.py::test_transients_after_leakage_part_match_fresh_process`` runs the pin capacitance and quiet-edge energy parts of a21oi_1's probe after the leakage part and alone, in a fresh process, and requires identical printed values.

6 Review of the effort domain
=============================

A random draw of effort points against plain ngspice decks of the extracted netlists found a point that the written domain of a fit claimed to cover and that missed the unseen-point bound. The finding is listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The domain written beside each effort fit was the box of the kept points' h and s ranges, and the kept set is not a box. inv_1 fall was written as h 2 to 12 and s 42.07 to 168.3 ps, while at h = 3.92 and s = 153.7 ps the input is slower than twice the output transition (67.0 ps). There the model gave 97.77 ps against 92.83 ps from a plain deck, +5.32 % and beyond the bound, at a point that a reader of the written domain would take as covered.
     - medium
     - The written domain is a box whose sides pass through kept points, which holds no refused point and whose four corners are kept points. Of the qualifying boxes the one holding the most kept training and test points is written. A corner where no point lies is run as a domain corner point in a further pass of the same pool, at most 4 passes, and a corner that the rule refuses rules out every box around it. Every domain corner point and every training point at a corner of the box is held to the same 5 % or 2 ps bound as the test points, and a fit whose box is not closed misses (architecture, section 10.2).
     - ``tests/test_effort.py::test_domain_excludes_corner_past_rule`` feeds stand-in values shaped like inv_1's fall edge, whose kept points span h 2 to 12 and s 0.5 to 2 s_ref, and requires the written box to exclude the corner at h = 2 and 2 s_ref and the point at h = 3.92 and 153.7 ps. ``test_domain_binding_corner`` puts the first box's binding corner just inside and just past the rule, ``test_domain_pass_limit`` stops one pass short of closing, ``test_largest_box_holds_most_points`` and ``test_equal_boxes_take_smaller_h_min`` give the candidates in both orders, ``tests/test_effort_fit.py::test_training_points_at_box_corners_apart`` and ``test_unseen_counts_domain_corner_points`` and ``tests/test_effort.py::test_domain_corner_points_checked`` hold the corners to the bound, ``test_domain_corner_values_missing_or_garbled``, ``test_domain_corner_not_run_fails`` and ``test_failed_domain_pass_writes_no_report`` fail on a missing, garbled or failed corner, and ``test_damaged_result`` covers the written domain columns. ``pesad effort`` on the nine written cells at tt_025C_1v80 (``reports/effort.md``) writes inv_1 fall as h 3 to 12 and s 42.06 to 84.12 ps, after 376 domain corner points in 4 corner passes over all cells.

7 Effort model on the nine cells
================================

The effort model was fitted on every arc state and output edge of the nine written cells at tt_025C_1v80, 102 fits, and two cases that the first two cells did not show came up. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - fa_1's COUT is an inverter driven by the inner node a_76_199, whose rise through the carry stage's series pull-up takes about 350 ps. COUT's fall delay then bends below a line in h: on B to COUT with A=1 and CIN=0 at s_ref it rises 47 ps per unit of h between h = 1 and 2 and 24 ps between 8 and 12. The line fitted over the training loads h = 1 to 8 overshoots the test points at h = 12, by +5.4 % (B, A=1 CIN=0), +5.0 % (CIN, A=0 B=1) and +5.8 % (CIN, A=1 B=0), beyond the 5 % bound. Until the fix below the three fits were left out of the effort report and stood in ``signoff/pending`` by name with their errors.
     - medium
     - An arc whose output stage is driven by an inner node gets a second fit on the same kept training points, the full model with lambda / (h + h0), where h0 comes from the arc's own output transition at s_ref written as a line a (h + h0). The gate judges the full model, and the bound stays the same for every class of arc (architecture, section 10.2). The three fits pass at +0.41 % (B, A=1 CIN=0), +0.39 % (CIN, A=0 B=1) and +0.53 % (CIN, A=1 B=0), and their rows left ``signoff/pending``. Of the 56 fits through an inner stage, 55 fit lambda, and no fit of the 102 has a larger error over its unseen points and training points at box corners than it had with the straight line alone.
     - ``pesad effort --pending signoff/pending`` on the nine cells at tt_025C_1v80 (``reports/effort.md``, 102 of 102 passing). ``tests/test_effort_sources.py::test_carry_model_against_direct_run`` and ``test_carry_offset_against_two_direct_runs`` (finding E3). The pending coupling that held the misses stays covered by ``tests/test_effort.py::test_unlisted_miss_fails_with_its_row``, ``test_listed_miss_with_another_figure_fails``, ``test_stale_row_fails`` and ``test_listed_miss_passes_the_run``.
   * - E2
     - buf_8's output is so fast that its fall edge keeps s_ref only at h = 8 and no training point at 2 s_ref, because the input is slower than twice the output transition there. The kept training points fix g, p and eta but not kappa, so the fit of all four failed with no figure to report.
     - low
     - Where the kept training points fix g, p and eta but not kappa, kappa is held at 0 and the fit carries a note, and the unseen points judge it like any other. buf_8 fall then passes with its written domain h 4 to 12 and s 42.06 to 63.09 ps.
     - ``tests/test_effort_fit.py::test_fit_holds_kappa_where_one_load_meets_s_ref`` (one slew away from s_ref holds kappa, two fix it), ``test_fit_with_kappa_held_keeps_the_error`` (a slew-load term that the points cannot see shows at an unseen point beyond the bound), ``test_fit_single_slew_fails``.
   * - E3
     - With lambda / (h + h0) fitted together with g, p, eta and kappa, fa_1 B to COUT fall (A = 1, CIN = 0) takes h0 = 2.81 and lambda = -467 ps, and g falls from 2.52 to 1.69 while p rises from 30.2 to 39.7. tau (g h + p) alone is then +29.7 % at h = 1, so a sizer or the scaling of section 12 that reads g and p would be wrong. The report's unseen error also held the training points at the corners of the written domain, which the fit has seen.
     - medium
     - Two fits on the same kept points: the straight-line fit, whose g, p, eta and kappa a sizer reads, and the full model, which the gate judges. Both are written in ``build/effort/CORNER.csv`` and the report with lambda and h0, the full model's unseen error and beside it the straight line's worst error over the same points. lambda is held at 0 with a note where h0 is not positive, where fewer than two loads at s_ref are kept or where fewer than three loads fix it, and the two fits are then the same (buf_8 fall, with s_ref kept at h = 8 only). The unseen error is taken over test and domain corner points only, and the training points at a corner of the box are held to the same bound and reported apart (architecture, sections 10.2 and 11.3).
     - ``tests/test_effort_sources.py`` runs the points of fa_1 B to COUT (A = 1, CIN = 0) as ``pesad effort`` does: the full model at h = 10 and s_ref lies 0.19 % from a plain deck of the extracted netlist (``tests/cases/effort/fa_direct.sp``) against a 1 % tolerance, which half the lambda term exceeds twice over, and h0 (2.81) lies 8 % from the line through the deck's COUT fall transitions at h = 2 and 8 (3.05) against 15 %. The tests failed on copies with lambda doubled, halved and of the wrong sign. ``test_carry_straight_fit_has_lambda_held`` and ``tests/test_effort_fit.py::test_straight_fit_of_inner_arc_is_the_fit_with_lambda_held`` hold the straight line to a least-squares fit made with numpy. ``test_lambda_held_where_h0_not_positive``, ``test_lambda_held_where_h0_has_one_load`` and ``test_lambda_held_where_points_do_not_fix_it`` put each limit just past and just inside, and ``test_training_points_at_box_corners_apart`` holds those points to the bound.

8 Step count of a transient
===========================

A third trial of pesad as a new user accepted a grid whose slew and transition ranges ran away (``points = 16``, ``slew_max_ns = 1e6``, ``max_transition_ns = 1e3``), and inv_1's probe ran for 74 s with no progress until it was stopped. The plan's review had found why a limit on the count of steps could not work as first written. The finding is listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W2
     - The step-count row could not run before any simulation, because a transient's window comes from the probe's predictions, and window over the minimum step never stops a run.
     - medium-high
     - The count is the transient's stop time over the step ceiling, checked as each transient is planned, so before its deck runs: the probe's from the configured grid, the main and effort transients from the probe's predictions. A transient beyond 20000 is refused with the corner, cell, measure key and count, and exit 2. The longest transient of the default grid at tt_025C_1v80 runs 859 (fa_1 SUM, CI run of main at 769080a) (architecture, section 14).
     - ``tests/test_plan.py::test_step_limit`` puts the longest transient of a probe deck and of a main deck just past and just inside the limit, and ``test_runaway_slew_stops_before_any_simulation`` runs the trial's grid through ``pesad characterise``, which stops with exit 2 before the stand-in ngspice runs anything.

9 Re-sized cells
================

A copy of o22ai_1 with every width doubled, saved under a name of its own, simulated for 69 s and then failed for want of a LEF macro, and ``pesad check`` refused it by name. Re-sized cells now have a ``[cell.NAME]`` table with their ``from`` cell, their area and, where needed, a map of their ports (architecture, section 2). Two findings of the plan's review bear on the design, and they are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W3
     - A re-sized cell whose ports are renamed (IN1, IN2, IN3, OUT from a21oi_1) shares no variable with its ``from`` cell, so the equivalence check reports three extra and three missing groups.
     - medium
     - Ports are matched to the ``from`` cell by name, else by position on the ``.subckt`` line, else by the ``ports`` table of the configuration, and a cell whose ports do not all match is refused before simulation. ``pesad check`` compares the re-sized cell with the ``from`` cell's group seen under the re-sized cell's port names (architecture, section 2).
     - ``tests/test_resize.py::test_renamed_ports_match_by_position`` and ``test_renamed_copy_checks_against_its_kit_cell`` (0 differences, the report naming the ``from`` cell), ``test_port_map_from_the_configuration`` (a map that leaves one port out is refused) and ``test_port_too_many_refused``.
   * - W5
     - A copy of inv_1 whose nfet carries ``m=2`` has the kit's width, length and finger count, so it would not count as re-sized and would get the kit's area for a device twice as wide.
     - low
     - Devices are merged by kind, gate and channel nets, with the kit's ``#`` net suffix dropped, and compared with the kit netlist of the same name by width times fingers times ``m`` and by length. A cell that differs is re-sized and refused without an area (architecture, section 2).
     - ``tests/test_resize.py::test_changed_device_needs_an_area`` refuses a21oi_1 with one width 5 nm off, with ``m=2`` on one device and with one length doubled, and accepts each with an area; ``test_kit_copy_is_not_resized`` keeps the kit's own netlist as it is. The nine extracted cells of ``pesad.toml`` match their kit netlists and count as not re-sized in every CI run.


10 Corners in CI
================

The nine written cells are built at tt_025C_1v80, tt_100C_1v80, ss_125C_1v60 and ff_n55C_1v95 in every CI run, with the effort model and the curvature refinement at each, and signoff judges all four (architecture, sections 7, 9.1 and 16); the two kit corners are built by the kit study outside CI. The findings that this build answers are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K2
     - ngspice printed a leakage value after "gmin stepping failed" and "source stepping failed" at ff_n40C_1v95, and pesad took it: o2bb2ai_2 A1_N&A2_N&B1&B2 1805 pW against 60.6 pW in signoff's run, mux2i_4 !A0&A1&!S and xnor2_1 A&B likewise. At ff_n55C_1v95 a21oi_1 A1&A2&B1 failed the same way (9.706 pW against 9.448 pW once found). After such a point ngspice keeps the transient op's solution for the analyses that follow, so the states after it in the same deck changed too (o2bb2ai_2 at ff_n55C_1v95 with KLU: one state 3.08e-13 W against 5.10e-14 W).
     - high
     - Any log that reports an operating point not found (source stepping failed, a transient op started or failed, an operating point not simulated) fails its job (architecture, section 14). The probe's rerun loosens the Newton tolerance of the leakage points alone from the step control's reltol of 5e-5 to ngspice's default of 1e-3 and restores it after them, and the first run's deck is unchanged, so a state that converged keeps its value to the digit. Other remedies were measured on the leakage part of the nine cells at five corners and rejected: KLU, ``.nodeset``, ``vntol`` up to 1 mV, ``rshunt``, ``itl1``, ``pivtol`` and ``pivrel``, and a DC sweep of the supply each left a state without a point, and reltol 3e-4 left two. With reltol 1e-3 every state of the nine cells was found at tt_025C_1v80, tt_100C_1v80, ss_125C_1v60, ff_n55C_1v95 and ff_n40C_1v95, within 0.34 % of the tight value where both found one, except mux2i_4 A0&!A1&S at ff_n40C_1v95, where the loosened value lies 3.7 % from both the tight one and the one at reltol 3e-4. A probe whose first run finds every point keeps the tight values, so only a rerun carries such an error.
     - ``tests/test_failed_op.py``: each message fails the output and stepping that converged passes; a probe without a point is rerun with the loosened tolerance, and twice leaves the cell out naming the log; a21oi_1 at ff_n55C_1v95 with ngspice fails with the tight tolerance and is found with the loosened one, within 0.5 % on the other seven states. signoff's leakage check at the four corners of every CI run.
   * - W1
     - The budgets did not close: six corners with the effort points scaled like the grid cost about 10.1 ks of one core, so ``.ci/run`` came to 32 to 35 minutes on 8 workers against a 30-minute line and 92 to 97 minutes on 2 workers against 60, and the 900 s line was derived before effort and refinement although it counts them.
     - high
     - The two kit corners whose median misses are not built in CI; they stand in signoff/pending with the median of the trial at 34dcd74. reports/cost.md gives the seconds per cell and corner and the wall time of ``.ci/run`` with 8 and with 2 workers, each run named, and the budget row of signoff/pending carries the figures where a line is missed. The 2-worker line is a goal, not the CI limit (architecture, section 16).
     - reports/cost.md, from the clean-clone CI runs that it names.
   * - K1
     - The plan took the kit's ss_100C_1v60 and ff_n40C_1v95 tables as anchors that a correct build meets within the 10 % median. The trial gave 14.59 % and 19.13 % while signoff's own direct runs agreed with the tables, and inv_1 at one kit grid point missed the kit by up to 29.6 % with either model set.
     - high
     - A kit corner whose median misses is left out of the written library and listed as not present with its measured median; ``make kit-study`` builds both kit corners outside CI, with the combined models and with libs.tech/ngspice, and reports/kit.md compares them per arc with tt_025C_1v80 and tt_100C_1v80 from CI's run (architecture, section 7).
     - signoff's reference check at tt_025C_1v80 and tt_100C_1v80 in every CI run (6.43 % and 5.56 % in the clean-clone CI run of 20bf6d9); reports/kit.md from the study, whose builds were made with the code of 7dec274: at ss_100C_1v60 and ff_n40C_1v95 the combined models give medians of 14.08 % and 17.85 % (signed -13.0 % and +14.9 %), the libs.tech/ngspice models 6.62 % and 9.87 % (signed -2.6 % and -5.7 %), so the kit's ss and ff tables follow the other model set. A written corner may use only the combined set that signoff simulates with, so both stay out with those figures.
   * - W4
     - A kit corner left out of the written library has no ``lib``, so signoff's reference check never ran on it and the listed median stayed the trial's figure.
     - medium
     - ``make kit-study`` runs signoff with configurations of its own (``signoff/kit-study.toml`` with ``--only reference,arcs``, ``signoff/kit-study-ngspice.toml`` with ``--only reference``), and the pending rows of the two kit corners quote the median of the study that reports/kit.md names.
     - reports/kit.md; the study's arcs check passed 632 of 632 items at the two kit corners, so the method holds there against signoff's own simulation while the kit's tables differ.
   * - B1
     - Where two states tie in delay, the slowest state's transition jumps (fa_1 A to SUM rise, 7.5 % off between points).
     - high
     - The transition table takes the largest transition over the group's states.
     - ``tests/test_between_points.py``.
   * - B2
     - mux2i_4 A0 and A1 to Y fall at ff_n55C_1v95 missed between loads, -2.16 ps against 2 ps, beyond the two-point refinement cap.
     - medium
     - Grid cells whose summed estimate exceeds the bound get points beyond the cap.
     - ``tests/test_between_points.py``, ``tests/test_refine.py``.


11 Drive strengths and the LP-paper fit
=======================================

The review of the drive-strength steps and the LP-paper fit (architecture, section 12) gave the findings in the table below. Each is answered by the sweep as built and by the test or run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The LP-paper fit had no points: each member ran only its own pairs' loads, so no load was run on all three sizes of a21oi, and the two ends of inv shared none.
     - high
     - One family load set, 1/8, 1/4, 1/2 and 1 times the smallest member's load limit, run by every member.
     - reports/lp_fit.md lists the family set of each family; ``tests/test_steps.py::test_lp_fit_at_one_load_by_hand`` refits one point of the three a21oi sizes by the closed form and with numpy.
   * - L2
     - Pair loads of 2, 4 and 8 times the larger member's input capacitance stop before the larger size pays off (fa_2 and fa_4 both have 7.70 fF on A).
     - high
     - Pair loads of 1/8, 1/4, 1/2 and 1 times the smaller member's load limit, each capped at both members' limits, and the load at which each delay step changes sign.
     - reports/steps.md gives the sign changes per pair and build/steps/CORNER.csv each one's load; ``test_loads_from_limits_and_capped`` caps a load just past a limit and ``test_sign_change_between_two_loads`` finds a change and none where the sign holds.
   * - L3
     - Scaling the written member's effort fit by input capacitance inverts the buf_1 to buf_2 step and predicts fa_2 and fa_4 equal, because the input stage does not grow with the output stage.
     - medium
     - Scale by the effective width of the stage that drives the output, in the state after the edge. Its conducting devices count, series widths as conductances and parallel branches added, because a21oi_2's two A1-A2 stacks conduct together; the weakest-path width of one branch made a21oi_2's fall prediction 35 % to 49 % slow.
     - ``test_scaled_prediction_of_buf_4_by_hand`` works one buf_4 prediction from buf_8's fit and widths counted from the extracted netlists (8 um and 4 um of pfet).
   * - L4
     - The scaled prediction was used outside the written member's fit range.
     - low
     - A point whose scaled h lies outside the written member's recorded domain, or whose fit missed, is not predicted and is counted as outside.
     - ``test_scaled_prediction_of_buf_4_by_hand`` reports a point past h_max as outside, and ``test_largest_in_either_order`` counts it.
   * - L5
     - -55 C steps and LP-fit figures carried no statement that they extrapolate the device models.
     - low
     - Every ff_n55C_1v95 steps and LP-fit report and each row of its CSV states it.
     - ``test_cold_corner_reports_say_they_extrapolate``.



12 The stack-length fault
=========================

The specification names one fault: a21oi_1 with the A2 nfet of its A1 and A2 series stack, the one at VGND, doubled in length from 0.15 um to 0.30 um (architecture, section 11.5). It is the ``[[fault]]`` entry ``double_stack_length`` of ``signoff/pesad.toml``, so every CI run applies it in a copy of the project and its build and requires the arcs check to fail on a21oi_1's A2 to Y fall at tt_025C_1v80. Its build step, ``tests/faults/double_stack_length.py``, is a netlist edit and never a switch in pesad; ``tests/test_fault_stack.py`` runs its edit on a copy of each netlist form (the kit's and the extracted one) and refuses a netlist with the device missing, with two candidates, with the device off the stack, or already at 0.30 um. ``make fault-report`` builds the same fault under build/fault and writes reports/fault.md, which names its run and gives, at each point of a21oi_1 that signoff's arcs check samples, the clean and the faulty table beside signoff's ngspice figure.
