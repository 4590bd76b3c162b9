Constraint search
=================

Setup and hold of D to CLK are searched in ngspice, one deck a table, and
written to the corner's library on their own index. Each deck holds the
relaxed trials of its stored value and one search per table entry, and it
echoes one ``RESULT`` line per search. The full flow plans the four D tables
of sg13g2_dfrbp_1 beside its delay deck; ``--arcs`` plans the same decks
alone, so that one table can be made again in minutes and both runs share
a cache entry::

    jotchar characterise --corner typ_0p972V_85C --arcs D:setup_rising:rise
    jotchar characterise --corner typ_0p972V_85C --arcs D:setup_rising:rise --pushout off

A run with ``--arcs`` writes its tables to a library of their own under
``build/lib/arcs/``, which ``jotchar verify`` with the same options checks.
The corner's library carries one criterion, the default.

Trial
-----

A setup value is how far the data edge's 50% point leads the clock's 50%
point, and a hold value how far it lags it. Both are signed, and a larger
offset is always the passing side. Every output carries 1 fF, the kit's
min_capacitance, in each trial and relaxed run. Q starts at the complement of
the value that the clock edge must store, so that a passing trial is an output
transition.

.. list-table::
   :header-rows: 1

   * - table
     - stored value
     - Q before the edge is set by
     - D
   * - setup_rising rise_constraint
     - 1, the new value
     - RESET_B low, then released
     - 0, rising at the offset
   * - setup_rising fall_constraint
     - 0, the new value
     - a clock pulse with D high
     - 1, falling at the offset
   * - hold_rising rise_constraint
     - 0, the old value
     - a clock pulse with D high
     - falls to 0 after the pulse, rises at the offset
   * - hold_rising fall_constraint
     - 1, the old value
     - RESET_B low, then released
     - 1, falling at the offset

Reset is released at 0.2 ns, the pulse lasts from 0.5 to 1.0 ns and D falls
to the old 0 at 1.1 ns, all with 18.6 ps edges. From 2.5 ns only the searched
data edge and the clock edge move. The gap was 0.5 ns shorter until the
scan flip-flop's library run, where sdfbbp_1's select and dfrbp_1's master
had not settled from the pulse at 0.972 V (design review row L1); a further
nanosecond now moves nothing (``tests/test_settling.py``). A trial passes when

* Q reaches within 10% of the stored value's rail after the clock ramp
  starts and does not come back past that level before the window ends, the
  window ending at the later of 1 ns and three relaxed delays after the
  clock's 50% point, and
* under ``--pushout f`` (default 0.2), the delay from the clock's 50% point to
  Q's last 50% crossing before it reached the rail is at most (1 + f) times
  the relaxed delay.

The relaxed delay is measured in the same deck for every clock slew, with
the data edge 1 ns plus a whole fast ramp away on the side that does not
disturb. ``--pushout off`` judges capture alone, and ``--pushout`` refuses a
fraction that is not above 0 and below 1.

Search
------

Entries are searched row by row (data slew, then clock slew), and each search
starts from a prediction:

.. list-table::
   :header-rows: 1

   * - entry
     - first trial
   * - the table's first
     - a scan of five trials spread over one relaxed delay around the kit's
       value at the nearest shipped corner
   * - first row, first column
     - a line in the square root of slew through the two solved entries
       before it, or the one there is
   * - every other
     - the parallelogram v(i, j-1) + v(i-1, j) - v(i-1, j-1)

A constraint table is close to a sum of a data-slew term and a clock-slew
term, so the parallelogram is usually within a fraction of a picosecond.

Each trial also gives a continuous measure, negative on the passing side and
zero at the boundary, where it has one:

.. list-table::
   :header-rows: 1

   * - trial
     - measure
   * - under pushout, flip-flop or latch setup
     - the delay less its limit, for a trial that captured
   * - under capture alone
     - -exp(-(delay - relaxed delay) / tau) for a trial that captured, once
       tau is known
   * - latch hold
     - the largest excursion of Q from its stored rail less 10% of the swing,
       unless Q crossed half the swing

