Pin charge
==========

The library's pin capacitance comes from the ramp method of the delay session
(``doc/method.rst``): each input is ramped up and down at the smallest index
slew in every legal static state of the other inputs, and the charge is
integrated until the pin current has settled. We check it with a second
method, in which the same swing is applied in small voltage steps, and we
write a Verilog-A charge model of each pin from the stepped Q(V).

Second method
-------------

Each cell and corner has a stepped session of its own,
``build/runs/CORNER/CELL/charge_steps/``, planned and run by
``jotchar charge`` with the same .spiceinit, cache and ``jotchar run``
machinery as the other sessions. The delay session and its cache entry are
not touched. For each pin and state the session runs two transients:

* the ramp method's transient again, with the same sources, so that the
  voltages of the cell's internal nets at the end of each edge can be
  compared with those of the stepped transient;
* the stepped transient, with the same preamble as the ramp method (two clock
  pulses on a clock pin, the clear and preset pins released to their levels),
  then the pin stepped from 0 V to the supply in 48 steps and back down in 48
  steps.

Each step is a 5 ps ramp and a hold. The hold is 10 ns for a step whose
middle lies between a third and two thirds of the supply, where the cell's
inverters switch and settle slowest, and 3 ns elsewhere. Every step must
have settled by the end of its hold: its pin current must stay below 0.1% of
the step's peak over the last 0.1 ns. A step that has not settled is an
error line, and the session stops and stores nothing.

Charge is read from a charge meter, not from the sampled current. A
current-controlled source copies the pin source's current into 1 fF, so the
meter's voltage in volts is the charge in fC, and 1e15 ohm across it carries
the standing pin current of the operating point. The charge of a step is the
difference of the meter between the ends of two holds, with nothing
subtracted. Integrating the sampled current fails on steps this short, since
a 5 ps ramp gets about one time step (design review 24.1), and subtracting
the current just before each step removes the tail of the last step over the
whole next hold (design review 24.2). A 2 fF capacitor is stepped beside the
pin in every transient and must read back within 1%.

Q(V) of an edge is the running sum of its step charges at the step voltages,
from 0 at 0 V. The stepped capacitance of the edge is its ΔQ/ΔV over the whole
swing. For each pin, state and edge it must agree with the ramp method's value
within 2% of the ramp value or 0.05 fF, whichever is larger. A pin that misses
in any state or edge keeps no capacitance attributes in the library.
``assemble`` names it in the header comment with both values, and
``jotchar charge`` prints it and records it in ``build/charge/CORNER.json``.
The command then exits 1, as ``verify`` does when a check misses.

Where the two methods leave the cell in different end states, the stepped
value differs from the ramp value by a real amount and not by an error of
either method. The design review found this on RESET_B's fall, where stack
nodes under its NMOS float at -0.197 V after the ramp and at -0.101 V after
the steps. Such a state is treated as a miss like any other. The internal
nets that end the edge more than 20 mV apart under the two methods are named
beside the miss as its cause.

Where a cell and corner has no stepped session in the cache, ``assemble``
keeps the ramp method's capacitance and says in the header that the second
method was not run for it. The CI sample does not run it.

Step count
~~~~~~~~~~

The count was chosen on the Q(V) curve rather than on the whole-edge value,
since the total does not depend on the path (design review 24.5). We ran
dfrbp_1 CLK (D 0, RESET_B 1) at typ_1p20V_25C with 6, 12, 24 and 48 steps an
edge, took each Q(V) as the piecewise-linear curve that a model plays back,
and compared it with the 48-step curve at the 48-step voltages, which hold
every coarser count's own points. At those own points every count agrees
within 0.2%, because Q is a function of V once each step has settled, so the
whole difference lies between the points.

CONVERGENCE_TABLE

No count below 48 comes within 1% of the edge's total, so the count is 48
(``STEPS`` in ``jotchar/charge_steps.py``), and the peak C(V) is still
growing at 48 steps. COST_TEXT

Holds
~~~~~

The review sized the holds at 12 steps (5 ns and 1.5 ns). At 48 steps a step
can land where an inverter's gain is highest. dfrbp_1 D (CLK 0, RESET_B 1)
needed 5.22 ns at 1.2 V (0.575 V to 0.6 V) and 7.12 ns at 0.972 V (0.506 V to
0.486 V), so the long hold is 10 ns. With 1.5 ns holds elsewhere, RESET_B
(CLK 0, D 0) at 1.2 V had not settled at 0.325 V to 0.35 V, because the
floating stack nodes under its NMOS were still drifting from earlier steps.
With 3 ns holds every step of that state settled within 0.5 ns at both
corners, and with 10 ns holds everywhere within 1 ns.

Results
~~~~~~~

RESULTS_TEXT

RESULTS_TABLE

Verilog-A playback
------------------

``jotchar charge`` writes ``build/va/CORNER/CELL_PIN.va`` for each
characterised input pin. Its Q(V) tables come from the stepped session in the
states that set the library's rise_capacitance and fall_capacitance, one
table per edge, and the integer parameter ``falling`` picks the table (0 for
the rise, 1 for the fall). OpenVAF has no ``$table_model``, so each table is
written as piecewise-linear if/else branches over V(p, n), the end segments
carried on beyond the table, and ``I(p, n) <+ ddt(charge)``. A table of two
points is written as one segment without a branch, since openvaf refuses a
bare else (design review 24.7). Every table is checked before any model is
written (at least two points, every value finite, V strictly rising), and
every model is compiled with openvaf before any playback. A refusal stops the
command with openvaf's message.

No timing tool reads the models, so they are played back in ngspice. The
playback session, ``build/runs/CORNER/CELL/charge_playback/``, holds the
transistor netlist and each model's rise and fall instance, each on its own
copy of the pin's source and with its own charge meter, under the ramp
method's sources and slew in the state that sets each edge's value. The model
must agree with the netlist within 2% over each whole edge (from the ramp's
start to the next edge) and in the charge delivered by the ramp's end (design
review 24.6). A model that misses either is deleted from ``build/va`` and
listed.

A ddt(Q(V)) model delivers Q(VDD) - Q(0) under any ramp, so the whole-edge
check tests the model writer alone. By the ramp's end the model has also
delivered its whole charge, since its charge follows V with no lag, whatever
the table's shape. The netlist has not: the Miller charge of the internal
inverters still flows after a fast edge. The ramp's end check therefore
measures the share of the charge that arrives after the ramp, and no Q(V)
model can pass it where that share passes 2%.

PLAYBACK_TEXT

PLAYBACK_TABLE

The run
-------

RUN_TEXT
