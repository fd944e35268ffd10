=============
Design review
=============

The tables below hold every finding made against the escarp-bench design, each with its failing
case, its severity, the fix or the reason for none, and the test or run that covers it. A status of
"done" means the fix is built and its test is in the suite, "partly done" and "not built yet" name
the signoff/pending row that stands for the missing part until it is built, and "open" means that
no fix has been chosen yet. The figures in the failing cases of DR1 to DR19, and in the planned
fixes of DR12 to DR19, are those of the design review of the architecture, and every other figure
names the test, run or file it comes from.

Design review of the architecture
=================================

DR12 to DR19 come from its section "Change of §5 after the first tables", and none of them is built
yet. Their status says what the code already holds.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 20 18

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - DR1
     - The cache key hashed the rendered deck but not the files it includes. A Cm-dropped fault
       changes only the included ``.csm.sp``, so it would hit the clean cached result and pass.
     - high
     - ``escarp/cache.py`` ``expand`` and ``key`` hash the expanded deck. The code version is the
       bytes of the shared measurement modules plus the module of the job's own measure function
       (``escarp.jobs.job_code_version``). Decks name the netlist by a path relative to their run
       folder, so that a copied project hashes alike.
     - ``tests/test_cache.py``: one byte changed in a file reached through ``.lib`` and then
       ``.include`` is a miss, a change in ``.spiceinit``, in a ``file=`` file or in the code version
       is a miss, and a missing include fails. The same file tests the code version (one byte in a
       measurement module changes it, one in ``cli.py`` does not).
     - partly done. Done for NLDM, constraint, pin and power jobs. Playback runs (not cached) come
       with the CSM (``brief:csm:model-in-build``).
   * - DR2
     - ngspice 45 goes on past an aborted analysis or a failed measure and exits 0. A nested ``dc``
       that stops partway leaves a truncated table that would be cached for good.
     - high
     - ``escarp/ngspice.py`` ``check_run`` requires every sentinel ``ESCARP_END <id> <rows>`` once,
       with rows equal to the ``.dat`` and to N×M where given, and none of ``aborted``,
       ``failed!``, ``Timestep too small``, ``singular``, ``Error`` in the log.
     - ``tests/test_ngspice.py`` (an aborting tran and an aborting nested dc that exit 0 fail their
       job) and ``tests/test_jobrun.py`` (a failed job writes no cache entry).
     - done
   * - DR3
     - One process a cell and corner cannot meet the budget. dfxtp_1 needs about 540 transients
       (about 16 CPU-min) against the 400 and 3 CPU-min of the plan.
     - medium
     - NLDM jobs are one input slew each (one grid row, at most 9 transients) or one column of added
       points. Each constraint search (one pin, timing type and edge over its 3x3 grid, at most 85
       transients) and each pulse-width search is its own job. Pin and power figures are three jobs
       a cell.
     - The counts in ``reports/tt_027C_1v80.md``.
     - done. The per-cell total is still over the target (``brief:constraints:cost``).
   * - DR4
     - The dfrtp_4 drift fault characterises dfrtp_4 from scratch twice, about 70 min for one trial.
     - medium
     - dfrtp_4 and the drift-only job, in the next release.
     - None until dfrtp_4 is built.
     - not built yet (``brief:cell:sky130_fd_sc_hd__dfrtp_4``,
       ``brief:fault:dfrtp_4-pulldown-length``)
   * - DR5
     - The option matrix repeated the full characterisation for every option set, about 285 CPU-h.
     - medium
     - Option sets rerun only what drift compares.
     - None until the option matrix is built.
     - not built yet (``brief:drift:option-matrix``)
   * - DR6
     - Memory was taken from one transient. Each retained plot adds about 5.6 MB, so with -j equal
       to the core count and fault trials side by side 24 GiB is exceeded.
     - medium
     - Decks ``save`` only the related pin and the output and ``destroy all`` after each transient.
       Each job records its peak RSS (``os.wait4``), and ``escarp/jobs.py`` sets -j to
       min(cores, available memory ÷ recorded peak).
     - ``tests/test_ngspice.py`` and ``tests/test_jobrun.py`` check that a run records its peak
       RSS. The -j rule has no test.
     - partly done. Fault builds with -j 1 come with the first ``[[fault]]`` (``brief:fault:``
       rows).
   * - DR7
     - The plan committed rendered waveforms (a clkbuf_4 edge is about 8,000 PWL points), and a tt
       clkbuf_4 edge is wrong at ss and ff (0.2 V over the rail of a 1.60 V cell).
     - high
     - Recipes ``tests/cases/wave_*.toml`` (ramps, RC edges, clkbuf_4 far-end edges through a pi
       load, plateaus) are rendered per corner by ``escarp cases`` into the git-ignored
       ``tests/cases/<corner>/``, the clkbuf_4 edge from a transistor run at that corner.
     - ``tests/test_waveforms.py`` ``test_same_recipe_differs_at_ss``: every case hashes differently
       at ss_n40C_1v60, and the clkbuf 20–80% times are 1.4–1.8x those at tt.
     - done. The build plays every rendered case back against the transistors
       (escarp.build.csm_step, escarp.csm.bench); the cases now include ramps at the grid's slowest
       transition (2500 ps, 20-80 % 1.5 ns).
   * - DR8
     - dlclkp_2's GATE constraints have no CLK to x edge to push out, and its hold fall makes a runt
       GCLK pulse that a push-out criterion calls met. The push-out share is not in the shipped
       header but in the cells' setup and hold groups.
     - high
     - Each ``[[constraint]]`` and ``[[min_pulse_width]]`` in ``cells/*.toml`` names its criterion
       per edge (push-out, glitch, pulse, swing). ``escarp.kit.violation_delay_degrade_pct`` reads
       the push-out share from the cell's setup and hold groups of the shipped Liberty (10% for both
       cells) and fails if they disagree or lack it. The searches in
       ``escarp/nldm/constraints.py`` re-measure each step in Python against the verdict of ngspice.
     - ``tests/test_constraints.py``
     - partly done. The pulse criterion is a stricter stand-in (GCLK must stand until CLK falls)
       until the min pulse width of the output is measured
       (``brief:constraints:pulse-criterion-min-width``).
   * - DR9
     - Invariants judged at 1 nA fail on a correct model, because the DC solve resolves only about
       50 nA and a free least-squares surface ripples around zero. dfxtp_1's F1 at CLK low has three
       equilibria, and a ``dc`` sweep returns one.
     - high
     - ``escarp.csm.fit`` fits a quadratic-spline tensor surface, monotone in the driving voltage
       between the rails by Bezier-ordinate inequalities, with equilibria and Vds = 0 rail points as
       exact equalities (null space, then a non-negative least-squares dual). ``escarp.csm.dc``
       finds the three CLK-low zeros of Ix of dfxtp_1 at the transistor level and confirms the two
       stable ones by ``.nodeset`` ops. ``escarp.csm.invariants`` checks monotonicity above the
       solve floor, the zero contour within 1 mV and the current at each equilibrium.
       ``escarp.csm.transfer`` runs the checks on a written model's B-source text, between the
       rails on a grid four times finer than the tables, with the zero contour taken against a fresh
       DC transfer of the netlist where its gain is 1 or more. The build leaves out a model that
       misses one, and signoff holds dlclkp_2's to the spec rows ``csm_monotone``,
       ``csm_zero_contour`` and ``csm_equilibrium``.
     - ``tests/test_csm_fit.py``, ``tests/test_csm_invariants.py``, ``tests/test_csm_dc.py``,
       ``tests/test_csm_transfer.py`` (the stand-in's transfer against its hand solution),
       ``tests/test_build.py`` (a model just past an invariant is left out); the figures of
       dlclkp_2 in reports/tt_027C_1v80.md.
     - done for dlclkp_2, the one written model. dfxtp_1 has no model yet (C11), so its latch
       equilibria are not judged.
   * - DR10
     - Doubling L of the output pull-down of dfrtp_4 moves every arc ending at Q (CLK->Q fall
       +56 ps, CLK->x +26 ps), so constraints judged at x are not immune. The expected text of the
       fault matched either edge.
     - high
     - The drift report ranked by size and the dfrtp_4 fault.
     - None until the drift report is built.
     - not built yet (``brief:drift:report``, ``brief:fault:dfrtp_4-pulldown-length``)
   * - DR11
     - The Miller pass mark was circular. With Cm2 taken from the same charges the check is an
       identity, and a halved or doubled Cm in the playback passes.
     - high
     - Cm2 comes from the held-node charge runs (``escarp.csm.charge``), a different experiment from
       the forced complementary ramps.
     - The forced complementary-ramp case on the playback gives Q_M = ±7.2000 fC against
       2·Cm2·VDD = 7.2 fC on linear capacitors (``tests/test_csm_playback.py``).
     - partly done. The transistor side and the per-cell pass marks are not built yet
       (``brief:csm:miller-mark``). A probe outside the project on the CSM netlist of dlclkp_2 from
       the CI build of 35ace8e forced x and the output by complementary 100 ps ramps (gear, reltol
       1e-4): the magnitude of Q_M came out at 5.45 fC, against 2·Cm2·VDD of 5.68 fC (Q rise, Cm2 1.578 fF) and
       5.22 fC (Q fall, 1.450 fF), 0.23 fC past the 0.2 fC mark on each edge. By the plan, Cm2 then
       becomes charge-based, Q(Vx, Vout), rather than the bound growing.
   * - DR12
     - The master latch stays bistable, so rows of the F1 sweeps switched between −295 µA and 0 and
       needed nodesets carried from a transient.
     - high
     - The data-side node that feeds the stage before x (dfxtp_1: ``a_634_159#``) is held at its
       settled level of the arc and named in ``cells/<cell>.toml``. F1 then needs no nodesets.
     - ``tests/test_csm_dc.py``: F1 with and without the held net agrees within the solve floor away
       from the switching rows, for dlclkp_2 and dfxtp_1; a held net missing from the netlist, or
       settling far from a rail, fails.
     - done, except that the first tables job still sets nodesets beside the held net
       (``brief:csm:f1-nodesets``). ``csm_held`` names ``a_634_159#`` (dfxtp_1) and ``a_643_307#``
       (dlclkp_2); its level is read from the job's own transient. The build runs dfxtp_1's CLK-to-Q
       transient with the held net driven from D against the free cell over the training ramps and
       two loads (``escarp.csm.held``): the held cell is faster by one shift whose spread must fit the
       tau bound (reports/tt_027C_1v80.md).
   * - DR13
     - The clock inverters switch F1 within 8 mV, inside one 25 mV step. A monotone spline with
       25 mV knots missed F1 rise by 48.6% at (0.825 V, 1.8 V), on the path of every real edge, and
       0.1 V knots along x left 116 µA (38%) at the balance point of the slave.
     - high
     - The clock axis is refined where neighbouring points differ by more than a set share of
       max|I|, down to 1 mV, and the knots follow the table points. The x axis is 25 mV.
     - ``tests/test_csm_fit.py`` ``test_one_millivolt_step_fitted_within_its_bound`` (points within
       1 % of max|I| at the step, midpoint within 0.5 mV),
       ``test_warped_closed_form_against_the_evaluator``; ``tests/test_csm_dc.py`` refinement on
       made-up tables and on the stand-in.
     - done. A second job adds F1 rows where neighbours differ by more than 5 % of max|I|, halving
       down to 1 mV (dfxtp_1: 124 rows rise, 155 fall; dlclkp_2: none); the fit takes a knot at
       every row through a C1 warp of the clock axis.
   * - DR14
     - The dual NNLS of the fit did not finish F1 (89×89, 171 equalities) in 900 s. F2 missed by
       6.0% because zeros a few µV above the rail sit inside a knot interval. F1 fall reverses
       against the sense by up to 194.5 µA at the clock handover, a band that real edges never
       enter.
     - high
     - A sparse quadratic programme with a maintained solver, judged by the invariant checks at the
       solve floor. Zeros within the solve floor of a rail are held at the rail point. Points of a
       reversing band leave the least squares while the surface stays monotone through them, and
       the band, its count and the worst reversal of the table are recorded and reported. A fit
       takes at most 60 s CPU, and a time-out is a failure.
     - ``tests/test_csm_fit.py``: ``test_reversal_band_is_recorded``,
       ``test_zero_near_the_rail_on_a_steep_row_is_held_without_flattening`` (held: 8.9e-8 A worst
       residual against 1.6e-5 A unheld), ``test_solver_short_of_solved_fails``,
       ``test_fit_past_its_cpu_limit_fails``.
     - done for the fit (Clarabel, status Solved or fail, 60 s CPU or fail). A rail hold is kept
       only where it costs no residual: on dlclkp_2's F1 it cost 2.7 µA against 3.1e-8 A and was
       dropped. With Clarabel on one thread dfxtp_1's F1 fits finish within the limit and leave most
       of the table unexplained (``brief:csm:dfxtp_1-f1-residual``).
   * - DR15
     - A constant tau in front of a DC table cannot follow the clock path of dfxtp_1, because x
       leaves its rail 197 to 433 ps after CLK crosses 0.81 V as the ramp slows from 67 to 1500 ps.
       Q rise missed by +42.6 ps to −194.8 ps against bounds of 16 to 24 ps, and the dipping plateau
       ``plateau_p55dip10`` was 135.7 ps off.
     - high
     - A clock receiver stage with its own node where the clock path has buffers of its own
       (dfxtp_1: ``a_27_47#``, F0 with Cck and Cm0) drives F1, and tau covers the rest. The tau fit
       prints its spread over the training ramps and fails the model where the spread exceeds the
       bound.
     - Ramps of 67 to 1500 ps and the dipping plateau against a plain ramp, in the bench.
     - not built yet (``brief:csm:model-in-build``, ``brief:csm:bench-entry``).
       ``escarp/csm/model.py`` fits one tau an output edge as the mean over the training
       transitions of 40 and 250 ps and neither prints nor judges its spread. The playback has no
       receiver node. The bench holds ``plateau_p55dip10`` but no 67 ps or 1.5 ns ramp.
   * - DR16
     - Exact equilibria and a fit monotone through the reversing band cannot both hold. The middle
       equilibrium of the slave in F1 fall moves from Vx 0.784 V to 0.814 V, where kept rows read
       +67.8 µA and +102.2 µA, so the fit either misses by 28% or gains two spurious zeros and fails
       the 1 mV zero-contour check.
     - high
     - The equilibria stay exact. The monotone rows are lifted inside the band where the table of
       the cell itself reverses above the solve floor. The band is recorded in the CSM file and
       reported by the monotone invariant as an exception that stands on signoff/pending with its
       figures.
     - ``tests/test_csm_fit.py`` ``test_reversal_band_keeps_one_interior_zero_a_row`` on a latch
       table whose middle zero moves against the sense,
       ``test_one_point_against_the_sense_becomes_a_band``.
     - done in the fit: the band is recorded in the CSM file and in the fit report. The monotone
       invariant's exception on signoff/pending waits for the invariants in the build
       (``brief:csm:invariants``).
   * - DR17
     - With a 25 mV x axis (88×88 knot intervals) the sparse solver took 631 s (F1 rise) and 1975 s
       (F1 fall), 10 to 33 times the 60 s budget, and the fall fit held its zeros only to 25.5
       times the solve floor. DC 134.8 s plus three 60 s fits is already over 5 CPU-min.
     - medium
     - The equalities are substituted out of the coefficient vector, so the zeros hold to rounding
       at any solver tolerance. Knots along the driven axis go only where the table needs them. Fit
       and DC time are measured again on the refined grid before §9 of the architecture is
       restated.
     - The fit CPU and the residuals in and out of the band of every table, in the build's summary
       and the report.
     - done: equalities substituted out through a sparse pivot basis (zeros hold to 1e-14 A on
       dlclkp_2). dlclkp_2: F1 88 x 44 knots in 11.7 s, F2 44 x 22 in 1.1 s (on one thread, 2.8 s
       and 0.2 s); dfxtp_1's F1 in 49.2 s and 17.0 s but with residual shares of 77 % and 62 %
       (``brief:csm:dfxtp_1-f1-residual``).
   * - DR12 (addendum)
     - Holding ``a_634_159#`` shortens CLK->Q in a transient by 39.9 to 41.7 ps (Q rise) and 14.3
       to 14.7 ps (Q fall), which a DC comparison cannot see. The spread is at most 1.8 ps over
       ramps of 67 to 700 ps and loads of 2.2 to 75 fF, so tau absorbs it.
     - high
     - The test of DR12 becomes a transient.
     - The held and the free cell over the training ramps, with the spread within the bound.
     - done: ``escarp.csm.held`` runs dfxtp_1 with ``a_634_159#`` driven from D against the free
       cell on the training ramps (40 and 250 ps) into 5 and 50 fF. In the build of the CI run of
       59886f7 (reports/tt_027C_1v80.md) the held cell is 40.95 ps faster on Q rise with a 1.33 ps
       spread, and 14.60 ps on Q fall with 0.41 ps, against a bound of 16 ps.
   * - DR18
     - dlclkp_2 holds its delays within max(5%, 2 ps) only with Cx per edge (one Cx puts the fall
       delays at 67 and 110 ps 5.22% and 5.09% off). Even then the GCLK fall transition is 10.7 to
       13.5% slow, because the stack node of the NAND charges through x. A DC sweep with the latch
       left free lost its state through gmin stepping.
     - high
     - Capacitances per edge, at the bias and trajectory of the edge, and Q(V) per edge from
       held-node runs along the edge where a constant C misses. The latch output is held in every DC
       sweep (as in DR12), and the fit is held to about 0.5 µA near the switching point.
     - The transition rows of the bench on the fall edge. A synthetic stack-node case.
     - done, by another route than the plan's Q(V): the capacitance matrix of CLK, x and the
       output from small-signal AC at held-node points, per edge, in place of the constants (C5, C8).
       The transient charges per edge stay in the CSM file for comparison.
   * - DR19
     - With ``a_27_47#`` alone as the receiver node, Q fall on the 1.5 ns ramp missed by −25.5 ps
       (bound 24.05 ps), because clkp follows clkn by 92 to 157 ps. Folding both inverters into one
       table missed by up to 177 ps. Cm1 read on the side of x came out at −22.1 to +22.5 fF, against
       0.035 to 0.060 fF read on the clock side.
     - high
     - The clock buffers of dfxtp_1 become model stages, one node each (F0(CLK, clkn),
       F0'(clkn, clkp), Cclkn, Cclkp, Cnp), with F1 behind clkp. A Miller coupling is read on the
       side with no hidden stage between the ramped node and the measured source.
     - The 1.5 ns ramp and the dipping plateau of the bench. A coupling read from both sides on a
       linear-capacitor circuit agrees.
     - not built yet (``brief:csm:model-in-build``, ``brief:csm:bench-entry``). The playback has
       one node x behind a delayed CLK. ``escarp/csm/charge.py`` reads Cm1 both ways, and the model
       takes the value from the CLK ramp, read on the side of x. ``tests/test_csm_charge.py``
       ``test_standin_capacitances_within_1pct`` holds both readings within 1% of the capacitor on a
       stand-in of B-sources and linear capacitors.

Second review of the plan
=========================

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 20 18

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - Case 1
     - The architecture, §6, last paragraph, lets a measured reason widen the accuracy bound of a
       class to twice its value, so a model 8% off could ship with nothing listed.
     - high
     - No bound is ever widened. ``signoff/escarp.toml`` has no ``[models] wider``. ``escarp build``
       reads the arc bound from the locked ``escarp.limits.toml`` and leaves a cell whose
       between-point error misses it out of the written library, printing ``left out:`` with the
       measured error.
     - ``tests/test_config.py`` fails on a ``wider`` key in any signoff configuration.
       ``tests/test_build.py``
     - done
   * - Case 2
     - Constraint drift is checked only at the reference value ±1 ps (the architecture, §7 and
       §10). The re-check shows that a constraint moved, but the size of the move is never measured.
     - high
     - Where a re-check shows a move, the full search reruns from the reference value under the
       changed set and the measured difference is reported.
     - None until the drift report is built.
     - not built yet (``brief:drift:constraint-moves``)

Review of the first landing
===========================

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 20 18

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1
     - The review table is not in the required place.
     - low
     - The table moved from ``docs/review.md`` to ``doc/design_review.rst`` (this file), one table
       per review; README points here.
     - This file; ``README.md`` layout table.
     - done
   * - R2
     - No test covers what signoff checks, such as OpenSTA reading the written Liberty.
     - medium
     - The OpenSTA tests of ``tests/test_liberty.py`` (``test_sta_reads_written_library``,
       ``test_sta_warning_is_seen``, ``test_built_libraries_read_by_sta``) are deleted, because
       reading the Liberty is the ``liberty`` check of signoff. The liberty-parser tests of the
       writer stay.
     - ``tests/test_liberty.py`` (liberty-parser only); ``signoff run signoff/escarp.toml``.
     - done
   * - R3
     - Strict xfails are not listed on signoff/pending.
     - medium
     - Every strict xfail stands on signoff/pending as ``brief:xfail:<node id>`` with its measured
       miss. ``escarp pending --root .`` (run by ``make test``) scans ``tests/test_*.py`` and fails
       on a strict xfail missing from the list or a listed one that is gone. The stand-in zero test
       of ``tests/test_csm_dc.py`` is split, so the zero counts, the fall edge and the hold row run
       on their own; the split showed that the fall edge (2.78e-9 V) and the rise hold row (1.14e-9
       V) miss the 1e-9 V bound as well, and both are listed.
     - ``tests/test_pending.py`` (``test_unlisted_xfail_fails``,
       ``test_listed_xfail_that_is_gone_fails``, ``test_project_xfails_all_listed``, a garbled test
       file and a case without a plain id fail); ``tests/test_csm_dc.py``
       ``test_standin_zero_counts``, ``test_standin_zeros_at_hand_solution``,
       ``test_standin_hold_row_at_hand_solution``.
     - done
   * - R4
     - The limits ``FAST_S``, ``AGREE_V`` and ``AXIS_TOL_V`` are not tested just past their values.
     - medium
     - Each limit gets a case at 0.99 and 1.01 of its value (``FAST_S`` at 49.9 ps and 50.1 ps of
       the header's slew span). The nodeset agreement moved into ``escarp.csm.dc.nodeset_agreement``
       so that it can be tested without a run.
     - ``tests/test_csm_bench.py`` ``test_fast_edge_limit_just_past``; ``tests/test_csm_dc.py``
       ``test_table_axis_tolerance_just_past``, ``test_nodeset_agreement_just_past`` (both signs),
       ``test_nodeset_agreement_takes_the_nearest_zero_in_either_order``.
     - done
   * - R5
     - A missing report section or missing CSM ``training_hashes`` passes silently.
     - high
     - ``escarp/report.py`` fails with the cell and the section named when ``constraints``, ``pins``
       or a part of them is missing, and with the entry named for any other missing key. The CSM
       bench refuses a CSM file whose provenance has no ``training_hashes`` (or an empty set) before
       it renders any case.
     - ``tests/test_report.py`` ``test_render_missing_section_fails``,
       ``test_write_missing_entry_fails``, ``test_render_whole_summary``;
       ``tests/test_csm_bench.py`` ``test_bench_needs_training_hashes``.
     - done
   * - R6
     - The CSM bench takes VDD and corner from the environment of signoff but process and
       temperature from the change set, so its header and thresholds can belong to another corner.
     - high
     - ``escarp.csm.bench.corner_of`` takes the corner whole: all four of ``SIGNOFF_CORNER``,
       ``_PROCESS``, ``_VDD`` and ``_TEMP`` when signoff runs the bench, else the change set. A
       partial or garbled set, or a corner name that does not spell the process, temperature and
       supply, fails. The header and thresholds come from that corner only (``header_of``).
     - ``tests/test_csm_bench.py``
       ``test_corner_of_signoff_takes_every_part_and_the_second_corners_header`` (ss_n40C_1v60
       header at 1.60 V), ``test_corner_of_incomplete_signoff_corner_fails``,
       ``test_corner_of_garbled_signoff_corner_fails``.
     - done
   * - R7
     - Setup fall, hold, min_pulse_width, output internal power and tau have no second simulation
       that checks them.
     - medium
     - Each figure is compared at the first grid point (5 ps transitions, Q at 0.5 fF) with a
       separate ngspice run of plain ramps off the 10 ps lattice: a transistor copy at the found
       value must meet the push-out criterion, one 2 ps (or the search's resolution, if larger) on
       the failing side must miss it, and the other edge or pulse is run at the same offset to catch
       a swap. Q's internal energy is integrated over a 2650 ps window against the product's 1053.5
       ps one, with the load's charge and the leakage taken out, within 1 %, and rise and fall must
       differ by more than 2 % (they differ by 9 %). tau has no model to compare yet, so its second
       simulation stands on signoff/pending.
     - ``tests/test_second_simulation.py`` (setup fall, hold rise and fall, both pulse widths, the
       output energy); ``tests/test_constraints.py`` ``test_setup_value_second_simulation`` (setup
       rise).
     - done, except tau (``brief:csm:tau-second-simulation``)
   * - R8
     - Figures in signoff/pending and in ``escarp/csm/model.py`` do not name the run that made them.
     - low
     - Figures without a run are dropped: the probe figures of ``brief:csm:model-in-build`` give way
       to the design review's DR14, the DC CPU figures leave the row that is now ``brief:csm:held-
       node-tables``, the fit residuals leave ``brief:plan:monotone-span``, and the Cm1 figures
       leave the opening of ``escarp/csm/model.py``. Figures come back with the report of the CSM
       build, each naming its run.
     - signoff/pending; ``escarp/csm/model.py``.
     - done
   * - R9
     - A generated fixture is kept in ``tests/fixtures``.
     - low
     - ``wrdata_rc_ramp.dat`` moved to ``tests/cases/`` beside its generator ``wrdata_rc_ramp.sp``,
       with ``wrdata_rc_ramp.dat.README`` saying that ngspice wrote it.
     - ``tests/test_measure.py`` reruns the deck and holds the fresh file to the committed one.
     - done
   * - R10
     - The ``NGSPICE`` variable is not documented, and no test runs it with a real second path.
     - medium
     - README documents ``NGSPICE`` (a path or a name on ``PATH``; the cache key holds the binary's
       bytes).
     - ``tests/test_ngspice.py`` ``test_ngspice_from_a_second_path`` (a symlink to the same ngspice
       runs a job, resolves to the same binary, and a name on ``PATH`` works alike),
       ``test_ngspice_second_path_that_is_not_ngspice_fails``, ``test_missing_ngspice_fails``.
     - done
   * - R11
     - A ``brief:`` row that reports a measured miss of an accuracy gate passes ``escarp pending``.
     - high
     - A ``brief:`` row fails ``escarp pending`` like a signoff key when its key names a gate
       (reference, median, unseen, ``csm_playback``, ``csm_fast_edges``, playback error, timed
       paths, path error) or its reason reports a gate's measured figure (a gate phrase with a
       figure in %, ps or a share of the bound). Rows of parts not built name the part
       (``brief:csm:bench-entry``, ``brief:sta:path-netlist``, ``brief:csm:speed-ratio``). A model
       left out of the written library stands as ``brief:left-out:<cell>`` with its measured error.
     - ``tests/test_pending.py`` ``test_brief_row_of_a_gate_fails``,
       ``test_brief_row_of_a_part_passes``, ``test_accuracy_gate_fails``.
     - done

Trial of the command line under faults
======================================

The command line was run as a new user would, with bad input and faults, on a built clone.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 20 18

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - F1
     - Two ``escarp build`` runs into one folder (-j 2 each) both failed after about 137 s with ``no
       sentinel for analysis 'p4'``, because ``ngspice.prepare`` of one emptied a run folder that
       the other's ngspice was running in.
     - high
     - ``escarp.folder.locked`` takes an exclusive ``flock`` on ``<build>/.lock`` for the whole of
       ``build``, ``netlists``, ``cases`` and ``csm``; a second command fails at once with ``build
       folder <build> in use by pid N``.
     - ``tests/test_folder.py`` ``test_second_build_on_a_locked_folder_fails_and_touches_nothing``
       (another process holds the lock; the build fails within 5 s and no file of the folder
       changes), ``test_other_writers_take_the_lock``, ``test_lock_is_free_after_its_holder_ends``.
     - done
   * - F2
     - After SIGTERM on the build, both pool workers lived on as orphans with their ngspice; one
       started a new ngspice 3 s later.
     - high
     - ``escarp.jobs.run_all`` turns SIGTERM into an exception while the pool runs, and on it or on
       SIGINT terminates every worker. A worker kills its running ngspice and exits at once on
       SIGTERM, so it never takes a queued job; it ignores SIGINT, and gets SIGTERM when the build
       dies (``PR_SET_PDEATHSIG``). Each ngspice gets SIGKILL when its worker dies.
     - ``tests/test_decks.py`` ``test_stopped_build_leaves_no_process_and_keeps_finished_jobs``
       (SIGTERM and SIGINT with two jobs done and a third running: no process below the build is
       left, and the rerun reports two cache hits). The test fails on the code before the fix.
     - done
   * - F3
     - A change set with ``temperature = 125`` in place of ``temp`` ran a full 27 C build and exited
       0.
     - high
     - ``escarp.inputs.refuse_unknown``: the change set, the cell file (every table), the case
       recipe (its load by kind) and the CSM file (every object it reads) refuse a key they do not
       know, naming the file, the key and the accepted keys.
     - ``tests/test_inputs.py`` (``tests/cases/change_unknown_key.toml`` and one unknown key in each
       table of a cell file), ``tests/test_waveforms.py``, ``tests/test_csm_playback.py``.
     - done
   * - F4
     - A truncated ``meta.json`` made every later build fail with ``cached entry without its cpu_s
       record``, naming no entry.
     - medium
     - ``Cache.usable`` takes an entry whose measures or meta do not parse, or whose ``cpu_s`` is
       not a number, as a miss; the job reruns and rewrites it, and the build prints ``escarp:
       replaced cache entry <key> of job <name>: <why>``.
     - ``tests/test_decks.py`` ``test_run_all_damaged_record_is_rerun_and_named`` (truncated meta,
       meta missing, truncated measures, ``cpu_s`` as text),
       ``test_run_all_cost_of_a_hit_is_the_recorded_one``.
     - done
   * - F5
     - ngspice missing from ``PATH``, a pin without ``direction``, a pending list with a non-UTF-8
       byte and ``-j -1`` each ended in a Python traceback.
     - medium
     - Each ends in one line naming the file or option and the cause, with exit code 1: ``JobError``
       joins the errors the command line reports, the cell loader requires ``name`` and a
       ``direction`` of input, output or internal on each pin, the pending reader refuses bytes that
       are not UTF-8, and ``-j`` below 1 is refused before any work.
     - ``tests/test_cli.py``.
     - done
   * - F6
     - A kill while writing could leave half a Liberty, CSM or summary file.
     - medium
     - ``escarp.folder.write_atomic`` writes beside the target, syncs and renames; Liberty, summary,
       CSM, playback, netlist, case and peak-RSS files use it.
     - ``tests/test_folder.py`` ``test_write_atomic_cut_short_leaves_the_old_file``,
       ``test_write_atomic_cut_short_leaves_no_file``, ``test_outputs_are_written_atomically`` (no
       plain ``write_text`` in the writing modules).
     - done

Building the changed CSM fit and the first model
================================================

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 20 18

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - C1
     - The QP solved by an interior-point method meets its optimum, its inequalities and an exactly
       representable table only to the solver's tolerance (2.57e-7 of the largest value on the
       biquadratic table), where the old active-set fit met them to rounding.
     - low
     - Monotonicity is judged as the plan says, by steps against the sense on a grid four times
       finer than the knots against the solve floor abstol + reltol*|I| (``Fit.reversal_share``), in
       the fit and when a CSM file is read. The tests that asked for rounding stay as strict xfails
       on signoff/pending with their measured figures.
     - ``tests/test_csm_fit.py`` (strict xfails listed on signoff/pending);
       ``test_square_law_reverses_beyond_the_rails_only``.
     - done
   * - C2
     - Holding every zero within 10 µV of a rail on the rail made dlclkp_2's F1 fit 86 times worse
       (2.7 µA against 3.1e-8 A): its rows near CLK high have real zeros microvolts above 0 V, and
       holding some rows but not their neighbours bends the surface.
     - medium
     - The fit solves with the held zeros and with the zeros as given, and keeps the hold only where
       it costs no residual; the choice is in the fit report (``rail_hold``).
     - ``tests/test_csm_fit.py``
       ``test_zero_near_the_rail_on_a_steep_row_is_held_without_flattening``; the build's summary.
     - done
   * - C3
     - The playback of dlclkp_2 ran slower than the transistors: its 36 cases in one run over the
       transistor frame of 41.7 ns had simulated 4 ns after 15 min of CPU, about 2.5 h for the
       whole run.
     - medium
     - Each playback case runs on its own from its pre-edge levels (a 100 ps lead and the case's own
       settle time), the cases spread over the cores; the transistor side is one cached job. The
       playback still costs more CPU than the transistors: 578 s against 123 s in the build of the
       commit that adds C8 to C10, at the 5 ps step cap of C9.
     - ``tests/test_csm_bench.py`` ``test_playback_frame_is_the_instance_own``; the build's summary
       (``cpu_playback_s``).
     - partly done (``brief:csm:speed-ratio``)
   * - C4
     - A playback output that never makes its edge stopped the bench with a measurement error, so
       the sign-flip fault would read as a crash.
     - medium
     - ``measure_missed`` takes the rest of the window after the input's crossing as the error of
       such an edge, so it fails as a figure.
     - ``tests/test_csm_bench.py`` ``test_missed_edge_is_the_rest_of_the_window`` and its
       neighbours.
     - done
   * - C5
     - dlclkp_2's playback transitions are 20 to 45 % slow at light loads while its delays hold
       within 0.59 of the bound.
     - high
     - The five linear capacitors gave way to the capacitance matrix of CLK, x and the output from
       small-signal AC at held-node points (``escarp.csm.cmatrix``, C8). The output stage's
       transcapacitances are not reciprocal: dQ_out/dVx is -1.0 to -1.9 fF while dQ_x/dVout is -0.63
       fF over the middle of the output's swing, and one linear Cm2 cannot carry both. Probe runs
       outside the project on the same tables: the (Vx, Vout) grid alone brought the transitions
       within the bound and left the light-load delays 5 to 6 % off; with the (VCLK, Vx) grid as well
       every delay held within 0.26 of the bound, and the light fall transitions came to 1.00 of it
       through the bench's sampling (C9).
     - The build's own bench (summary.json, reports/tt_027C_1v80.md); signoff's spec rows
       ``csm_playback`` and ``csm_fast_edges``.
     - done
   * - C6
     - The bench's decks ignored the end time that ``off_dyadic`` moves, and one playback case wrote
       its last time point twice, which the reader refuses.
     - low
     - The bench runs to the later of the frame's end and the moved end of every source.
     - The build's bench over all 40 cases.
     - done
   * - C7
     - The Makefile ran the ``escarp`` script of the venv, whose editable install points at the
       folder it was installed from, so a copy of the project (a signoff fault) would run the
       original code rather than its patch.
     - high
     - The Makefile runs ``python -m escarp.cli`` from the project folder.
     - The next fault entry.
     - done
   * - C8
     - The plan reads each capacitance from ramps of one node with the others held and a static
       current taken off by the DC table, which gives one constant a capacitor and one value both
       ways between two nodes.
     - high
     - Per edge, two AC grids at 50 mV with the held net at its level: (VCLK, Vx) at the output's level
       after the edge and (Vx, Vout) at CLK's level after it, three instances each (ac on CLK, x and
       the output), C_mn = -Im(i(V_m)) / omega at 1 MHz. The playback draws C(V) dV/dt from each node,
       bilinear over every other grid point; x's self term is the (VCLK, Vx) grid's plus the change
       along Vout from the (Vx, Vout) grid. Left out: the output's self and Miller terms do not follow
       VCLK. The transient charges stay in the CSM file and the report for comparison.
     - ``tests/test_csm_cmatrix.py`` (parsing, the bilinear form against numpy and ngspice off the
       grid, linear capacitors against their values); the build's bench.
     - done
   * - C9
     - The playback crossed a 28 ps output edge in 10 ps steps at the change set's maxstep, and the
       crossing times read between those samples put the light fall transition 2 ps slow (the bound).
     - medium
     - The playback's step is capped at 5 ps (``PLAYBACK_MAXSTEP_S``). Probe runs of
       wave_ramp_110ps_fall_light: 29.73, 28.70, 28.46, 28.41 and 28.38 ps at 10, 5, 3, 2 and 1 ps
       against 27.76 ps on the transistors. The transistor side keeps the change set's maxstep.
     - The build's bench; ``tests/test_csm_bench.py``
       ``test_played_back_delay_against_the_transistors`` (a second deck measures one delay by meas).
     - done
   * - C10
     - Each signoff fault of the playback writer would replay all 40 cases at about 600 s of CPU,
       and signoff's own bench would replay the build's.
     - medium
     - Each playback case is a cached job keyed by the deck with the subcircuit it includes, so the
       bench in signoff reuses the build's runs. Run alone, the bench plays the fast cases first and
       stops after the first batch holding a case past the bound; its comment line says how many
       ran. The build's own bench runs every case for the report.
     - ``tests/test_csm_cmatrix.py`` (order and the stop); signoff's three faults.
     - done
   * - C11
     - dfxtp_1's F1 tables, fitted within the CPU limit once Clarabel runs on one thread, leave 77 %
       (Q rise, 20 band boxes) and 62 % (Q fall, 266 band boxes) of max|I| unexplained. With x
       forced, the slave's own loop still drives x at -230 µA around Vx 0.5 V whatever the clock,
       and the rows move with the clock only near x's rails.
     - high
     - None yet: dfxtp_1's model is not written (``brief:csm:dfxtp_1-f1-residual``). Probes outside
       the project on the build's tables: the worst points lie at CLK low just above the slave's
       metastable zero (Q fall, Vx 0.825 V: table +102 µA, fit -48 µA, zero at 0.784 V), where the
       table climbs about 4 mA/V. A least-squares spline on the same knots with no zeros and no
       monotone rows still leaves 29 % (Q fall) and 24 % (Q rise); with 80 knot intervals along Vx
       (22.5 mV) it leaves 2.35 %, and the constrained fit 35 %. With those knots the zeros alone
       leave 4.66 % and the monotone rows alone 33 %: the table jumps by 337 µA between VCLK 0.8063
       and 0.8070 V at Vx 0.7 V (the slave flips between two rows), and the monotone surface smears
       the jump by 80 µA on both rows. Knots where the table is steep are not enough either: with Vx
       at 5 mV where a 25 mV step moved any row by more than 5 % of max|I| (177 points, knots at every
       other one through the fit's warp, a probe with a patched copy of the fit), the fit with no
       constraints left 12 % and the constrained one failed its sense check by 1820 times the solve
       floor at VCLK -0.175 V, Vx 0.7825 V. Driving
       F1 from clkp (clkn swept and refined down to 1 mV, clkp moving at most 17 mV a row) met the
       same: 41 % on Q rise, and the Q fall fit failed its sense check. On that axis the cell's DC
       path puts clkn 0.87 to 1.8 V into clkp 0.07 to 0 V, while the slave's gates read both nets
       (transmission gate: X1 on clkp, X15 on clkn; feedback: X12 on clkp, X18 on clkn), so the rows
       that follow clkn crowd within 0.07 V of clkp's rail: the worst Q rise points sit at clkp
       0.016 to 0.022 V, Vx 0.8 V (table -203 µA, fit -79 µA). With 80 knot intervals along Vx the
       Q rise fit took 68.7 s, over its 60 s limit. A mixed coordinate, (clkp + VDD - clkn)/2, keeps
       408 (Q rise) and 427 (Q fall) rows at the 1 mV merge and took 125 s and 77 s before its
       second solve. A table over one clock net and x holds the other net on the DC path, so F1
       behind clkp alone needs a decision on how it reads clkn before dfxtp_1's model can be built.
     - The build's fit figures (reports/tt_027C_1v80.md).
     - open
   * - C12
     - A model with the axes of both F1 and F2 transposed started its output at -2.3e9 V and stepped
       35 fs at a time at 0.17 s of CPU a point (36 ps of a 1.22 ns case after 7 min, probe run
       outside the project), so the bench would have run for hours.
     - medium
     - Each playback run stops after 20 time points a maxstep of its window (``stop after``), and a
       stopped run's output counts as a missed edge over the rest of the window. The input's
       crossing is read off the stimulus, which a stopped run may not reach. Such a model now costs
       up to about 15 min a case. signoff's fault ``csm_axes_transposed`` transposes F2 alone.
     - ``tests/test_csm_bench.py`` ``test_run_stopped_at_its_point_limit_is_a_missed_edge``,
       ``test_only_the_playback_deck_has_a_point_limit``; a run of one case with the limit at 0.3
       points a step ended as a missed edge.
     - done
   * - C13
     - A build over a warm cache ran dfxtp_1's added-row job again: the job's deck took its sweeps in
       the key order of the tables job's measures, which a fresh run gives as rise, fall and the cache
       (JSON with sorted keys) as fall, rise. In a check build run twice over one cache, the second
       run's added rows differed from the first's by up to 2.3e-11 A, and its Q rise F1 fit left a
       residual share of 0.7668610 in 115 solver iterations, where the fresh CI build of f448c44
       left 0.7668597 in 120.
     - low
     - The added rows are split in the plan's edge order, so a fresh and a cached tables job give
       the same deck. A fresh build's deck is unchanged byte for byte.
     - ``tests/test_csm_dc.py`` ``test_refine_deck_does_not_depend_on_the_measures_key_order``
       (fails on the old order).
     - done
   * - C14
     - With F2 swept at 50 mV, the fitted zero contour of dlclkp_2's output stage lay 2.17 mV
       (input-referred, at Vx 0.875 V, Vout 0.048 V) from the netlist's DC transfer between table
       points, against the invariant's 1 mV (``escarp.csm.transfer`` on a clean build of 96b0aac,
       outside CI). The fit holds the zeros exactly at the table's Vx points
       only, and the transfer climbs with a gain of about 10 across each 50 mV step.
     - medium
     - F2 is swept at 25 mV. In a build of dlclkp_2 alone outside CI, F2's offset fell to 0.27 mV.
       In the CI run of 35ace8e the worst offset over F1 and F2 is 0.71 mV (F1's), the playback's
       worst share stays 0.44, and its CPU over every case is 844 s against 651 s in the CI run of
       59886f7 (reports/tt_027C_1v80.md). The clock stages and the capacitance matrix keep their 50 mV
       grids.
     - ``escarp.csm.transfer`` in the build and signoff's ``csm_zero_contour``; reports/tt_027C_1v80.md.
     - done

Findings on the written Liberty files
=====================================

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 20 18

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - L1
     - dfxtp_1's Q ``rise_power`` at 160 fF was 7.17 % low. The rise took out C × VDD², but its
       window closes 9.44 mV short of VDD.
     - medium
     - Take out VDD × C × (Q's swing in the window).
     - ``tests/test_second_simulation.py`` ``test_output_energy_heaviest_load_second_simulation``
     - done
   * - L2
     - Setup, hold and min_pulse_width tables missed max(5 %, 2 ps) between grid points by up to
       16.4 times (signoff on a build of 740680e); nothing judged them there.
     - high
     - Centre searches refine each table's axes; the build leaves out a miss.
     - signoff ``constraint_between_*``; ``tests/test_between.py``
     - done