Near a metastable capture the delay grows as -tau ln(offset - boundary), so
the exponential falls linearly to zero at the boundary. Taking the delay
against the relaxed delay of its own slew keeps the measure's scale the same
across a row. tau is fitted after each solved entry from the two captured
trials with the longest delays among those at least 0.5 ps past it, the
boundary being taken half a resolution step below the passing end, and kept
when no such pair exists. A latch whose Q flipped shows the whole swing
wherever the trial lay, so a flip has no measure.

The second trial of a predicted entry is a Newton step from the first on its
measure, moved 0.125 ps further towards the side that the first did not
reach. Its slope is the one that the entry above left in the same column (at
the same clock slew), or along the first row the one that the entry to its
left left. An entry leaves the slope of its final bracket where both ends
have a measure, or of the passing end's last two trials, and only where two
measures on one side differ by more than 2% of either, so that a delay that
never pushes out gives no slope. When the two trials do not straddle, two
measured trials on one side give the next trial at the zero of their line,
moved 0.125 ps on (once an entry), and otherwise the search widens one-sided
from the inner end by twice the largest error so far of the rule that
predicted the entry (the one neighbour, the line or the parallelogram), at
least 1 ps, doubling at every step. After the first entry's scan the first
widening is a quarter of a relaxed delay. No move before a bracket goes
further than the widening step.

Inside a bracket each step is false position (Illinois) where both ends have
a measure, nudged 0.05 ps towards the end that did not move last. Where only
the passing end has one and it has just moved, the step is the zero of the
line through its last two trials, nudged 0.05 ps towards it, because every
measure steepens towards the failing side and the line overshoots there.
Otherwise, or when the step would leave the bracket, the search halves. A
kept step lies at least 0.1 ps inside either end. The search ends when the
bracket is 0.25 ps wide and reports the passing end. A search that does not
straddle in 10 widenings, or would need a 25th transient, prints an error
line naming its entry, and the session fails.

Three choices differ from the architecture's wording, each after a measured
table (``doc/design_review.rst``, rows 17.1, 17.2 and 17.9). The first
widening takes the largest error of the entry's own prediction rule rather
than of the whole table, because the line rule of the first row erred by 12
to 16 ps on dlhq_1's D hold_falling fall_constraint at 0.972 V and so put
33 ps brackets around parallelogram predictions that were 0.3 to 1 ps off. A
latch hold trial whose Q flipped has no measure. The Newton step and the
lines run on every measure, not under pushout alone.

The search is tested on stand-in flip-flops in ``tests/cases/standin_ff.sp``,
ideal sample switches whose boundaries follow from the clock slew, for both
signs of setup and hold, with predictions 0.1 to 80 ps off on either side and
with searches that must fail by name, and on the stand-in latches of
``tests/cases/standin_latch.sp``. ``tests/test_search_steps.py`` runs each step
of the deck (prediction, measures, Newton step, false position,
extrapolation, halving and the fit of tau) on values set by hand against a
hand calculation. ``tests/test_constraint_deck.py`` and
``tests/test_latch_deck.py`` check searched values of the kit cells against
verify's plain transients.

Index and fit
-------------

Every table is searched first on the 8-value base grid of both axes: the
kit's four index values, 50, 143 and 267 ps below its second value, and
1780 ps, the log-centre of the last interval (64 searches). In the cell
descriptions the base points are ``added``. A table under a pushout
criterion then gains index values where its own values need them, by the
rule below, so the tables of one cell carry different indices. The written
index adds 30.5 ps, the log-centre of the first interval, on each axis. Its
entries are PCHIP in log slew through the searched values, first down each
searched column and then along each row, and the library's header comment
lists them with the values that the rule added.

The rule (``jotchar/refine.py``) works on one axis at a time. For every
interval of the axis and every searched value of the other axis (a row), the
error of linear interpolation at the interval's log-centre is estimated as
h²/4 times the second divided difference f[x0, x1, x2] in slew, with h the
interval's width in ns and x2 the neighbour on the side whose divided
difference is larger in magnitude. Slew rather than log slew is used because
OpenSTA interpolates linearly in slew. The bound of the row is the larger of
5% of the linearly interpolated value there and 2 ps, and the interval is
flagged where the estimate exceeds a third of it on any row. A third is left
for the other axis and a third for the search, the fit and the simulator.
Judging each row against its own bound matters for tables that cross zero,
where the largest estimate sits on a row of large values.

