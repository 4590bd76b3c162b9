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
       result). The search that must see failing trials is not built yet
       (constraint search).
   * - 2
     - Hold of dfrbp_1 is negative (down to about -700 ps at large data slew),
       so a bracket of [0, 1.1 ns] passes at both ends.
     - high
     - Signed offset, predicted bracket, widening by doubling.
     - Not built yet (constraint search): an all-negative hold table and a
       search whose first bracket does not straddle.
   * - 3
     - Pushout of a latch judged on clock-to-output is negative and can never
       pass.
     - high
     - Latch setup judged on D to Q, hold on a 10% glitch bound, the clock gate
       on GCLK.
     - Not built yet (latches and pushout).
   * - 4
     - Refining the 4 by 4 constraint grid and running both criteria takes
       over an hour per corner of dfrbp_1.
     - high
     - Base grid with geometric points, fitted centre points checked by
       leave-one-out, capture only unless pushout is asked for, warm starts.
     - Not built yet (constraint grid). The CI time on 2 cores of the delay
       pipeline is given in ``reports/characterisation.md``.
   * - 5
     - The XN6 fault reruns the whole cell inside signoff's fault step.
     - high
     - ``--arcs`` renders a deck for one table with its own hash.
     - Not built yet (``--arcs`` and the fault entry).
   * - 6
     - With dfrbp_1 alone in the sample, the wrong-edge latch fault changes
       nothing that signoff reads.
     - high
     - The fault lands together with dlhq_1, which joins the CI sample.
     - Not built yet (latches).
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
     - Not built yet (constraint grid); the covering run is verify at the
       unseen constraint points.
   * - 10
     - Each added cell costs far more CI time than planned.
     - medium
     - Budget of 15 to 20 minutes per added cell on 2 cores; the sample grows
       only as the search gets faster.
     - The CI time on 2 cores in ``reports/characterisation.md``.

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
       and the CI run reports. For constraints no bar exists until the goal is
       added with the constraint tables.
     - The reference check in every CI run; the constraint goal is listed on
       ``signoff/pending``.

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

These came up while the search, the fit and the constraint verify were
written and run on sg13g2_dfrbp_1. Constraint tables are not written to the
library until they are settled.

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
       -93.75 to -93.0 ps by direct runs). Over the whole searched grid at
       both corners, setup plus hold is 0.24 ps (median). The kit's own
       tables hold a window of about 50 ps there, and our hold tables lie
       30.6% and 40.7% (median) below them at 1.2 V (run named in
       ``doc/constraint_search.rst``).
     - high
     - None yet. Choosing the pushout criterion for the written library, or
       a hold criterion with its own margin, changes the architecture and
       needs its own review.
     - ``tests/test_verify_constraint.py`` (direct runs on both sides of
       setup and hold); rows ``plan:arc:sg13g2_dfrbp_1:D:hold_rising`` and
       ``plan:arc:sg13g2_dfrbp_1:D:setup_rising`` on ``signoff/pending``.
   * - 4.2
     - Leave-one-out in log slew condemns smooth, steep intervals that
       bilinear interpolation reproduces exactly: a table linear in slew with
       a slope above about 8 ps per ns misses by over 1 ps at 1.263 ns.
     - medium
     - An interval needs a simulated point only where it needs a point at
       all, so the flow should condemn an interval only when its centre
       difference also exceeds the budget. ``jotchar/fit.py`` reports both
       figures for each interval, and the flow that uses them is not built.
     - ``tests/test_fit.py``
   * - 4.3
     - Setup of D rising is concave in slew at large slews (the slope falls
       from about 0.16 to 0.095 ps per ps between 0.5 and 2.5 ns at 1.2 V), so
       bilinear interpolation on the base grid misses the centre of the last
       interval by about 12 ps, far beyond the ±3 ps budget.
     - high
     - The last intervals of both axes need simulated centre points, which
       grows the session; see 4.4.
     - Not built yet; the covering run is verify at the unseen constraint
       points.
   * - 4.4
     - One corner's D searches (4 tables of 49 entries) took about 2200
       transients, 11.1 to 11.3 a search, and 39 minutes beside other runs
       (``doc/constraint_search.rst``), before any centre points are added.
       That leaves no room in the CI hour for both corners and the faults.
     - high
     - The search needs fewer transients (a tighter prediction from both
       solved neighbours, or a secant step) before constraints join the CI
       sample.
     - Row ``plan:method:search_cost`` on ``signoff/pending``.
