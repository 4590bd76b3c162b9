Design review
=============

The plan was reviewed before it was built, and each finding below is kept with
the test or run that now covers it. A row that reads "not built yet" belongs to
a part that is still on ``signoff/pending``, and it names the test or run that
must cover it when that part lands.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - A search needs a failing bracket end. There Q never switches, so a
       ``meas`` prints an error that kills the session, and an ``echo`` of two
       values with one missing shifts the other into its place.
     - high
     - Decisions by vector indexing; a missing edge in a delay window is an
       explicit error line, and every ``RESULT`` line carries name=value fields
       whose names and count are checked.
     - ``tests/test_ngspice.py`` (missing field, NaN, error line, missing
       result); ``tests/test_search.py`` (searches that see failing trials on
       stand-in flip-flops).
   * - 2
     - Hold of dfrbp_1 is negative (down to about -700 ps at large data slew),
       so a bracket of [0, 1.1 ns] passes at both ends.
     - high
     - Signed offset, predicted first trial, one-sided widening.
     - ``tests/test_search.py`` (all-negative hold of a stand-in, predictions
       80 ps off on either side).
   * - 3
     - Pushout of a latch judged on clock-to-output is negative and can never
       pass.
     - high
     - Latch setup judged on D to Q, hold on a 10% glitch bound, the clock gate
       on GCLK.
     - For the latches: ``tests/test_latch_search.py`` (stand-in latches with
       known boundaries, one whose delay pushes out, and hold glitches just
       inside and just past 10% of the swing); ``tests/test_latch_deck.py``
       (dlhq_1's four tables at one entry against verify's own deck at
       value less and plus 3 ps); the verify runs of all sixteen latch tables
       (``doc/constraint_search.rst``, Latches). The clock gate is not built
       yet (``plan:cell:sg13g2_lgcp_1``).
   * - 4
     - Refining the 4 by 4 constraint grid and running both criteria takes
       over an hour per corner of dfrbp_1.
     - high
     - Base grid with geometric points, fitted first-interval centres, warm
       starts from solved neighbours, one deck a table (rows 4.4 and 5.1).
     - The CI time on 2 cores in ``doc/constraint_search.rst`` (Measured).
   * - 5
     - The XN6 fault reruns the whole cell inside signoff's fault step.
     - high
     - ``--arcs`` plans the same one-table deck as the full flow, which has
       its own hash.
     - The ``xn6_double_length`` fault in every signoff run.
   * - 6
     - With dfrbp_1 alone in the sample, the wrong-edge latch fault changes
       nothing that signoff reads.
     - high
     - The fault lands together with dlhq_1, which joins the CI sample with
       its delay tables and D setup_falling rise_constraint.
     - The ``latch_wrong_edge`` fault entry in ``signoff/jotchar.toml``;
       ``tests/test_latch.py`` (the patch flips the enable arc of both
       latches).
   * - 7
     - Pin charge integrated over the ramp alone reads about 30% low on CLK of
       dfrbp_1.
     - medium
     - The pin current, less its standing value, is integrated until it has
       settled (at least 1 ns past the ramp and below 0.1% of its peak).
     - ``tests/test_charge_deck.py`` (a known capacitor in the same deck reads
       back within 1%). The two-method agreement is not built yet (stepped
       Q(V)).
   * - 8
     - A kit update that only rebuilt psp103.osdi, or changed a model card two
       includes deep, would reuse stale results.
     - medium
     - The key hashes the deck, the expanded .spiceinit, every OSDI file, every
       included file at any depth and the ngspice binary.
     - ``tests/test_cache.py``
   * - 9
     - Three rounds of refinement leave 1.4 to 1.6 ps near the smallest slews,
       which uses the whole ±3 ps.
     - medium
     - Geometric base points and a 1.5 ps budget at each grid cell centre.
     - ``jotchar verify`` at the fixed off-grid constraint points in every CI
       run.
   * - 10
     - Each added cell costs far more CI time than planned.
     - medium
     - Budget of 15 to 20 minutes per added cell on 2 cores; the sample grows
       only as the search gets faster.
     - The CI time on 2 cores in ``doc/constraint_search.rst`` (Measured).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 2.1
     - CI signs off only the sample, and ``make library`` writes a full
       library that signoff never simulates before release.
     - high
     - A release runs signoff on the exact full library, every cell at both
       locked corners, and needs SIGNOFF PASS as its last line.
     - Not built yet (``make library``); listed on ``signoff/pending``.
   * - 2.2
     - No deck or pending row covers latch D to Q, RESET_B clear and preset,
       or SET_B preset, so a late D through a transparent latch is not timed.
     - high
     - Each such arc is a pending row until its deck, description and verify
       points exist.
     - Rows on ``signoff/pending`` for dfrbp_1, dfrbp_2, sdfbbp_1, dlhq_1 and
       dllrq_1.
   * - 2.3
     - The locked limits hold no constraint median goal, so a shift common to
       method and verify would pass.
     - high
     - For delays and slews, signoff's reference check applies its own bar of
       25% (plain netlists) with no entry, as ``signoff help limits`` states
       and the CI run reports. For constraints the goal
       kit_median_error_tt_1p20v_25c_constraints_pct (at most 25) came with
       the constraint tables, in ``signoff/jotchar.toml``.
     - The reference check and the goal in every CI run.

Review of the refined delay grid
--------------------------------

The change in ``doc/delay_grid.rst`` was reviewed before it was kept. The
review ran 914 direct transients of the kit netlist at both locked corners
(all 72 refined grid points, the geometric and linear centres of all 56 grid
cells, and points beyond the grid), for both outputs, and found no cell
centre over the bound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 3.1
     - No fixed unseen point lay in the new intervals (18.6 to 42.4 ps, 1 to
       2.86 fF) or in 329.4 to 640.8 ps, 23.4 to 39 fF and 64.8 to 108 fF,
       where the sweep's worst errors sit (-8.34 ps at 0.972 V, Q_N
       cell_rise, 1780 ps, 1.69 fF).
     - medium
     - Every interval of both axes must hold an unseen point, and the
       planner refuses a cell whose points leave one bare. Three points were
       added at the log-centres of the bare intervals.
     - ``tests/test_plan.py``; ``jotchar verify`` at nine points per table
       in every CI run.
   * - 3.2
     - The 42.4 ps slew point adds 18 of 157 transients and no accuracy at
       this cell; the plan blamed the first slew interval for misses that
       all came from the first load interval.
     - low
     - The note now says so. The point is kept, because the ratio rule is the
       same for every template and needs no simulation; an error-driven rule
       would need a second session per cell.
     - ``doc/delay_grid.rst``
   * - 3.3
     - The planner refused only an unseen point equal to a grid value, so a
       grid value a hair away would weaken the test unnoticed.
     - low
     - An unseen point must lie at least a tenth of its interval (in log
       terms) from any grid value, and inside the index.
     - ``tests/test_plan.py``
   * - 3.4
     - Grid values from the characterisation deck and from the verify deck
       differ by up to 0.51 ps (0.972 V, Q_N cell_rise, 18.6 ps, 64.8 fF),
       not 0.13 ps as the plan said.
     - low
     - The number is corrected. The cause is probably the different stimulus
       history of the two decks (1 ns of clock low before the second edge
       against 10 ns); it was not investigated further.
     - ``tests/test_delay_deck.py`` compares one grid point within 1%.
   * - 3.5
     - The architecture still says delay tables use the kit's 7 by 7 grid.
     - low
     - The shared architecture is read-only here, so the conflict stands on
       ``signoff/pending``.
     - Row ``plan:doc:architecture_delay_grid``.
   * - 3.6
     - The 8 by 9 tables were written under the kit's ``TIMING_DELAY_7x7ds1``
       template.
     - low
     - A table whose index differs from its kit template is written under a
       template of its own name and size.
     - ``tests/test_liberty.py``; signoff's liberty check (OpenSTA and Yosys
       read the file with no complaint).

