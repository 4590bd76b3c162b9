Method
======

Each cell and corner is characterised in one ngspice session for its delays
and pin charge, and one session for each setup or hold table. The decks are
rendered from ``jotchar/decks/delay.sp`` and ``jotchar/decks/constraint.sp``,
load the kit's models once (``.lib cornerMOSlv.lib mos_tt`` and so on),
include the cell's subcircuit copied from the kit's ``sg13g2_stdcell.spice``
into ``build/netlists/``, and run every transient from their ``.control``
block with ``set num_threads=1`` and a 5 ps maximum step. Python only renders
the decks and reads back the lines that the sessions echo.

The last step of a transient can fall a float sliver short of its stop when
the steps of a quiet tail, all at the maximum step, land on it. ngspice then
ends the transient with "Timestep too small" at its stop time and says that
it aborted, although every point up to the stop is there. dfrbp_1's CLK to Q
at fast_1p65V_m40C and 2.5074 ns stopped 4e-22 s short of 18.91 ns at 64.8 fF.
That transient failed at every stop on the 5 ps grid that we tried, from
18.83 to 25 ns, and passed at two stops off it, while the one at 39 fF failed
at 18.3621 ns, off the grid, and passed at 18.37 and 18.4 ns. No choice of
stop avoids the fault. So every deck, characterisation and verify alike, checks after
each transient that its last point lies within 1 fs of its stop and echoes
``REACHED``. An abort that no ``REACHED`` follows fails the session, and so
does any other error line. Rounding stops to a whole 10 ps, tried first, put
them on the 5 ps grid and made the fault more frequent
(``tests/test_last_step.py`` runs the 39 fF transient).

Each deck names the netlist copy by its path relative to the run folder, so a
copy of the build gives the same decks. The planner writes the copy from the
kit every time it plans, so a stale or edited copy never survives a plan.

Clock to output
---------------

One transient is run for each grid point and each output. The measured output
carries the load of the grid point, and the other output carries 1 fF. The
clear pin is held low for 0.2 ns, which stores a 0, and the data pin is high.
Two clock edges with the grid point's slew then capture a 1 and, after the data
pin has fallen while the clock is high, a 0.

.. list-table::
   :header-rows: 1

   * - figure
     - measured
   * - cell_rise, cell_fall
     - from the clock's 50% point to the output's 50% point
   * - rise_transition, fall_transition
     - from 20% to 80% of the supply (80% to 20% falling)

Every edge of the input is a straight ramp whose 20% to 80% time is the index
slew, so the full ramp lasts slew / 0.6. Each measurement is made by vector
indexing on the saved waveforms: the first sample past the threshold after the
clock ramp starts, interpolated linearly with the sample before it. A missing
crossing, an output that was already past its threshold, or an output that is
not within 1% of its rail at the end of its window prints an error line, and
any error line fails the session.

The delay of Q depends on the load of Q_N, because the Q_N inverter couples
back onto the slave node that also drives Q. At 1.2 V, 18.6 ps and 39 fF on Q,
cell_rise is 288.3 ps with 1 fF on Q_N and 280.2 ps with 39 fF on Q_N (single
transients of the characterisation deck). Our tables follow the rule of 1 fF
on the output not measured. Signoff's arcs check loads both outputs equally,
so its ngspice values for CLK to Q lie 1% to 3% below our tables at the same
points, inside its 5% bound. CLK to Q_N is not affected.

The delay index is the one that the kit's own tables of the cell carry, with
every interval wider than a factor of 3 split in equal ratios
(``doc/delay_grid.rst``).

Latches and clear arcs
----------------------

Every other delay arc is measured the same way, one transient per grid point
and output, from the 50% point of the arc's own input ramp. Only that input
moves at the grid point's slew; every other edge is a ramp at the smallest
index slew.

.. list-table::
   :header-rows: 1

   * - arc
     - timing_type
     - stimulus
   * - GATE to Q (dlhq_1), GATE_N to Q (dllrq_1)
     - rising_edge, falling_edge
     - the latch is closed, D moves, and the opening edge passes a 1 to Q;
       it closes, D falls, and the next opening edge passes the 0
   * - D to Q of both latches
     - combinational, positive_unate
     - the latch is held open while D rises and then falls
   * - RESET_B to Q and Q_N (dfrbp_1), RESET_B to Q (dllrq_1)
     - clear (positive_unate) on Q, preset (negative_unate) on Q_N
     - a 1 is stored (one clock pulse, or the latch opened on D high), each
       side state of the description is set in turn, then RESET_B falls