A flagged interval is split at its log-centre, rounded to 3 digits, and the
new row or column is searched whole. The rule then runs again on the whole
grid, for at most three rounds and six added values an axis. Where an axis
has less room than it has flagged intervals, the largest ratios of estimate
to bound are taken. The first interval is never split, because its centre is
the fitted entry that verify checks at ±3 ps. An interval still flagged when
the rule stops is listed in the header comment and gets a generated verify
point of its own.

Each round is a session of its own (``TAG_round1`` beside the table's folder),
planned from the cached results of the rounds before it, so its deck and its
cache key follow them. A new column is searched first, down the column over
the earlier rows, and a new row then along every column. Each search starts
from the quadratic through the split interval's ends and the neighbour that
the rule took, along the row for a new column and down the column for a new
row. Where the column is new as well, the quadratic's terms are the values
that the same session found just before. The Newton trial takes the slope
carried from the entry solved before it, and widening starts at twice the
round's largest prediction error, at least 1 ps. ``jotchar run`` plans and
runs a table's next round as soon as a round ends, ahead of the sessions still
waiting, so a batch task that runs one table folder finishes that table.
``jotchar plan`` writes every round whose earlier rounds are cached.

A table under capture alone (``--pushout off``) exists for the literal capture
check at its fitted entries and never goes into a corner's library, so it
stays on the base grid and is written on 9 values with 17 fitted entries.

The table that the fixed index failed, dfrbp_1 D setup_rising
fall_constraint at 0.972 V, was characterised and verified alone at commit
bfce0ac with ``jotchar characterise --cells sg13g2_dfrbp_1 --corner
typ_0p972V_85C --arcs D:setup_rising:fall`` and ``jotchar verify`` with the
same options and ``--margins``, on 2 cores shared with other runs. Round 0
searched the 64 base entries, and round 1 added 0.371, 0.618, 0.738, 0.883,
1.06 and 1.5 ns of data slew and 0.371, 0.646, 0.808, 1.01, 1.5 and 2.11 ns
of clock slew (132 searches in 454 transients and 330 s), which filled both
axes to 14 values. Five clock intervals were still flagged at the cap, at
ratios of 0.35 to 0.58. All 43 checks passed. The worst of the ten generated
off-grid points was +0.50 ps against 2 ps at (0.618, 2.30) ns, and the point
of the largest error against its bound was (0.0186, 0.195) ns at +1.89 ps
against 5.05 ps. The fixed index had missed at (0.51636, 2.1) ns by
+2.00 ps against 2 ps.

The fixed 12-value index that the rule replaces came from two splits found
by runs (333 and 414 ps, 696 and 938 ps), after whole-flow tables missed
verify's off-grid bound at (0.81, 2.1) and (0.37, 0.81) ns
(``doc/design_review.rst``, rows 5.1 and 5.2). Setup grows about as the
square root of the data slew, so bilinear interpolation in slew misses the
middle of a wide interval there by several ps, and near-zero hold values are
held to the 2 ps floor of the bound.

Criterion
---------

The architecture's table at 1.2 V, 25 C and 18.6 ps on both slews was made
again with our own search at that entry, in ps, at commit 62e6119 on
2026-12-20, by::

    for f in off 0.05 0.1 0.2; do
      jotchar characterise --corner typ_1p20V_25C --at 0.0186,0.0186 --pushout $f \
        --arcs D:setup_rising:rise,D:setup_rising:fall,D:hold_rising:rise,D:hold_rising:fall
    done

.. list-table::
   :header-rows: 1

   * - table
     - capture
     - f = 0.05
     - f = 0.10
     - f = 0.20
     - kit
   * - setup, D rising
     - 92.39
     - 136.15
     - 120.18
     - 106.41
     - 112.5
   * - setup, D falling
     - 97.53
     - 127.20
     - 119.28
     - 112.11
     - 114.9
   * - hold, D rising
     - -69.59
     - -18.67
     - -41.97
     - -55.29
     - -56.2
   * - hold, D falling
     - -52.58
     - -10.51
     - -20.85
     - -32.41
     - -31.8

Every entry lies within 2 ps of the architecture's table, which was made
with 2 ps steps. Under f = 0.20 the four tables lie 6.1, 2.8, 0.9 and 0.6 ps
from the kit. Under capture alone, setup plus hold of D rising is 22.8 ps and
of D falling 45.0 ps, where the old hold trial, starting from the stored
value, gave minus setup (design review, row 4.1).

Measured
--------

The search of this section was measured with ``jotchar benchmark``, which runs
each table's search and a cold bisection of a 1.1 ns bracket around the kit's
value in one run, at commit 5cd7eeb on 2026-12-21, four sessions at a time on
cores 4 to 7 of the 8-core machine, beside other runs: every table of the four
cells at 0.972 V, dfrbp_1's two CI tables at 1.2 V, and the capture table on
the base grid. ``reports/benchmarks.md`` has every table.

.. list-table::
   :header-rows: 1

   * - tables
     - transients a search (mean)
     - worst
     - against the cold bisection
     - target
   * - flip-flops under pushout (10 tables)
     - 2.99 to 3.41
     - 12
     - 0.20 to 0.23
     - 4
   * - latches (8 tables)
     - 3.12 to 4.56
     - 14
     - 0.21 to 0.30
     - 5
   * - capture alone (1 table)
     - 4.84
     - 14
     - 0.32
     - 6

The cold bisection took 15 transients a search on every table. On the four
tables of the CI sample at 0.972 V the searched values moved by at most
0.24 ps from those of the earlier search, inside the 0.25 ps resolution, and
every check of verify passed in ``make check`` at that commit.

The earlier search is described by its report. The run behind
``reports/constraints_a2cd3f4.md`` (commit a2cd3f4, both locked corners, eight
sessions at a time on an 8-core machine) gave these figures.

* Transients a search: 4.12 to 4.95 on average over the eight tables, 9 to
  11 at worst, against 15 for a cold bisection of a 1.1 ns bracket of the
  same table in the same run (ratios 0.29 to 0.33, four tables), and 6.88 on
  average (14 at worst) for the capture table, where every step is a halving.
* A transient took 0.77 to 1.09 s, and a table session 494 to 719 s.
* Verify with ``--margins``: no table missed. The least margin to the 3 ps
  checks was 1.50 ps (hold of D rising at 0.972 V, at the value plus 3 ps),
  and the worst off-grid error -1.94 ps against a bound of 3.89 ps. The
  least off-grid margin was 0.50 ps, hold of D falling at 0.972 V at (0.085,
  0.195) ns (-1.50 ps against 2.00 ps).
* Signoff's reference check put the four tables 5.05% from the kit's at
  1.2 V (median over the shared entries).

The planted XN6 fault (twice its length) was run by hand in a copy of that
build by searching the table again on the faulted netlist. It moved the
searched entries of D setup_rising rise_constraint at 0.972 V by -9.44 to
+0.67 ps under f = 0.2 (+0.62 ps at 18.6 ps on both slews, -5.44 ps at
18.6 ps data and 2507 ps clock slew) and by -9.48 to -3.27 ps under capture
alone. Verify left the f = 0.2 table out on 9 of its 35 checks and the
capture table on all 25. The fault is now caught without a search: ``make
netlist-check`` runs ``jotchar verify --netlist`` on the faulted copy of the
kit's subcircuit against both tables as ``make check`` wrote them (section
CI on 2 cores).