Findings while building the constraint search
---------------------------------------------

These came up while the first search, fit and constraint verify were written
and run on sg13g2_dfrbp_1, before constraint tables were written to the
library.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 4.1
     - Under the capture criterion, setup and hold of one data edge find the
       same sampling instant, so hold comes out as minus setup (at 1.2 V,
       50 ps data and clock slew, setup of D rising 93.0 to 93.75 ps and hold
       -93.75 to -93.0 ps by direct runs). The kit's own tables hold a window
       of about 50 ps there.
     - high
     - Every trial starts with Q at the complement of the value that the clock
       edge must store, and the written library uses a 20% clock-to-output
       pushout, as the architecture now says. Under capture alone, setup plus
       hold at 1.2 V and 18.6 ps slews is now 22.8 ps (D rising) and 45.0 ps
       (D falling).
     - ``tests/test_constraint_deck.py`` (plain transients on both sides of
       hold, and setup plus hold of at least 20 ps); the criterion table in
       ``doc/constraint_search.rst``.
   * - 4.2
     - Leave-one-out in log slew condemns smooth, steep intervals that
       bilinear interpolation reproduces exactly.
     - medium
     - Leave-one-out is gone. The fitted entries are fixed by the grid and
       each one is checked by direct runs at plus and minus 3 ps.
     - ``jotchar verify`` in every CI run, all 25 fitted entries a table.
   * - 4.3
     - Setup of D rising is concave in slew at large slews, so bilinear
       interpolation on the base grid misses the centre of the last interval
       by about 12 ps.
     - high
     - The log-centre of the last interval (1780 ps) is searched on both
       axes. Rows 5.1 and 5.2 add four more searched values.
     - ``jotchar verify`` at the fixed off-grid points, which include the last
       interval of both axes.
   * - 4.4
     - One corner's D searches took about 2200 transients, 11.1 to 11.3 a
       search, too many for the CI hour.
     - high
     - One-sided widening and false position on the delay less its pushout
       limit, predictions in the square root of slew, one deck a table so
       that two cores share the work. The measured figures are in
       ``reports/constraints_a2cd3f4.md``.
     - The CI run on 2 cores in ``doc/constraint_search.rst`` (Measured); row
       ``plan:ci:time`` on ``signoff/pending`` while it is over the hour.

Review of the constraint criterion
----------------------------------