A clear arc has no ``when``, so each of its tables holds, entry by entry, the
largest value over the side states that the description lists: the delay of
the slower side state and the slew of the side state with the larger slew.
The two need not be the same state, and the larger slew is the pessimistic
one for the stage that the output drives. For dfrbp_1 at 0.972 V, 0.99 ns of
RESET_B slew and 2.2 fF on Q_N, the preset edge takes 697.8 ps with a
49.4 ps rise_transition with CLK high and 623.1 ps with 70.3 ps with CLK low
(``tests/test_clear_slew.py``), so a slew taken from the slower state would
be 30% short. A bench that took it so missed 11 of 48 RESET_B slew checks of
dfrbp_1 at 0.972 V, and found the two states parting from about 0.5 ns of
RESET_B slew. The side state matters for the delay too. For dfrbp_1 at 0.972 V, RESET_B to Q
cell_fall is 388 ps with CLK low and 365 ps with CLK high at 18.6 ps and
1 fF, and 984 ps against 1154 ps at 2.5 ns and 23.4 fF; D changes it by
less than 0.5 ps. For dllrq_1 the closed latch is the slower by up to 3%
(single transients of the characterisation deck at four grid points, both
corners for dfrbp_1 and 0.972 V for dllrq_1).

The timing_type of the enable arc is derived from the latch's enable
function: ``GATE`` opens on the rising edge, ``!GATE_N`` on the falling one.
The clear arcs carry only the edge that the clear makes (cell_fall and
fall_transition on Q, cell_rise and rise_transition on Q_N).

