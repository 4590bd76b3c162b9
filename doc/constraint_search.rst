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