These are the findings of the shared design review that changed the
constraint design (its section "Review of the constraint criterion").

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 11
     - A fitted entry in the last interval misses plus or minus 3 ps.
     - high
     - The last interval's centre (1780 ps) is searched, and only the first
       interval's centre (30.5 ps) is fitted, in log slew.
     - ``jotchar verify`` at all 25 fitted entries of every table in every CI
       run; ``tests/test_fit.py`` (a fitted entry against a hand calculation).
   * - 12
     - A 16-transient limit fails whole sessions at a new corner.
     - high
     - One-sided widening keeping the inner end, extrapolation in the square
       root of slew, a coarse scan before a table's first search, limits of
       10 widenings and 24 transients.
     - ``tests/test_search.py`` (predictions 80 ps off on either side, a
       search that never straddles and one that needs a 25th transient, each
       failing by name).
   * - 13
     - CI passes the hour when dlhq_1 joins.
     - high
     - dlhq_1 has not joined; it is the next issue. The CI sum is measured on
       2 cores with every change of the sample.
     - The CI time on 2 cores in ``doc/constraint_search.rst`` (Measured).
   * - 14
     - Under the default criterion the run at value minus 3 ps still
       captures.
     - medium
     - Every CI run also characterises D setup_rising rise_constraint with
       ``--pushout off`` at the new corner, and verify applies the literal
       capture check at its 25 fitted entries.
     - ``make check`` (``jotchar verify --corner typ_0p972V_85C --arcs
       D:setup_rising:rise --pushout off``).
   * - 15
     - The initial-state rule cannot hold for lgcp_1 storing a 0.
     - low
     - The rule covers flip-flops and lgcp_1 storing a 1; a stored 0 is judged
       by the glitch rule.
     - ``tests/test_gate_search.py`` (stand-in gates, a glitch of 0.099 and
       0.101 of the swing) and ``tests/test_gate_deck.py`` (the kit cell
       against verify's plain transients at ±3 ps).

Review of the constraint plan
-----------------------------

The implementation plan for the constraint tables (one deck a table, a
maximum step that followed the slowest ramp, a netlist copy kept when
edited, the search and verify rows) was reviewed before it was kept. The
review ran about 1,000 transients of the kit netlist at 0.972 V and 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - A maximum step that follows the slowest ramp (20 ps at 2507 ps clock
       slew) moves setup of D rising at 18.6 ps data and 2507 ps clock slew
       by 0.87 ps against tight settings. Even the architecture's 5 ps is
       0.34 ps off there (-46.39 against -46.04 ps), over the 0.2 ps of the
       convergence test, which sits at small slews.
     - high
     - Every deck uses the fixed 5 ps step again. The 0.34 ps at 5 ps is not
       fixed: a 2 ps step would cost over twice the transient time. It stays
       within the 3 ps check's budget with about 1 ps to spare, and it is a
       row of ``signoff/pending``.
     - ``tests/test_convergence.py`` (small slews, tight against default);
       row ``plan:method:convergence_large_clock_slew``.
   * - R2
     - An aborted transient ("Timestep too small", then "tran
       simulation(s) aborted") is followed by the next command, so its
       trial could read as a failed capture.
     - medium
     - Both messages are error lines that fail the session, and every trial
       of the search and verify decks checks that its last time point reached
       the stop time.
     - ``tests/test_ngspice.py`` (both messages fail a session).
   * - R3
     - A netlist copy written only when absent keeps a stale cell after a kit
       update, and a faulted copy after a fault run.
     - high
     - The planner writes the copy from the kit at every plan again. The XN6
       fault edited the copy after ``make check`` had planned, and its
       command ran, assembled and verified the planned decks without
       planning. Since row 15.6 the fault edits a copy of its own under
       ``build/check/``, which only ``jotchar verify --netlist`` reads.
     - ``tests/test_faults.py`` (the script changes XN6 alone); the
       ``xn6_double_length`` fault in every signoff run.
   * - R4
     - Verify's relaxed delays at the clock slews that the table decks never
       search (30.5 ps and the off-grid points) are not stated.
     - medium
     - Verify measures its own relaxed delay on the kit netlist for every
       clock slew, data edge and timing type that it checks.
     - ``tests/test_verify_constraint.py`` (a failed relaxed run fails its
       checks).
   * - R5
     - The fault step costs more than the 5 minutes counted in the CI sum.
     - low
     - Signoff gives each fault copy one core. The XN6 command searched and
       verified the default table first and the capture table after it.
       Since rows 15.6 and 15.7 it searches nothing and verifies both tables
       on the faulted copy. The fault step is timed in the CI run.
     - The CI time on 2 cores in ``doc/constraint_search.rst`` (Measured).

Review of the constraint index
------------------------------

The first run of the whole flow searched the architecture's grid of 8 values
an axis. Its tables missed verify's off-grid bound on 5 of 8 tables, and the
index was refined in two steps, the second after a review that had no part in
the first. The review ran 3295 transients (341 boundaries) at both corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 5.1
     - On the 8-value grid, bilinear interpolation missed the direct boundary
       at the fixed off-grid points (0.81, 2.1) and (0.37, 0.81) ns by up to
       9.0 ps (setup of D falling, 0.972 V, bound 3.4 ps), on 5 of 8 tables.
       Single-entry searches placed the error in the 516.36 to 1263 ps
       interval of both axes, 8 to 12 ps along the data axis and 6 to 9 ps
       along the clock axis.
     - high
     - That interval is split in three equal steps in log slew (696 and
       938 ps), searched on both axes.
     - ``jotchar verify`` at the fixed off-grid points in every CI run.
   * - 5.2
     - With the 516.36 to 1263 ps interval split, hold of D falling still
       missed at (0.37, 0.81) ns: +2.00 ps at both corners against a bound of
       2.00 ps (our run), +2.15 ps at 1.2 V (the review's). The 267 to
       516.36 ps interval of the data axis carries 2.6 to 3.0 ps of it.
     - high
     - That interval is split in three as well (333 and 414 ps), searched on
       both axes, so the grid has 12 values an axis.
     - ``jotchar verify`` at the fixed off-grid points in every CI run.
   * - 5.3
     - The fixed off-grid points sit at log-centres on both axes, where the
       data-axis and clock-axis errors, of opposite sign in every measured
       cell, cancel. Errors of 2.0 to 2.2 ps against the 2 ps floor remain at
       points that no fixed point samples: hold of D falling at (0.143,
       0.371) ns, -2.18 ps at 0.972 V, and setup of D falling at (0.516,
       2.1) ns, +2.01 ps.
     - high
     - None yet. Off-grid points generated from the final index, one axis
       near a grid value, and an index refined by a stated rule from the
       searched values (the interval's largest linear less PCHIP difference)
       would each cost more searches or runs than CI has left. Both are rows
       of ``signoff/pending``.
     - Rows ``plan:verify:generated_points`` and
       ``plan:method:constraint_index_rule``.
   * - 5.4
     - The amendment understated its cost: the searches a table grow with the
       square of the values an axis, from 64 to 144.
     - medium
     - The CI sum is measured on 2 cores on the final grid.
     - The CI time on 2 cores in ``doc/constraint_search.rst`` (Measured); row ``plan:ci:time``
       while it is over the hour.

Review of the input and cache repair
------------------------------------

The plan for refusing bad input, checking cache entries and naming the cache in
each plan was reviewed before it was built. The review worked cases through the
plan and ran small ngspice decks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 8.1
     - ``plan --cache SHARED``, then ``run`` and ``assemble`` without it: the
       results go to one cache and are looked for in another.
     - medium
     - ``run``, ``assemble``, ``verify`` and ``report`` use the cache that
       each plan names; ``run --cache`` naming another one is refused.
     - ``tests/test_repair.py`` (run from another folder, a cache other than
       the planned one).
   * - 8.2
     - A build copied elsewhere still names the old cache by its absolute
       path, so runs in the copy write to the original.
     - medium
     - A cache inside the build is named relative to the run folder; only a
       cache outside it is absolute. A missing cache folder is still made on
       the first store, because a fresh build has none.
     - ``tests/test_repair.py`` (cache named inside and outside the build).
   * - 8.3
     - Two workers with the same process number write the same partial file;
       two folders with one key in one call run twice.
     - medium
     - Partial files are made by ``mkstemp`` beside the entry; a call runs
       each key once.
     - ``tests/test_repair.py`` (no partial file left).
   * - 8.4
     - A worker sets aside an entry that another worker has already replaced
       with a good one.
     - medium
     - The entry is set aside under a unique name only while it is the file
       that was read (same inode), and it is read again afterwards.
     - ``tests/test_repair.py`` (entry replaced by another worker).
   * - 8.5
     - A byte 0xFF or a JSON list in an entry gives a traceback.
     - medium
     - Any decode error and any non-object is damage.
     - ``tests/test_repair.py`` (damage kinds "bytes", "truncated").
   * - 8.6
     - Entries without a digest are called damaged; an older jotchar sets
       aside a newer format's entry.
     - medium
     - An entry without a digest is named as written by an older jotchar and
       runs again. A newer format is refused and left in place.
     - ``tests/test_repair.py`` (damage kind "no digest", newer format).
   * - 8.7
     - A full disk while storing gives a traceback and loses the session.
     - medium
     - The error fails that session by name, with the others kept; the
       results are not kept elsewhere, and its ngspice.log stays in the run
       folder.
     - Reasoned, not tested.
   * - 8.8
     - ngspice block-buffers its output through a pipe, so the first error
       line arrives at the end; some error lines match no pattern.
     - medium
     - Not reproduced here: with standard error merged, as the runner reads
       it, echo lines between three transients arrived at 0.01, 2.31, 4.63 and
       7.59 s. "no such command", checkvalid's "not available" and a failed
       ``meas`` now count as error lines. ngspice is killed at the first one.
     - ``tests/test_repair.py`` (session stops at its first error line);
       ``tests/test_ngspice.py`` (error lines).
   * - 8.9
     - Progress with every session cached, or under ten planned transients,
       divides by zero.
     - medium
     - Progress is drawn only when a session runs, and its tenths are
       counted without a division by the step.
     - ``tests/test_repair.py`` (progress).
   * - 8.10
     - Three decimals counted in floating point refuse 1.005 V or name it
       1p004V.
     - high
     - The millivolt check allows 1e-6 of rounding, and the name is formatted
       to three decimals.
     - ``tests/test_repair.py`` (every millivolt from 0.9 V to 1.65 V).
   * - 8.11
     - 0.9 V is neither the model range nor a shipped corner.
     - low
     - Kept. The model notes give no lower limit and the shipped corners end
       at 1.08 V, above the default new corner, so the reason is written in
       the README with the lowest verified supply, 0.972 V.
     - README (input ranges).
   * - 8.12
     - ``storage = "FF"``, a clock pin named ``CK`` and a description edited
       after planning escape a check made only at planning.
     - high
     - One loader for every command refuses an unknown storage, a missing
       group or key, and pin names in its expressions that are not inputs.
     - ``tests/test_repair.py`` (description without ``[ff]`` under
       ``plan`` and ``assemble``).
   * - 8.13
     - The probe saw three keys for one corner under two builds.
     - medium
     - The absolute netlist path was the cause, and the decks name it
       relative to the run folder since the setup and hold work.
     - ``tests/test_repair.py`` (one corner under two builds from two
       folders, five decks, equal keys).


Review of the latch setup and hold plan
---------------------------------------

The plan for the latches' setup and hold (a latch trial in the search deck,
relaxed D to Q delays per data slew, verify's own latch stimulus) was
reviewed before it was built. The review emulated the plan's search in
small ngspice decks on both latches at both locked corners, at the four
corners of the grid for every table, and ran each bracket end again with 5
to 10 ns added after the stop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 9.1
     - The relaxed D to Q delay depends on the enable slew when the data
       edge lies inside a slow closing ramp: dlhq_1 at 1.2 V, D rising,
       166.51 ps at 18.6 ps against 168.04 ps at 2507 ps of enable slew,
       which moves setup at (0.0186, 2.5074) ns from 156.84 to 149.32 ps.
       Verify measuring at another slew than the search would then pass its
       -3 ps run.
     - high
     - Both decks measure the relaxed delay once for each data slew at the
       smallest enable slew (18.6 ps), so the data edge lies a whole data
       ramp plus 1 ns ahead of a closing edge that is over by then.
     - ``jotchar/constraint.py`` (``latch_searches``) and verify's relaxed
       runs; ``tests/test_latch_deck.py``; the verify runs of the sixteen
       tables.
   * - 9.2
     - An ideal switch and capacitor never push out, so a stand-in built from
       them leaves the false-position steps and the (1 + f) limit untested.
     - medium
     - A second stand-in whose pass conductance follows the enable's level,
       so that its delay grows by a known integral over the closing ramp.
     - ``tests/test_latch_search.py`` (a latch whose delay pushes out ends on
       the known boundary, under f = 0.2 and capture alone).
   * - 9.3
     - At 2.5 ns enable slew the window of 1 ns after the closing edge's 50%
       point ends while the ramp still runs. Under capture alone one trial of
       dlhq_1 at 0.972 V (0.0186, 2.5074) ns captured 1052 ps after that
       point, and the boundary moved by 0.125 ps.
     - low
     - None. The window is the architecture's, measured from the active
       edge's 50% point as for the flip-flop, and the boundary moved by half
       a resolution step.
     - None.
   * - 9.4
     - The plan said both that the flip-flop's search loop is reused and that
       hold halves every step, and it did not fix the relaxed trial's window.
     - low
     - A hold trial leaves no delay, so its failing end never qualifies for
       false position and every step is a halving. The relaxed trials have a
       fixed 5 ns window.
     - ``tests/test_latch_search.py`` (hold searches on stand-ins).

Review of the CI repair
-----------------------

The repair that brings CI within the hour on 2 cores (a fixed six-table
sample, the capture table on the base grid, ``verify --netlist`` and the XN6
fault by verify, sessions ordered by expected wall time, two more verify
points) was reviewed twice. Rows 16 and 20 are the shared review's findings
on the architecture's change. Rows 15.1 and 15.2 came from our own runs of
the delay step. Rows 15.3 to 15.10 are the findings of a reviewer who had
no part in the plan, given the specification and the plan, who ran the
planned decks, verify on faulted and garbled netlists, and about 40 single
searches at 0.972 V.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 16
     - The CI sum booked the delay sessions from before the clear arcs (about
       630 s where they took 752 and 764 s for dfrbp_1), so the planned
       sample came to about 59 to 65 minutes.
     - high
     - The sum is taken from measured sessions only, and no gain is counted
       before a run has measured it. The gain the architecture expected from
       the delay step did not come (row 15.1), so the sum was measured whole.
     - The CI stage table in ``reports/benchmarks.md`` (50.9 minutes at
       commit e7e8885 on 2 cores) and the CI run of every later change.
   * - 20
     - Moving the old value's D edge of hold_rising rise 80 ps later moved
       the boundary at 0.972 V and 18.6 ps slews from -85.1 to -73.9 ps,
       while Q sat at its rail before every clock edge.
     - high
     - The initial reset and pulse sequence of constraint trials is not
       shortened.
     - ``tests/test_search.py`` (the flip-flop trial's clock pulse and old
       value edge at their landed times).
   * - 15.1
     - The architecture's delay step, a hundredth of the slowest input ramp
       (41.8 ps at 2.5074 ns), moved output slews of dfrbp_1 at 0.972 V,
       2.5074 ns and 23.4 fF by up to 1.77 ps against tight settings, and by
       2.05 to 2.32 ps against 5 ps in whole sessions, for a saving of 22% to
       30% of a delay session. 10 ps still moved them 0.41 ps.
     - high
     - Delay decks keep the 5 ps maximum step, a departure from the
       architecture listed as ``plan:doc:architecture_delay_step``.
     - ``tests/test_convergence.py`` (the largest input slew, 5 ps against
       tight settings); ``tests/test_plan.py`` (every delay transient at
       5 ps); ``reports/benchmarks.md``.
   * - 15.2
     - At 5 ps, 18.6 ps and 1 fF, CLK to Q rise_transition moves 0.56 ps
       against tight settings (0.32 ps on its 20% crossing alone), over the
       convergence test's 0.2 ps. The landed test sat at 23.4 fF, where the
       move is 0.09 ps. The reviewer found the same at 1 fF and 2.86 fF on
       every arc (0.26 to 0.56 ps) and 0.11 ps at a 2 ps step.
     - medium
     - None yet. The case is a listed miss of the convergence test, and row
       ``plan:method:convergence_small_load``. The tables meet verify's 5% or
       2 ps at every unseen point. A 2 ps step on every transient of a small
       five-point deck stopped one transient with "Timestep too small" in
       our runs, so a smaller step needs a plan of its own.
     - ``tests/test_convergence.py`` (strict listed miss at 18.6 ps and
       1 fF, which fails CI once it passes).
   * - 15.3
     - On the plan's own figures the CI run came to 58 to 62 minutes, the
       sum left unstated.
     - high
     - Measured instead: 50.9 minutes on 2 cores, before the clean
       ``netlist-check`` (64 s on 2 cores) joined ``make check``.
     - The CI stage table in ``reports/benchmarks.md`` and the CI run of
       every later change.
   * - 15.4
     - ``verify --netlist`` on a file that defines sg13g2_dfrbp_1 twice (the
       kit's, then the XN6 copy) passed all 17 capture checks, because
       ngspice keeps the first definition and only warns.
     - medium
     - A file with two definitions of a checked cell is refused before any
       run, and "redefinition of" is an error line in every session.
     - ``tests/test_netlist.py`` (a cell defined twice);
       ``tests/test_ngspice.py`` (the warning fails a session).
   * - 15.5
     - The port check read only the first ``.subckt`` line, so a valid
       header continued on a "+" line was refused, and one with two more
       ports was accepted. Its runs then failed, and verify printed them as
       a timing "miss" of D:setup_rising rise_constraint, the XN6 fault's
       catch.
     - medium
     - Continuation lines are joined before the ports are compared, and a
       table whose failed checks all failed to run is printed as an
       "error", never a "miss".
     - ``tests/test_netlist.py`` (ports on a "+" line, two more ports);
       ``tests/test_verify_constraint.py`` (errors and misses in both
       orders).
   * - 15.6
     - The XN6 fault edited the netlist copy that planning writes, which any
       plan silently restores and which every planned deck includes.
     - medium
     - ``make check`` copies the cell's subcircuit to
       ``build/check/sg13g2_dfrbp_1.sp``, which no plan writes and no deck
       includes, and the fault edits that copy.
     - ``tests/test_faults.py`` (the script changes XN6 alone and leaves the
       planned copy as it was); the ``xn6_double_length`` fault.
   * - 15.7
     - The claim that ``make netlist-check`` passes on a clean copy was never
       run by our own CI, and a table that the corner's verify left out
       would stay in the arcs library that the command reads.
     - medium
     - ``make check`` runs ``make netlist-check`` on the clean copy.
     - ``make check`` in every CI run.
   * - 15.8
     - The plan gave 1.0 s a transient for delay sessions where 1.69 s was
       measured, which would start dfrbp_1's delay deck after the four
       flip-flop tables.
     - low
     - The times a transient are those of the CI sample at commit e7e8885
       (1.34, 0.59 and 0.22 s for delay, flip-flop and latch sessions).
     - ``tests/test_run.py`` (order by expected wall time, both orders);
       ``tests/test_plan.py`` (each plan's expected seconds).
   * - 15.9
     - The capture table on the base grid took 7.48 transients a search (14
       at worst), not 6.9.
     - low
     - The expected transients of a capture search are 7.5 for ordering.
       The search itself is the next issue's.
     - ``reports/characterisation.md`` (sessions of the CI sample).
   * - 15.10
     - Two departures were not stated: pushout tables keep the fixed
       12-value index instead of the stated refinement rule, and verify's
       off-grid points stay a fixed list, with no point in the first or the
       last cell. The reviewer searched those cells directly at 0.972 V:
       errors of -0.17 and +0.05 ps at (23.82, 23.82) ps and -0.99 and
       +1.86 ps at (2112.6, 2112.6) ps (bounds 9.55, 2.17, 23.0 and
       12.8 ps). A later split at 2.1126 ns would put the fixed 2.1 ns
       points inside the last tenth of their interval, which the planner
       refuses.
     - low
     - Both stand on ``signoff/pending`` as unbuilt parts of the
       architecture; the generated points replace the fixed list when the
       index rule lands.
     - Rows ``plan:method:constraint_index_rule`` and
       ``plan:verify:generated_points``.

Review of the constraint search
-------------------------------

The search from a two-dimensional prediction (a Newton second trial, false
position on each trial's continuous measure, one-sided widening by the
largest prediction error) was reviewed while it was built. Row 17 is the
shared review's finding on the architecture's change. Rows 17.1 and 17.2 came
from our own first runs of whole tables at 0.972 V. Rows 17.3 to 17.9 are the
findings of a reviewer who had no part in the plan, given the specification
and the plan, who ran the planned decks on the 8-value base grid with the
measures echoed, the deck's macros alone on values set by hand, and the
search tests. Figures of the search as finally built are in
``doc/constraint_search.rst`` (Measured).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 17
     - Halving every step that shrinks the bracket by less than a quarter
       defeats the Newton step, because false position lands next to the
       failing end by design (six transients instead of three at 0.972 V
       and 18.6 ps slews).
     - high
     - The landed clamp stays: 0.1 ps inside either end, a 0.05 ps nudge,
       and Illinois halves the stale end's measure.
     - ``tests/test_search_steps.py`` (false position, the nudge and the
       clamp against hand calculations); ``tests/test_latch_search.py`` (a
       prediction 0.1 ps off takes at most 3 transients on a latch whose
       delay pushes out).
   * - 17.1
     - The first widening by twice the table's largest prediction error: on
       dlhq_1 D hold_falling fall_constraint at 0.972 V the line rule of the
       first row missed by 12 to 16 ps, so parallelogram entries that were
       0.3 to 1 ps off widened by 33 ps, and the table took 6.53 transients
       a search.
     - high
     - Each prediction rule (the one neighbour, the line, the
       parallelogram) keeps its own largest error, and an entry widens by
       twice that of its own rule. A departure from the architecture's
       wording, stated in ``doc/constraint_search.rst``.
     - ``tests/test_search_steps.py`` (the rule of each entry); the
       benchmark of every table.
   * - 17.2
     - A latch hold trial whose Q flipped shows the whole swing as its
       excursion wherever it lies, so false position against it crawled
       from the passing end in steps of 0.3 to 3 ps (9 to 10 transients on
       rows 7 to 11 of that table), and a Newton step from it moved by a
       distance with no meaning.
     - high
     - A flipped trial (Q past half the swing) has no measure. A departure
       from the architecture's measure, stated in
       ``doc/constraint_search.rst``.
     - ``tests/test_search_steps.py`` (a flip has no measure, a glitch
       keeps its own).
   * - 17.3
     - ngspice aborted with "double free or corruption" at the 8th trial of
       a latch hold search, twice out of two runs, after the per-trial
       stores ``let m_xs[$&m_transients - 1] = ...``.
     - high
     - The index is computed into a vector of its own before it is
       written, and trials are stored only under capture alone, where tau
       is fitted.
     - ``tests/test_search_steps.py`` (a dozen stores with a transient and
       ``destroy all`` before each); ``tests/test_latch_search.py``.
   * - 17.4
     - The Newton step of a row's first entry took the slope of the
       previous row's last entry, at the other end of the clock axis: a
       move of 197 ps where 3.9 ps was needed on the capture table, and
       192 ps where 12.4 ps was needed under pushout. Every row start took
       7 to 14 transients.
     - high
     - Each column keeps its own slope, which an entry takes from the entry
       above it, or along the first row from the one to its left. Under
       capture alone the measure is taken against its own clock slew's
       relaxed delay, -exp(-(delay - relaxed) / tau), so that its scale
       does not change with the column. A Newton move stops at the entry's
       first widening step.
     - ``tests/test_search_steps.py`` (the column of each entry, the
       Newton step and its limit, the capture measure).
   * - 17.5
     - After a second trial on the same side, the search widened by twice
       the largest error and ignored the two measured trials, whose line
       crossed zero within 0.2 ps of the boundary (dlhq_1 D setup_falling
       rise_constraint at (0, 6): 190.06 against 190.24 ps, widened 47.5 ps
       instead).
     - medium
     - Before a bracket, two measured trials on one side give the next one
       at the zero of their line, moved 0.125 ps on, once an entry and no
       further than the widening step. The first row's and column's single
       neighbour predictions keep their own error.
     - ``tests/test_search_steps.py`` (the approach by a line, once, and
       the widening otherwise).
   * - 17.6
     - Extrapolation from the passing end overshoots, because every measure
       steepens towards the failing side, and after the failure the same
       pair gave the same step again, moved only by the clamp (27 of 64
       capture entries).
     - medium
     - The passing end's line is used only when that end has just moved,
       and its step is nudged towards it. Otherwise the step halves.
     - ``tests/test_search_steps.py`` (the pair is not used after a
       failure; the nudge).
   * - 17.7
     - The stand-in flip-flop's delay never pushes out, so its margins
       differ only by noise, a carried slope of -0.0127 sent a Newton trial
       58.5 ps away, and no test bounded the transients of a search.
     - medium
     - Two measures on one side give a slope only where they differ by more
       than 2% of either. The stand-in latch whose delay pushes out by a
       known law bounds the transients: a prediction 0.1 ps off takes at
       most 3, one 1 ps off at most 5. No flip-flop stand-in with such a
       law was added, because the search steps are the same macros for
       both.
     - ``tests/test_latch_search.py``; ``tests/test_search_steps.py``
       (noise gives no slope).
   * - 17.8
     - The plan's figures were for an earlier variant, and on the base grid
       the built search missed the targets (4.34, 6.02, 5.81 and 6.47
       transients a search against 4, 6, 5 and 5).
     - medium
     - Measured again after rows 17.3 to 17.7 with ``jotchar benchmark``
       against a cold bisection in the same run.
     - ``reports/benchmarks.md`` and ``doc/constraint_search.rst``
       (Measured).
   * - 17.9
     - Departures not stated: the Newton step under capture alone and for
       latch hold, where the architecture describes it under pushout, and
       the flip rule of row 17.2. A line after ``quit`` never ran.
     - low
     - Both are stated in ``doc/constraint_search.rst``. The dead line is
       gone.
     - None needed.

Review of the repair for a new user
-----------------------------------

The repair of what a new user met (interrupts, locks, folders that cannot be
written, descriptions, corner names, progress, the last step of a
transient) was reviewed while it was built. A reviewer who had no part in
the plan, given the specification and the plan, ran the tool as root and as
another user, with small decks that sleep inside ngspice for the interrupt
and lock cases. Row 21.0 came from our own run of the shipped corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 21.0
     - Rounding every stop to a whole 10 ps, meant to avoid ngspice's
       failed last step, put dfrbp_1's CLK to Q at fast_1p65V_m40C,
       2.5074 ns and 64.8 fF on the 5 ps grid at 18.91 ns, where its last
       step fell 4e-22 s short and the delay session failed. That transient
       failed at every stop on the grid that was tried and passed at two
       off it.
     - high
     - No stop is chosen to avoid the fault. Every deck checks after each
       transient that its last point lies within 1 fs of its stop and
       echoes REACHED, which clears ngspice's abort there, and any abort
       that no REACHED follows fails the session.
     - ``tests/test_last_step.py``; ``tests/test_ngspice.py`` (an abort
       with and without REACHED).
   * - 21.1
     - Ctrl-C during verify waited for the running ngspice sessions, about
       50 s a round deck, and then said that no session had started.
     - medium
     - Verify's pools stop their sessions at once as ``run`` does and say
       so, and the last-resort message no longer claims that nothing ran.
     - ``tests/test_new_user.py`` (an interrupt stops verify at once).
   * - 21.2
     - A deck rewritten by a plan while its session waited or ran stored
       the new deck's results under the old deck's key.
     - high
     - The key is taken as the session starts and again as it ends, and a
       session whose inputs changed meanwhile is not stored.
     - ``tests/test_new_user.py`` (a deck changed while it ran).
   * - 21.3
     - A cache part that the user cannot write let a whole session run and
       then lost it, reported as a session failure.
     - medium
     - ``run`` checks the cache part of every session before any starts,
       and a store that fails is named as the cache's fault.
     - ``tests/test_new_user.py`` (a cache part that cannot be written).
   * - 21.4
     - A build below a folder that cannot be reached, and a run folder
       below the build that cannot be written, gave tracebacks.
     - medium
     - The check walks up with ``os.path.exists``, and plan names a run
       folder or netlist copy it cannot write in one line.
     - ``tests/test_new_user.py`` (both cases, run as another user).
   * - 21.5
     - A ``run.lock`` left by another user stopped the next run with a
       traceback, and the holder was named by its process number alone.
     - medium
     - The lock is opened read-write where it can be and read-only
       otherwise (flock needs no more), and the holder writes its host.
     - ``tests/test_new_user.py`` (a lock file of another user).
   * - 21.6
     - The estimate of the time left shared all work among the jobs, so
       with eight jobs and a 596 s delay session it said 311 s.
     - medium
     - The unfinished parts are laid on the jobs longest first and the
       estimate is the last job's end.
     - ``tests/test_new_user.py``; ``tests/test_repair.py``.
   * - 21.7
     - Cold, first-entry and single-entry searches were planned at the mean
       transients of a warm search.
     - low
     - A cold search is planned at 15 transients and a table's first entry
       at 13.
     - ``tests/test_new_user.py`` (the planned transients of each kind).
   * - 21.8
     - The plan's shipped-corner row was not built when it was reviewed.
     - medium
     - ``make shipped`` and ``signoff/shipped.toml`` characterise and
       verify dfrbp_1 at every shipped corner and give the kit medians.
     - The run of ``make shipped`` named in the closing note of this work.
   * - 21.9
     - SIGTERM or SIGHUP left ngspice running, and after a SIGKILL of
       jotchar a second run took the folder beside the orphaned session.
     - low
     - SIGTERM and SIGHUP stop the sessions as an interrupt does (exit
       143 and 129), and each ngspice session holds its folder's lock, so
       an orphan keeps the folder until it ends.
     - ``tests/test_new_user.py`` (all three signals; a lock held after
       jotchar was killed).
   * - 21.10
     - An interrupt hid a session that had already failed.
     - low
     - Failures are printed before the interrupt's line and counted in it.
     - ``tests/test_new_user.py``.
   * - 21.11
     - ``--corner TT_1P20V_25C`` gave a traceback, and ``m0`` read as -0 C.
     - low
     - The name is read in lower case, and -0 is 0.
     - ``tests/test_new_user.py``.
   * - 21.12
     - A next state that reads the stored value was refused, a state given
       as a string passed, and an output without a function passed until
       assemble.
     - low
     - next_state may read the state variables, state must be a list, and
       every output needs a function when the description is loaded.
     - ``tests/test_new_user.py``.
   * - 21.13
     - ``run`` told a user to pass ``--build``, which it has not, and
       ``assemble --cache`` with another cache told the user to run a
       session that would be stored elsewhere.
     - low
     - Each refusal names its own remedy, and assemble refuses a cache that
       the plans do not name.
     - ``tests/test_new_user.py``.
   * - 21.14
     - The README's run times were measured before the new search.
     - low
     - Measured again at the commit that the README names.
     - The README.

Review of the constraint index rule
-----------------------------------

The plan for the stated index rule (a base grid searched first, refinement
rounds as sessions of their own, and verify points generated from each
table's index) was reviewed before it was built. A reviewer who had no part
in the plan, given the specification and the plan, applied the rule to the
base-grid part of the committed 12-value tables, searched dfrbp_1 D
setup_rising fall_constraint whole at both corners and 14 single entries at
0.972 V, and approximated the values at other new points by PCHIP in log
slew through the 12-value data.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 22.1
     - Halving each flagged interval spent five of the six clock values of
       0.972 V setup_rising fall_constraint in round 1, so the worst
       interval, 516 to 1263 ps at a ratio of 7.36, was still flagged in
       both halves, and after round 2 the point (0.0186, 0.646) ns came
       within 0.08 ps of its 2 ps bound.
     - high
     - The room of an axis goes a value at a time to the interval whose
       ratio over the square of its parts is largest, and an interval is
       cut into equal parts in log slew. On the reviewer's ratios that puts
       three values into 516 to 1263 ps and one each into the next three.
     - ``tests/test_refine.py`` (the reviewer's ratios); the run of this
       table named in ``doc/constraint_search.rst``.
   * - 22.2
     - Four verify points an axis could not hold every interval left
       flagged (five on the clock axis of that table), and flagged
       intervals could push out the first and last.
     - medium
     - The first and last intervals always have a point, every flagged one
       has its own beyond the four, the two centred points give way to
       them, and a table that would need more than 10 fails by name.
     - ``tests/test_verify_points.py``.
   * - 22.3
     - Verify's flags, computed on the written index with the fitted
       30.5 ps as a neighbour, flagged hold fall_constraint's 50 to 143 ps
       data interval where the rule, on the searched values, did not.
     - medium
     - Verify computes estimates on the searched values alone, with the
       rule's own functions, and a written interval takes the estimate of
       the searched interval that holds it.
     - ``tests/test_verify_points.py``.
   * - 22.4
     - The prediction of a new column through the neighbour of larger
       curvature missed by -5.1 to -5.6 ps at 808 ps clock slew, where the
       other side missed by +3 ps; for a new row in a new column no
       neighbour had been chosen.
     - low
     - The prediction is the cubic in slew through both ends and a
       neighbour on each side (a quadratic at an end of the axis); a new
       row in a new column takes the same points, as values of the same
       session.
     - ``tests/test_rounds.py``, ``tests/test_refine.py``.
   * - 22.5
     - The capture-alone table is left on the base grid, which makes the
       six tables look cheaper than the fixed index (835 entries against
       864) where the five refined tables cost more (771 against 720).
     - low
     - Not changed: the capture table is never written and verify checks
       it only at its fitted entries, which the rule does not move. The
       entry counts are reported for the five refined tables apart.
     - The CI run named in the closing note of this work.
   * - 22.6
     - The first interval was never estimated, though the architecture
       says every interval.
     - low
     - It is estimated, never split, and listed as flagged where it is;
       its verify point is always generated.
     - ``tests/test_refine.py``.
   * - 22.7
     - Which of two intervals took the last value turned on ratios of
       0.334 and 0.333, about 0.002 ps of estimate.
     - low
     - Ratios are ranked to two decimals, then the wider interval, then
       the lower slew.
     - ``tests/test_refine.py`` (both orders).

   * - 22.8
     - On lgcp_1 GATE hold_rising fall_constraint at 1.2 V the rule ended
       with two data and six clock intervals flagged at the cap, so the
       first and last intervals and the flagged ones needed 11 points, and
       the fix of row 22.2 failed the table for want of room.
     - medium
     - Every flagged interval keeps its point past 10, since that point
       decides the table; the others and the two centred points fill what
       room the 10 leave. Written as a departure on ``signoff/pending``.
     - ``tests/test_verify_points.py``; the run of ``make library`` named in
       the closing note of this work.

The reviewer also found that held: every row of the seven tables whose
base-grid interpolation missed a searched interior point by more than a
third of its bound was flagged, over the 223 rows with an estimate above
0.3 ps the actual error was 0.58 of the estimate at the median and 1.17 at
most, the 1.2 V case of row 18 of the shared review is flagged (2.60 ps on
the 1780 ps clock row), and the known 0.972 V miss at (0.51636, 2.1) ns is
flagged at a ratio of 1.33 and split at 2.11 ns.

Review of the scan flip-flop plan
---------------------------------

The plan for sg13g2_sdfbbp_1 (its ff group with clear, preset and their
both-asserted values, CLK to Q under ``when`` SCE and !SCE, SCE setup and hold
in two side states, and a new non-sequential trial of SET_B against RESET_B)
was reviewed before any of it was built. A reviewer who had no part in the
plan, given the specification and the plan, ran about 200 transients of the
kit's netlist at tt, 1.2 V and 25 C with 1 fF on Q and Q_N, and bisected the
non-sequential and SCE boundaries to 0.25 to 0.5 ps.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 23.1
     - The non-sequential setup's planned measure, Q's fall delay from
       SET_B, is flat across the boundary at 18.6 ps on both slews (150.80
       ps failing at 106.87 ps, 150.79 ps passing at 107.19 ps), because a
       failing trial falls fully and comes back up after RESET_B's release.
     - high
     - The measure is the time at which Q comes back through 50% after
       RESET_B's 50% point, as e^(-t/tau) on the failing side, which grew
       from 169 to 653 ps as the offset neared the boundary; the passing
       side has none.
     - Not built; the setup search steps by halvings, and
       ``plan:method:nonseq_setup_measure`` on ``signoff/pending`` lists it.
   * - 23.2
     - The planned relaxed run, RESET_B alone to Q rising, has no
       transition: Q is high while both pins are asserted and never rises.
     - high
     - The relaxed delay is SET_B released alone, a whole ramp plus 1 ns
       ahead of RESET_B, once a SET_B slew (151.3 ps at 18.6 ps), and the
       window ends at the later of 1 ns and three of it after RESET_B's
       50% point. No pushout applies to either non-sequential table.
     - Built: ``jotchar/constraint.py`` (nonseq_searches), with the
       stand-in of ``tests/test_nonseq_search.py``.
   * - 23.3
     - CLK held low is the worse level for the non-sequential setup but
       not for its hold: at 18.6 ps SET_B and 1263 ps RESET_B, hold is
       -86.0 ps with CLK low and -79.7 ps with CLK high.
     - medium
     - Every entry is searched with CLK low and high (and D at 0 and 1
       with CLK low) and the worse is written; verify uses the same side
       states.
     - Built: every entry is searched in three side states, CLK low with D
       at 0 and 1 and CLK high, and verify runs all three
       (``tests/test_verify_scan.py``, ``tests/test_scan_library.py``).
   * - 23.4
     - The kit's non-sequential tables are a poor reference: at 18.6 and
       1263 ps its setup of 181.6 ps lies 70 to 93 ps from both of ours,
       and two of its setup entries are the negatives of its own SCE hold
       entries.
     - low
     - Not changed; the closing note of the work that builds the tables
       gives the kit medians with this reason.
     - Not changed, as the fix says.
   * - 23.5
     - SCE's two side states are up to 63 ps apart (setup rise 189.6 ps
       with D = 1 and SCD = 0, 126.6 ps with D = 0 and SCD = 1) and store
       opposite values, so their relaxed delays differ (234.5 and
       279.2 ps).
     - medium
     - Each side state has its own relaxed runs, prediction chain, carried
       slope and tau, and the larger signed value is written.
     - Built: each side state is a session of its own and the largest
       value is written (``tests/test_scan_search.py``, on a stand-in with
       known boundaries in both side states).
   * - 23.6
     - The ``when`` split of CLK to Q is numerically empty: the unselected
       pin moves CLK to Q by at most 0.05 ps and SCE against !SCE by 0.06
       ps, so a swapped condition cannot be caught by delay.
     - low
     - A swap is checked through the stimulus (in the SCE transient SCD
       moves Q and D does not) and through the written when and sdf_cond
       strings; the delay comparison stays a value check.
     - Built: ``tests/test_scan_delay.py`` checks the stimulus of each
       condition (the unselected pin leaves Q still) and the written when and
       sdf_cond strings, and compares the delays with its own transients.
   * - 23.7
     - Pin charge with both asynchronous pins inactive leaves out a legal
       state: with RESET_B low, SET_B's rise charge is 6.03 fF against
       5.49 fF with RESET_B high.
     - low
     - The charge states include the other asynchronous pin asserted.
     - Built: the charge states of sdfbbp_1 hold each asynchronous pin with
       the other asserted (``cells/sg13g2_sdfbbp_1.toml``).
   * - 23.8
     - The non-sequential hold has no output transition, against the
       flip-flop rule that each trial starts at the complement of the
       stored value.
     - low
     - It is judged by the glitch rule, as a latch's hold, with no relaxed
       delay or pushout of its own.
     - Built: ``tests/test_nonseq_search.py`` passes a dip of 0.099 of the
       swing and fails one of 0.101.

The reviewer also found that held: Q is 1.2 V and Q_N 0 V with both pins
asserted in all 16 states of CLK, D, SCD and SCE and from either history,
which gives clear_preset_var1 H and clear_preset_var2 L; the hold's glitch
height is a usable measure (0.098 to 0.148 of the swing from 77.5 to
78.75 ps); the setup pass rule has a clean boundary 0.3 ps wide; and a
trial between the two boundaries, whose Q makes a full false pulse, is
rejected by the rule that Q stays low to the end of the window.

Review of the pin charge plan
-----------------------------

The plan for the second capacitance method (the swing in N voltage steps, a
stepped Q(V) and its agreement with the ramp method), the OpenVAF
known-answer test of the forum thread's capacitor, its q = C(V)·V fault and
Verilog-A pin charge models played back in ngspice was reviewed before any of
it was built. A reviewer who had no part in the plan ran about 6 minutes of
one core: the ramp and a stepped run of each of the 16 pin states of the CI
sample's pins (dfrbp_1 CLK, D and RESET_B, dlhq_1 D and GATE) at both locked
corners, holds of 6 ns, a step-count run at N = 6 to 48, both forms of the
capacitor compiled with openvaf, and one played-back table model. Charge was
scored both by integrating the sampled source current, as planned, and by a
charge meter (a current-controlled source into 1 fF).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 24.1
     - Integrating the sampled current fails the known-answer test on the
       correct capacitor: with 5 ps ramps, 15 of 30 steps from -1.5 to
       +1.5 V miss 1% (step 2 +12.9%, step 22 -8.76%), because a ramp gets
       about one time step. The ramp method's own 2 fF reference reads
       2.0105 and 1.9878 fF for the same reason.
     - high
     - Every new deck measures charge with a meter: a current-controlled
       source copies the pin source's current into 1 fF with 1e15 ohm to
       ground, whose voltage is the charge (every step of the correct
       capacitor then within 0.0006%). The ramp method keeps its integral,
       which its 1% reference check bounds.
     - Built: the known-answer deck measures with the meter, and every step
       of the charge form is within 0.00033% (``tests/test_known_answer.py``);
       the stepped and playback decks read charge from meters too
       (``jotchar/decks/charge_steps.sp``, ``charge_playback.sp``), and
       ``tests/test_charge_steps.py`` steps a 1.5 fF capacitor and a reverse
       biased junction and matches every step's hand value within 0.01%.
   * - 24.2
     - Subtracting the current just before each step removes the last
       step's unfinished tail over the whole next hold: dfrbp_1 D (CLK 0,
       RESET_B 1) fall at 0.972 V reads 1.4062 fF stepped against 1.6781 fF
       ramped (-16.2%), and 5 of 16 states miss 2% at 1.2 V.
     - high
     - No per-step subtraction; the meter's resistor takes the operating
       point's pin current (about 1.8e-11 A). Exactly measured, the two
       methods agree within 0.01% wherever the end states agree.
     - Built: no step subtracts anything. At 48 steps the methods agree
       within 0.35% wherever the end states agree (``doc/pin_charge.rst``).
   * - 24.3
     - A 1.5 ns hold leaves mid-rail steps unsettled: 4.03 ns are needed for
       dfrbp_1 D at 1.2 V (0.5 to 0.6 V) and 3.48 ns at 0.972 V.
     - high
     - Holds of 5 ns on steps between a third and two thirds of the supply,
       1.5 ns elsewhere, and every step must settle to 0.1% of its peak
       current or the session stops with an error line.
     - Built, with longer holds: at 48 steps dfrbp_1 D needed 5.22 ns at
       1.2 V and 7.12 ns at 0.972 V, and RESET_B was unsettled at 0.33 V after
       1.5 ns holds, so the holds are 10 ns and 3 ns. Every step of the run
       settled; an unsettled one stops the session with an error line.
   * - 24.4
     - The two methods leave different end states on RESET_B's fall: stack
       nodes under its NMOS float at -0.197 V after the ramp and -0.101 V
       after the steps, so the fall differs by +2.11% (3.8465 against
       3.7669 fF, CLK 0, D 0) at 1.2 V and +2.38% at 0.972 V.
     - high
     - Not hidden: a state that misses is a miss, the pin's capacitance is
       left out as the specification says, and it is listed by name with
       both values; the end-state cause is named beside it where it is
       found.
     - Built: RESET_B's fall misses at both corners (+2.35% at 1.2 V,
       +2.12% to +2.84% at 0.972 V), its capacitance is left out and the
       floating nets are named beside each miss. ``tests/test_charge_steps.py``
       checks a miss with its named cause and the library without the pin's
       capacitance.
   * - 24.5
     - A step count chosen by the whole-edge value always picks N = 6, since
       the total does not depend on the path (N = 6 to 24 within 0.024% of
       48) while the peak C(V) grows from 6.36 to 18.53 fF.
     - medium
     - The count is chosen on the Q(V) curve: the largest difference from
       N = 48 at common voltages, below 1% of the edge's total.
     - Built: 48 steps, the fewest within 1% of the 48-step curve (24 steps
       2.64%); 48 is within 0.88% of 96 steps (``doc/pin_charge.rst``).
   * - 24.6
     - The playback bound cannot fail by itself: a ddt(Q(V)) model gives
       Q(VDD) - Q(0) under any ramp, and a single linear capacitor with the
       same total gave the same 4.4991 fC as the 12-part table.
     - medium
     - Playback also compares the charge delivered by the ramp's end, which
       the table's shape sets (3.36 fC of 4.50 fC from the netlist), and is
       called a check of the model writer where it cannot tell more.
     - Built, and the fix did not hold: every model passes the whole edge
       within 0.25% (RESET_B's fall 1.76%) and leads by the ramp's end by 14%
       to 55%, since a Q(V) model delivers its whole charge by then and the
       netlist's inverters do not. The ramp-end charge is now reported and
       not judged, and playback stands as a check of the model writer
       (``tests/test_charge_steps.py``).
   * - 24.7
     - A table of two points makes the generated branches a bare else,
       which openvaf refuses.
     - low
     - One segment is written without branches, and a two-point table is
       tested.
     - Built: ``tests/test_charge_steps.py`` writes a two-point table as
       one segment and compiles it with openvaf.
   * - 24.8
     - Under q = C(V)·V the largest relative error is at step 2 (-1.3 to
       -1.2 V, -8847%), where C(V) crosses zero and the expected dQ is
       -0.000201 fC, not at the top step.
     - medium
     - The comparison divides by the magnitude of the expected dQ and the
       fault's message names the first failing step.
     - tests/test_known_answer.py, with steps just inside and past 1% of
       a negative and a positive expected dQ. Under the charge_cv fault
       every step misses, the first at step 0 (-557.7%) and the worst at
       step 2 (-8847%).
   * - 24.9
     - The plan names none of the tests the specification asks for.
     - medium
     - They are added: the stepped integral on a linear capacitor and a
       diode-like law, known-answer steps just inside and past 1%, and the
       two-method bound just inside and past with each bound the larger.
     - Built: ``tests/test_charge_steps.py`` holds the stepped integrals,
       the two-method bound just inside and past 2.0 fF and 3.0 fF, garbled
       tables, an openvaf refusal and the header line of a cell that was not
       stepped.
   * - 24.10
     - CI time: 32 stepped transients of the sample cost about 2.3
       core-minutes with 1.5 ns holds and 7.7 with 6 ns holds, from a CI of
       58 minutes on 2 cores.
     - medium
     - The selective holds of row 24.3, and the cost measured before the
       sample grows.
     - Built: 48 steps with these holds cost about 38 s a stepped
       transient; the four stepped sessions of the sample took 22 core-minutes
       in all. The sample does not run them.
   * - 24.11
     - The cache key resolves a deck's OSDI paths against the working
       directory, where ngspice runs in the deck's folder: a deck-relative
       ``pre_osdi`` fails to hash from elsewhere.
     - low
     - OSDI paths resolve against the deck's folder and count by name and
       content, as included files do.
     - tests/test_cache.py, and the rendered known-answer deck in
       tests/test_known_answer.py.

The reviewer also found that held: q = C(V)·V misses every one of the 30
steps by at least 5.56% (step 15, 0 to +0.1 V), 5.6 times the bound; openvaf
compiles both forms and ngspice loads them with ``pre_osdi`` in ``.control``;
stepping CLK through its threshold or opening dlhq_1's latch at mid-rail
changes no stored state; and exactly measured, stepped and ramp values agree
within 0.01% for every state of dfrbp_1 CLK, dfrbp_1 D with RESET_B high and
dlhq_1 D and GATE at both corners.

Found in the scan flip-flop's library run
-----------------------------------------

``make library`` at commit cb320dc left sdfbbp_1's SCD hold_rising
rise_constraint out at 0.972 V: verify failed it at value plus 3 ps at nine
points of small slews. Direct runs with the searched edges moved later found
the cause in the stimulus that the search and verify share, not in the
search.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - L1
     - 0.5 ns between the end of the clock pulse and old value (1.0 and
       1.1 ns) and the searched edges (from 1.5 ns) leave the cell
       unsettled at 0.972 V and 85 C. For SCD hold rise at 18.6 ps slews the
       relaxed delay was 392.6 ps from 1.5 ns and 376.9 ps from 2.5 and
       3.5 ns, and a trial at -166 ps took 556 ps against 383 ps. For
       dfrbp_1 D hold rise the settled boundary lies 4 to 6 ps below the
       released table's -85.18 ps.
     - high
     - The searched edges move from 2.5 ns in the search and in verify
       (``QUIET`` and ``READY``). The libraries made before are withdrawn
       from ``release/`` until ``make library`` runs again.
     - ``tests/test_settling.py`` (a further nanosecond moves the relaxed
       delay by under 0.5 ps and a trial by under 2 ps, and the former gap
       fails); ``tests/test_search.py``.