The stimulus of each arc was compared at one grid point with the kit's
tables at 1.2 V (slew 96.6 ps, load 23.4 fF, one run of our characterisation
deck against the kit's bilinear lookup). Every delay of the three cells lay
2.5% to 7.0% below the kit, as CLK to Q of dfrbp_1 does, and every slew
within 3%, except rise_transition of RESET_B to Q_N of dfrbp_1 (120.4 ps
against the kit's 111.2 ps, 8.4% above).

Second drive strength
---------------------

sg13g2_dfrbp_2 is described as dfrbp_1 is, with the same side states, charge
states and constraint grid, and it is characterised the same way. Only its
delay index differs: the kit's tables of the cell run to 600 fF, so its
refined load index has 10 points (``doc/delay_grid.rst``), and its unseen
points are dfrbp_1's loads doubled, with one moved into the first interval.

Its ten sessions ran at commit 34d9ca7 on 2026-12-20, six at a time on an
8-core machine, and verify with ``--margins`` passed every check at both
locked corners. The delay sessions took 1056 s (1.2 V) and 1226 s (0.972 V)
for 493 transients, and the table sessions 587 to 832 s. The worst error
at the unseen points was RESET_B to Q_N cell_rise, -1.66 ps (-0.77%) at
1.2 V and -4.35 ps (-1.23%) at 0.972 V. The least margin of the setup and
hold checks was 0.50 ps, hold of D falling at 0.972 V at (0.085, 0.195) ns,
as for dfrbp_1. Against the kit at 1.2 V, the delay and slew tables lie
1.3% to 4.2% from the kit's at the median over its 49 entries, and the four
D tables 2.1% to 6.3% over the entries above 5 ps.

Pin capacitance
---------------

In the same session each input is ramped up and down at the smallest index
slew, once for every legal static state of the other inputs. The states are
listed in the cell description. A state is set up by the clear pin and, when
the clock is measured, by one clock pulse that stores the data value. This
ensures that the output does not switch while the pin is measured.

The pin current, less its value at the start of the ramp, is integrated until
it has settled, that is at least 1 ns past the ramp and below 0.1% of its peak.
The charge divided by the swing gives the capacitance of that edge.
rise_capacitance and fall_capacitance are the largest over the states, and
capacitance is their mean. The integral runs past the ramp because the
internal inverters finish switching after a fast edge, and their Miller
charge still flows through the pin (Transistor model with variable gate
capacitance (forum thread), replies 2 and 4).

A 2 fF capacitor on its own source is measured the same way in every session.
The assemble stage refuses a session in which it reads more than 1% off.
``jotchar charge`` checks the values against a second, stepped method and
writes a Verilog-A charge model of each pin, as described in
``doc/pin_charge.rst``.

Setup and hold
--------------

The four D tables of each cell are searched under a 20% pushout criterion
(clock to output for the flip-flop, D to Q for the latches, whose hold is
judged on a glitch under 10% of the swing) and written on their own 13 by 13
index, as described in
``doc/constraint_search.rst``.

Results and cache
-----------------

Every result is echoed as one line of name=value fields::

    RESULT arc=CLK:Q table=cell_rise i1=2 i2=5 criterion=delay value=3.84044E-10 transients=1

The planner writes the list of results it expects. A session fails on an
ngspice error line, a value that is not a finite number, a line with a missing
or unknown field, a result that is missing, repeated or unplanned, or a
missing last line. ngspice is stopped at the first error line, and the
session fails with that line and its place in ``ngspice.log``. Only a clean
session is stored in the cache. The cache key is the SHA-256 of the deck, the
expanded .spiceinit, every OSDI file it loads, every file the deck includes at
any depth (by the name the deck gives it and its content) and the ngspice
binary, so a copy of the build hits the same entries.

Each plan names its cache, relative to the run folder when the cache lies in
the build and absolute otherwise, and ``run``, ``assemble``, ``verify`` and
``report`` read that one. An entry is written to a temporary file beside it
and renamed into place, and it carries a format number and the SHA-256 of its
other fields. On reading, the digest, the field set, the key and the planned
result keys are checked. ``run`` names an entry that fails, moves it aside as
``KEY.json.*.damaged`` and runs its session again; ``assemble`` refuses it and
leaves the last library in place, because a library is also written beside
and renamed.

A new corner is refused before anything is planned when its supply lies
outside 0.9 to 1.65 V or has more than three decimals, or its temperature
lies outside -40 to 125 C or is not a whole number. The README gives the
reasons.

Verification
------------

``jotchar verify`` renders its own decks from ``jotchar/decks/verify_delay.sp``
with fixed stimulus times and ``meas`` statements, and includes the kit's
``sg13g2_stdcell.spice`` directly. At each fixed unseen point of the cell
description it compares the direct run with the written table, interpolated
bilinearly as OpenSTA does. The worst error of a table must be at most 5% or
2 ps, whichever is larger. A table that misses is left out of the library and
named in its header comment.

Setup and hold tables are checked by plain transients of the kit netlist from
``jotchar/decks/verify_constraint.sp``, several to a deck, decided in Python
under the criterion that the library's header names:

.. list-table::
   :header-rows: 1

   * - checks
     - where
     - pass
   * - fitted entries
     - every entry of the 30.5 ps row and column of each table
     - the trial fails at the value less 3 ps and passes at the value plus 3 ps
   * - searched entries
     - the 4 corners of the searched grid
     - the same
   * - off-grid points
     - at most 10 a table, generated from its written index, interpolated
       bilinearly
     - the trial fails at the value less b and passes at the value plus b, b
       the larger of 5% and 2 ps; the direct boundary is then bisected to
       0.5 ps and the error reported
   * - capture table
     - the 17 fitted entries of the ``--pushout off`` table at the new corner
     - no capture at the value less 3 ps, capture at the value plus 3 ps

The off-grid points are generated from each table's own index
(``generated_points`` in ``jotchar/verify_constraint.py``). On each axis four
intervals of the written index are taken: those that the index rule left
flagged first, then the first and the last, then the two others with the
largest ratio of the rule's estimate to the bound. Each is checked at its
log-centre with the other axis on the searched value where that ratio is
largest, so that one axis's error shows alone. At log-centres on both axes
the data-axis and clock-axis errors, of opposite sign in every measured
table, cancel (``doc/design_review.rst``, row 5.3). Two more points lie at the
log-centres of both axes, in the first and in the last cell of the grid.
Past 10 a table the last points are dropped, so flagged intervals keep theirs. No search has seen
any of them, since each lies at a log-centre of the written index on at least
one axis.

``--margins`` bisects the 3 ps checks too, so that their margins can be
reported. A table with any miss is left out of the library and named with
its worst check.

The timed path of ``tests/cases/paths.v`` (two flip-flops, the first one's Q on
the second one's D) is timed by ``sta/paths.tcl`` on the written library and
simulated by ``jotchar/decks/paths.sp`` on the kit netlist. The arrival at the
second D must agree within 10% on each edge.

``jotchar verify --netlist FILE`` makes the same direct runs on another
transistor netlist of the cells, an extraction or a faulted copy, instead of
the kit's. The file must hold a subcircuit of every checked cell, and of
sg13g2_dfrbp_1 for the timed path, with the kit's ports in the kit's order,
or the command stops before any run. Such a run judges the library as it
stands. It prints every miss and exits 1, but it does not rewrite the
library or its list of misses, and its records go under
``build/verify/netlist_NAME/``.