Latches
-------

The latches dlhq_1 and dllrq_1 are searched with the same decks, search and
fit, to the edge of the enable that closes them: D setup_falling and
hold_falling to GATE for dlhq_1, and D setup_rising and hold_rising to
GATE_N for dllrq_1. The timing type follows from the description's latch
enable (``GATE`` closes on its falling edge and ``!GATE_N`` on its rising
one), and a description that names the other edge is refused. The index is
dfrbp_1's, with the enable slew on the second axis as in the kit's tables.

A latch is open from time 0 with D at the old value, so Q shows it from the
start and no reset sequence is needed. RESET_B of dllrq_1 is held high. The
closing edge and the data edge are the only events, from 0.2 ns on.

.. list-table::
   :header-rows: 1

   * - kind
     - stored value
     - passes when
   * - setup
     - the new value
     - Q, at the old value when D starts to move, reaches within 10% of the
       new rail and stays there until the window ends, and its delay from
       D's 50% point is at most (1 + f) times the relaxed D to Q delay
   * - hold
     - the old value
     - Q stays within 10% of the swing of the old rail from the start of
       the earlier of the two ramps until the window ends

Setup is judged on the D to Q delay because the latch is open while D moves.
Hold has no output edge to time, so it is judged on the glitch alone, under
either criterion, and every hold step is a halving. The relaxed delay is
measured in the same deck once for each data slew, with the data edge a
whole data ramp plus 1 ns ahead of a closing edge at the smallest enable
slew. At a slower enable slew the data edge would fall inside the closing
ramp, and the delay would then depend on that slew (design review, row 9.1).
The same relaxed run gives the window of both kinds, and a hold table also
runs a relaxed hold trial with the data edge that far behind, which must
keep the value. The window ends at the later of 1 ns and three relaxed
delays after the later of the two 50% points, and the stop is rounded up to
a whole 10 ps, because ngspice failed its last step at a stop of 6.7705 ns
on dllrq_1.

