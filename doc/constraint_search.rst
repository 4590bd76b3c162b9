Constraint search
=================

Setup and hold of D to CLK are searched inside the cell's ngspice session, one
search per table entry, and the session echoes one ``RESULT`` line per search.
The searches are rendered only when ``--arcs`` asks for them, for example::

    jotchar characterise --corner typ_0p972V_85C --arcs D:setup_rising:rise

The deck then holds those searches alone, in a run folder and cache entry of
its own. The written library does not carry constraint tables yet (see
``signoff/pending``).

Offsets and criterion
---------------------

A setup value is how far the data edge's 50% point leads the clock's 50%
point, and a hold value how far it lags it. Both may be negative. A trial
places the data edge at the offset, runs one transient and decides it by
vector indexing on Q:

.. list-table::
   :header-rows: 1

   * - search
     - Q before the edge
     - the trial passes when
   * - setup, D rising
     - 0, from the clear pin
     - Q reaches 90% of the supply and does not drop below it again before the window ends
   * - setup, D falling
     - 1, from a clock pulse with D high
     - Q reaches 10% and does not rise above it again
   * - hold, D rising
     - 0
     - Q stays below 10% from the clock ramp to the window's end
   * - hold, D falling
     - 1
     - Q stays above 90%

The window ends at the later of 1 ns and three relaxed clock-to-Q delays after
the clock's 50% point. The relaxed delay is measured in the same session,
once per clock slew and data sense, with the data edge a whole data ramp
(of the largest data slew) plus 1 ns ahead of the clock.

Search
------

Each search starts from a prediction. The first entry of a table uses the
kit's own table at the nearest shipped corner, and every other entry uses the
neighbour solved before it in its row, or else in its column. The bracket is
the prediction ±16 ps. While both ends pass, or both fail, the bracket moves
towards the boundary and doubles, at most 8 times. It is then halved until it
is 0.25 ps wide, and the passing end is reported. A search that does not
straddle its boundary after 8 doublings, that finds the passing end below the
failing one, or that does not reach its resolution in 14 halvings prints an
error line, and the session fails.

The search is tested on stand-in flip-flops in ``tests/cases/standin_ff.sp``,
ideal sample switches whose boundaries follow from the clock slew, for both
signs of setup and hold. The convergence test reruns one search and one delay
point with ten times tighter tolerances and a 0.5 ps maximum step.

Measured
--------

All four D tables on the 7 by 7 base grid were searched at both locked
corners by ``jotchar characterise --arcs
D:setup_rising:rise,D:setup_rising:fall,D:hold_rising:rise,D:hold_rising:fall
--corner typ_1p20V_25C,typ_0p972V_85C`` at commit 95a7539, with two sessions
at a time on an 8-core machine that was running three more ngspice processes.
The results are not committed.

.. list-table::
   :header-rows: 1

   * - corner
     - searches
     - transients a search (mean, worst)
     - session transients
     - wall time
   * - typ_1p20V_25C
     - 196
     - 11.1, 14
     - 2194
     - 2334 s
   * - typ_0p972V_85C
     - 196
     - 11.3, 16
     - 2236
     - 2369 s

The architecture's target is 6 transients a search. No cold-bracket run was
made for comparison.

At typ_1p20V_25C, on the 16 grid points that the kit's 4 by 4 tables share
with ours, the median error against the kit's tables is 4.9% (setup, D
rising), 8.4% (setup, D falling), 30.6% (hold, D rising) and 40.7% (hold, D
falling), every one of them below the kit's value, and 21.7% over all 64
entries. Setup plus hold of the same entry is 0.24 ps (median) and at most
0.51 ps over both grids, which is finding 4.1 of ``doc/design_review.rst``.
