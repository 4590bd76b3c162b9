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