Verify checks the latch tables with its own deck on the kit's netlist, with
the same waves written from Python, its edges from 0.5 ns on, and its own
relaxed D to Q runs.

The sixteen tables were searched at commit 3b83255 on 2026-12-20, six
sessions at a time on an 8-core machine, assembled with ``--arcs`` and
verified with ``--margins``. Every check passed.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - table
     - transients a search (mean, worst)
     - session (s)
     - worst check, error and margin (ps)
   * - 1.2 V
     - dlhq_1
     - setup rise
     - 5.29, 13
     - 289
     - fitted, -0.75 and 2.25
   * - 1.2 V
     - dlhq_1
     - setup fall
     - 5.91, 12
     - 312
     - off-grid, -0.50 and 1.50
   * - 1.2 V
     - dlhq_1
     - hold rise
     - 6.65, 13
     - 351
     - fitted, +0.38 and 2.62
   * - 1.2 V
     - dlhq_1
     - hold fall
     - 6.77, 13
     - 368
     - off-grid, -0.50 and 1.50
   * - 1.2 V
     - dllrq_1
     - setup rise
     - 6.49, 12
     - 289
     - off-grid, +0.50 and 1.50
   * - 1.2 V
     - dllrq_1
     - setup fall
     - 5.24, 11
     - 258
     - fitted, -0.38 and 2.62
   * - 1.2 V
     - dllrq_1
     - hold rise
     - 6.86, 13
     - 402
     - off-grid, +0.50 and 1.50
   * - 1.2 V
     - dllrq_1
     - hold fall
     - 6.53, 13
     - 372
     - fitted, +0.38 and 2.62
   * - 0.972 V
     - dlhq_1
     - setup rise
     - 5.16, 14
     - 247
     - fitted, -1.50 and 1.50
   * - 0.972 V
     - dlhq_1
     - setup fall
     - 5.82, 12
     - 261
     - off-grid, +1.00 and 1.00
   * - 0.972 V
     - dlhq_1
     - hold rise
     - 6.85, 14
     - 368
     - fitted, +1.12 and 1.88
   * - 0.972 V
     - dlhq_1
     - hold fall
     - 7.20, 13
     - 367
     - off-grid, -1.00 and 1.00
   * - 0.972 V
     - dllrq_1
     - setup rise
     - 5.90, 12
     - 236
     - off-grid, +0.78 and 1.30
   * - 0.972 V
     - dllrq_1
     - setup fall
     - 5.33, 14
     - 220
     - fitted, -1.50 and 1.50
   * - 0.972 V
     - dllrq_1
     - hold rise
     - 7.22, 14
     - 412
     - off-grid, -1.00 and 1.00
   * - 0.972 V
     - dllrq_1
     - hold fall
     - 6.90, 13
     - 406
     - fitted, +1.12 and 1.88

A transient took 0.27 to 0.40 s, against 0.79 to 1.22 s for dfrbp_1, because
no reset or pulse precedes the edges. Setup rise under capture alone
(``--pushout off``) of dlhq_1 at 0.972 V took 6.81 transients a search (14 at
worst) and 348 s, and verify's capture check passed at its 25 fitted entries
(least margin 1.50 ps).

Against the kit's tables at 1.2 V, our tables looked up at the kit's 16
entries lie within a median of 0.9% (hold fall), 1.7% (hold rise), 4.7%
(setup fall) and 4.9% (setup rise) for dlhq_1, and 2.8%, 7.9%, 3.1% and 3.1%
for dllrq_1 (the same run, every kit entry above 5 ps in magnitude). The
largest difference is setup fall of dllrq_1 at 18.6 ps data and 2507 ps
enable slew, 193.3 ps against the kit's 162.7 ps.

CI on 2 cores
-------------

``.ci/run`` took 107 minutes on 2 cores with eleven searched tables (commits
a7c6786 and b59ea2e), against the hour that CI is allowed. The sample is now
the architecture's fixed list of six searched tables beside the delay decks
of dfrbp_1 and dlhq_1 at both locked corners:

.. list-table::
   :header-rows: 1

   * - corner
     - tables
   * - typ_1p20V_25C
     - dfrbp_1 D setup_rising and hold_rising rise_constraint
   * - typ_0p972V_85C
     - dfrbp_1 D setup_rising rise_constraint and hold_rising
       fall_constraint, dlhq_1 D setup_falling rise_constraint, and dfrbp_1
       D setup_rising rise_constraint under capture alone on the base grid

``make check`` gives each corner its own ``--tables``, and ``CELL:none``
keeps a cell's delay tables without any of its constraint tables.
Sessions start in order of their expected wall time, the planned
transients times a measured time a transient of their kind, so that the
delay decks, which have the fewest transients and the longest wall time,
no longer run last and alone. pytest runs on every core the process may
use. The XN6 fault no longer searches: ``make netlist-check`` verifies the
default and the capture table that ``make check`` wrote against the faulted
copy of the kit's subcircuit with ``jotchar verify --netlist``, and ``make
check`` runs the same command on the clean copy. Under the fault, the
default table missed 7 of its 37 checks and the capture table 16 of its 17
(signoff's fault step at commit e7e8885).

The fresh-clone run of commit e7e8885 on 2 cores took 50.9 minutes: 30.1 for
the ten sessions (3482 s of sessions), 9.0 for verify, 4.7 for pytest and
6.5 for signoff, of which 6.1 its fault step (``reports/benchmarks.md``).
The delay decks kept their 5 ps step, because the step that follows the
input ramp moved output slews by up to 1.77 ps against tight settings
(``doc/design_review.rst``, row 15.1).

Clock gate
----------

The clock gate lgcp_1 holds GATE in a latch that is open while CLK is low, so
its setup and hold are GATE setup_rising and hold_rising to CLK, searched with
the same decks, search, index rule and fit. GCLK is CLK and the latched value,
which makes it low before every rising CLK edge, so the trials are judged on
GCLK as below. GATE holds its old value from time 0 with CLK low, so no
sequence precedes the edges, which move from 0.2 ns on.

.. list-table::
   :header-rows: 1

   * - table
     - stored value
     - passes when
   * - setup rise, hold fall
     - 1
     - GCLK, low when CLK starts to rise, reaches within 10% of the high rail
       and stays there until the window ends, and its delay from CLK's 50%
       point is at most (1 + f) times the relaxed delay
   * - setup fall, hold rise
     - 0
     - GCLK stays within 10% of the swing of the low rail from the start of
       the clock ramp until the window ends

A stored 0 has no output edge to time, so it is judged on the glitch alone
under either criterion, and its search takes the largest excursion of GCLK
above its low rail, less 10% of the swing, as its continuous measure, as for
a latch's hold. The relaxed delay of each clock slew comes from a trial that
stores a 1 with GATE a whole fast ramp plus 1 ns ahead, whatever the table
stores, because only a GCLK pulse has a delay. A stored 0 under setup also
needs GATE to fall before CLK has lifted GCLK by a tenth of the swing, because
GCLK follows CLK until the latched value falls.

The stand-in gates of ``tests/cases/standin_gate.sp`` (an ideal switch that
opens at a set fraction of the rising CLK edge, and GCLK as CLK times the held
value through a 100 ps line) give known boundaries for all four tables under
both criteria, and a GCLK bump of 0.099 of the swing passes where one of 0.101
fails (``tests/test_gate_search.py``). ``tests/test_gate_deck.py`` checks one
entry of each kit table, at 1.2 V and 18.6 ps on both slews, against verify's
plain transients at ±3 ps.

Non-sequential checks
---------------------

The non-sequential setup and hold of a preset pin against a clear pin (SET_B
against RESET_B of sdfbbp_1, non_seq_setup_rising and non_seq_hold_rising,
rise_constraint) have a trial of their own in the search deck, on the offset of
the preset's release ahead of the clear's, 50% to 50%. Both pins are held low
from time 0, which sets the output, and both are released on rising ramps, the
preset's slew on the first axis. Setup passes when the output reaches within
10% of its low rail and stays there to the end of the window (the clear wins),
and hold when it stays within 10% of the swing of its high rail from the
earlier ramp on (the preset wins), with its dip below that as the continuous
measure. The relaxed run of each preset slew releases the preset alone, a whole
ramp plus 1 ns ahead, and its delay to the output's fall sets the window. No
pushout applies. Setup has no continuous measure yet, so its steps are
halvings: the measure of the reviewed plan, the time at which a failing trial's
output comes back after the clear's release, is not built (design review row
23.1).

Each entry is searched with CLK low (D at 0 and at 1) and with CLK high, and
the largest value is written, because CLK low is the worse level for setup
and CLK high for hold (design review row 23.3). The tables gain values by the
index rule under either criterion, since no criterion applies to them and
they are always written, and their sessions' names carry no criterion.

The trial is tested on the stand-in of ``tests/cases/standin_nonseq.sp``, whose
two boundaries lie 68.32 ps either side of the clear's release, with the first
search's scan 30 ps off on either side (``tests/test_nonseq_search.py``). The
same stand-in with Q's cleared level lifted to 0.099 of the swing passes setup
and with 0.101 fails it, and with a dip of 0.099 of the swing while SET_B ramps
passes hold and with 0.101 fails it. On the kit's sdfbbp_1 at 1.2 V, 25 C,
18.6 ps on both slews and CLK low, a deck of this trial searched 107.28 ps of
setup in 13 transients and -77.33 ps of hold in 10, where the design review's
own bisection had found 107.19 ps (0.3 ps wide) and -77.5 ps (0.5 ps wide); the
kit's values there are 97.8 and -78.2 ps.

Side states
-----------

A pin whose effect on the stored value depends on other pins is searched in
each of its side states, the levels at which the description holds those pins,
and each side state is a session of its own with its own relaxed runs,
prediction chain, carried slope and tau. The written entry is the largest over
the side states, because a larger setup or hold asks more of the data in
either direction. The index rule runs on that largest table, and each side
state's new entries are predicted from its own values. Verify runs every side
state at each offset and passes the check where all pass.

.. list-table::
   :header-rows: 1

   * - table
     - side states
   * - sdfbbp_1 D
     - SCE 0, SCD 0
   * - sdfbbp_1 SCD
     - SCE 1, D 0
   * - sdfbbp_1 SCE
     - D 1 and SCD 0 (stores SCE's inverse), D 0 and SCD 1 (stores SCE)
   * - sdfbbp_1 SET_B non-sequential
     - CLK 0 and D 0, CLK 0 and D 1, CLK 1 and D 0

A side state in which the stored value is the pin's inverse, found by
evaluating the ff group's next_state, takes the trial of the stored value's
edge, the opposite of the table's, with the pin's levels mirrored: SCE
setup_rising rise_constraint with D high and SCD low is the setup of a stored 0
made by SCE rising. A side state in which the pin does not move the stored
value is refused when the description is read. Pins that no trial moves rest
at the description's idle levels (SET_B high) or at 0.

The stand-in of ``tests/cases/standin_scan.sp`` puts a select ahead of a
stand-in flip-flop whose selected value changes as SCE passes 70% of the
supply with D high and SCD low, and 30% with D low and SCD high, so the two
side states' boundaries lie a fifth of SCE's ramp either side of the core's.
``tests/test_scan_search.py`` searches SCE setup rise and fall in both side
states, finds each on its own boundary, and finds the later one written
whichever side state comes first.
