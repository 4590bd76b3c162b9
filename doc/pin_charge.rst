Pin charge
==========

The library's pin capacitance comes from the ramp method of the delay session
(``doc/method.rst``): each input is ramped up and down at the smallest index
slew in every legal static state of the other inputs, and the charge is
integrated until the pin current has settled. We check it with a second
method, in which the same swing is applied in small voltage steps, and we
write a Verilog-A charge model of each pin from the stepped Q(V).

Known-answer test
-----------------

Before any pin is measured by charge, we check that the charge path works on a
device whose answer is known. The device is the variable capacitor of
Transistor model with variable gate capacitance (forum thread), replies 2
and 4, written in charge form in ``va/thread_capacitor.va``::

    I(p, n) <+ ddt(c0 * V(p, n) + c1 * ln(cosh(V(p, n))));

with c0 = 0.4290956 fF and c1 = 0.50833231 fF, so that dQ/dV is the thread's
C(V) = c0 + c1 tanh(V). ``jotchar known-answer --build BUILD`` (``make
charge-check``) compiles the source with openvaf into
``BUILD/va/thread_capacitor.osdi``, renders ``BUILD/known_answer/deck.sp``
with the kit's .spiceinit beside it, and runs it with one thread. The deck
loads the model with ``pre_osdi`` inside ``.control``, by a path from its own
folder, and passes c0 and c1 on its ``.model`` line, so the deck and the
comparison hold the same values. A source that openvaf refuses fails with
openvaf's message before ngspice is started.

A voltage source steps the capacitor from -1.5 V to +1.5 V in 30 steps of
0.1 V. Each step is a 10 ps ramp followed by a 90 ps hold, with a 1 ps time
step. Steps are numbered from 0, so step 0 runs from -1.5 V to -1.4 V and
step 29 from +1.4 V to +1.5 V.

Charge is read from a meter, never from the sampled current, because an
integral of the sampled current misses 1% on half the steps of the correct
capacitor (design review row 24.1). A current-controlled source copies the
stepping source's current into 1 fF with 1e15 ohm to ground. The copied
current is minus the capacitor's, so the meter's voltage rises by the
capacitor's charge over 1 fF, and a step's charge is the meter's change over
the step times 1 fF. Each step must reach its level within 1 µV, and the
meter must gain less than 0.01% of the step's charge over the second half of
the hold. Either failure is an error line that stops the session.

For step k from V(k) to V(k+1), the expected charge is::

    dQ = c0 (V(k+1) - V(k)) + c1 (ln cosh V(k+1) - ln cosh V(k))

Its error is (measured - expected) / |expected|, and a step passes within 1%.
The magnitude is taken because the expected dQ changes sign at step 2
(-1.3 V to -1.2 V), where C(V) crosses zero near -1.235 V and the expected
dQ is only -0.000201 fC. The command prints every step's line and a verdict
line, and exits non-zero when any step misses. A missing or repeated step, a
value that is not finite, an unparsed ``RESULT`` line and any ngspice error
line fail the run.

The ``charge_cv`` fault (``tests/faults/charge_cv.patch``) writes the form
of the thread's reply 3, q = C(V)·V. Its dQ/dV is C(V) + c1 V (1 - tanh²(V)),
not C(V) (reply 4), so every step misses. The fault's ``says`` string is the
miss line of its first failing step, ``miss known-answer step 0 (-1.5 V to
-1.4 V)``.

These figures are from ``make charge-check`` on an export of commit 7627c75,
on 2026-12-21, with and without the patch, on one core.

.. list-table::
   :header-rows: 1

   * - form
     - step
     - measured dQ (fC)
     - expected dQ (fC)
     - error
   * - charge, worst step
     - 27 (+1.2 V to +1.3 V)
     - 0.086020
     - 0.086020
     - -0.00033%
   * - charge, zero crossing
     - 2 (-1.3 V to -1.2 V)
     - -0.000201
     - -0.000201
     - -0.000024%
   * - q = C(V)·V, first miss
     - 0 (-1.5 V to -1.4 V)
     - -0.017191
     - -0.002614
     - -557.7%
   * - q = C(V)·V, worst step
     - 2 (-1.3 V to -1.2 V)
     - -0.018016
     - -0.000201
     - -8847%
   * - q = C(V)·V, smallest miss
     - 15 (0 V to +0.1 V)
     - 0.047976
     - 0.045447
     - +5.565%

The ngspice session takes under 0.2 s, and the whole command about 3 s.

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
with the finer curve within 0.1% of the total, because Q is a function of V
once each step has settled, so the whole difference lies between the points.

.. list-table::
   :header-rows: 1

   * - steps an edge
     - whole edge, rise and fall (fF)
     - peak C(V), rise (fF)
     - largest Q(V) difference from 48 steps, rise and fall
     - session (2 transients)
   * - 6
     - 3.7495, 3.7486
     - 6.270
     - 9.43%, 9.37%
     - 7.3 s
   * - 12
     - 3.7500, 3.7482
     - 9.475
     - 5.87%, 5.81%
     - 12.9 s
   * - 24
     - 3.7509, 3.7472
     - 14.729
     - 2.60%, 2.64%
     - 22.6 s
   * - 48
     - 3.7528, 3.7454
     - 18.831
     - 0
     - 39.5 s

No count below 48 comes within 1% of the edge's total, so the count is 48
(``STEPS`` in ``jotchar/charge_steps.py``). The same rule applied to 48
against 96 steps gives 0.88% on the rise and 0.80% on the fall, with a peak
C(V) of 19.57 fF at 96 steps, so 48 steps also lie within 1% of a finer
curve (96 steps cost 112 s a session). A stepped transient of
48 steps covers 515 ns and costs about 38 s of one core, against 11 s at
12 steps and about 1.5 s for the ramp method's transient. The stepped sessions
of this run took 575 s (dfrbp_1, 12 states) and 90 s (dlhq_1, 4 states) at
typ_1p20V_25C and 581 s and 102 s at typ_0p972V_85C, 22 core-minutes in all.

The whole-edge value moves by 0.09% from 6 to 48 steps (0.19% to 96),
upward on the rise and downward on the fall. This is most likely the meter
taking the small change of the standing pin current with the pin's voltage
over a longer transient, and it is far below the bound.

Holds
~~~~~

The review sized the holds at 12 steps (5 ns and 1.5 ns). At 48 steps a step
can land where an inverter's gain is highest. dfrbp_1 D (CLK 0, RESET_B 1)
needed 5.22 ns at 1.2 V (0.575 V to 0.6 V on the rise) and 7.12 ns at
0.972 V (0.486 V to 0.466 V on the fall), so the long hold is 10 ns. With
1.5 ns holds elsewhere, RESET_B (CLK 0, D 0) at 1.2 V had not settled at
0.325 V to 0.35 V, most likely because the floating stack nodes under its
NMOS were still drifting from earlier steps. With 3 ns holds every step of
that state settled within 0.5 ns at both corners, and with 10 ns holds
everywhere within 1 ns. Every step of every session of this run settled
within its hold.

Results
~~~~~~~

The two methods agree within the bound on every pin, state and edge of
dfrbp_1 CLK and D and dlhq_1 D and GATE at both corners, mostly within 0.35%.
dfrbp_1 D with RESET_B low rises 1.5% (1.2 V) and 2.5% (0.972 V) lower
stepped than ramped, and passes on the 0.05 fF bound, since its capacitance
is below 1 fF.

dfrbp_1 RESET_B misses on its fall, in two states at 1.2 V (+2.35%) and in all
four at 0.972 V (+2.12% to +2.84%), and its rise agrees within 0.45%. The miss
is the end-state difference that the design review found. The stack nodes
under RESET_B's NMOS devices float after the fall and end it at a different
voltage under each method, so the last charge through the gate is not the
same. The session names them beside each miss:

* typ_1p20V_25C, CLK=0 D=0 and CLK=1 D=0: xdut.net8, xdut.net10 and
  xdut.net11 end at -0.198 V to -0.210 V after the ramp and at -0.076 V
  after the steps.
* typ_0p972V_85C, all four states: xdut.net8, xdut.net10 and xdut.net11 end
  at -0.143 V to -0.186 V after the ramp and at -0.044 V to -0.051 V after the
  steps (xdut.net9 -0.169 V against -0.019 V with CLK=0 D=1).

RESET_B's capacitance is therefore left out of both libraries of this run and
named in their header comments. The remedy lies in the method rather than in
the bound (for example a longer settling window on the ramp's fall or a
defined stack voltage before each edge), and it is not part of this change.

.. list-table::
   :header-rows: 1

   * - corner
     - pin
     - state
     - rise: ramp, stepped (fF)
     - rise difference
     - fall: ramp, stepped (fF)
     - fall difference
     - verdict
   * - typ_1p20V_25C
     - dfrbp_1 CLK
     - D=0 RESET_B=1
     - 3.7427, 3.7528
     - +0.0101 fF (+0.27%)
     - 3.7487, 3.7454
     - -0.0034 fF (-0.09%)
     - pass
   * - typ_1p20V_25C
     - dfrbp_1 CLK
     - D=1 RESET_B=1
     - 3.7446, 3.7528
     - +0.0082 fF (+0.22%)
     - 3.7483, 3.7454
     - -0.0030 fF (-0.08%)
     - pass
   * - typ_1p20V_25C
     - dfrbp_1 CLK
     - D=0 RESET_B=0
     - 3.7456, 3.7528
     - +0.0072 fF (+0.19%)
     - 3.7485, 3.7454
     - -0.0032 fF (-0.08%)
     - pass
   * - typ_1p20V_25C
     - dfrbp_1 CLK
     - D=1 RESET_B=0
     - 3.7439, 3.7528
     - +0.0089 fF (+0.24%)
     - 3.7501, 3.7454
     - -0.0047 fF (-0.13%)
     - pass
   * - typ_1p20V_25C
     - dfrbp_1 D
     - CLK=0 RESET_B=1
     - 1.7187, 1.7217
     - +0.0030 fF (+0.18%)
     - 1.7216, 1.7192
     - -0.0024 fF (-0.14%)
     - pass
   * - typ_1p20V_25C
     - dfrbp_1 D
     - CLK=1 RESET_B=1
     - 1.7194, 1.7217
     - +0.0023 fF (+0.13%)
     - 1.7191, 1.7192
     - +0.0001 fF (+0.01%)
     - pass
   * - typ_1p20V_25C
     - dfrbp_1 D
     - CLK=0 RESET_B=0
     - 0.9625, 0.9478
     - -0.0147 fF (-1.53%)
     - 1.0353, 1.0361
     - +0.0008 fF (+0.08%)
     - pass
   * - typ_1p20V_25C
     - dfrbp_1 D
     - CLK=1 RESET_B=0
     - 0.9621, 0.9478
     - -0.0142 fF (-1.48%)
     - 1.0374, 1.0361
     - -0.0013 fF (-0.12%)
     - pass
   * - typ_1p20V_25C
     - dfrbp_1 RESET_B
     - CLK=0 D=0
     - 3.9270, 3.9391
     - +0.0121 fF (+0.31%)
     - 3.7713, 3.8600
     - +0.0887 fF (+2.35%)
     - miss (fall)
   * - typ_1p20V_25C
     - dfrbp_1 RESET_B
     - CLK=0 D=1
     - 4.4775, 4.4915
     - +0.0140 fF (+0.31%)
     - 4.3220, 4.4066
     - +0.0846 fF (+1.96%)
     - pass
   * - typ_1p20V_25C
     - dfrbp_1 RESET_B
     - CLK=1 D=0
     - 3.9336, 3.9447
     - +0.0110 fF (+0.28%)
     - 3.7716, 3.8601
     - +0.0885 fF (+2.35%)
     - miss (fall)
   * - typ_1p20V_25C
     - dfrbp_1 RESET_B
     - CLK=1 D=1
     - 4.3048, 4.3196
     - +0.0147 fF (+0.34%)
     - 4.1539, 4.2296
     - +0.0757 fF (+1.82%)
     - pass
   * - typ_1p20V_25C
     - dlhq_1 D
     - GATE=0
     - 2.7923, 2.8013
     - +0.0091 fF (+0.32%)
     - 2.7959, 2.7960
     - +0.0000 fF (+0.00%)
     - pass
   * - typ_1p20V_25C
     - dlhq_1 D
     - GATE=1
     - 2.7944, 2.8013
     - +0.0069 fF (+0.25%)
     - 2.7978, 2.7960
     - -0.0018 fF (-0.07%)
     - pass
   * - typ_1p20V_25C
     - dlhq_1 GATE
     - D=0
     - 3.2210, 3.2273
     - +0.0062 fF (+0.19%)
     - 3.2233, 3.2216
     - -0.0017 fF (-0.05%)
     - pass
   * - typ_1p20V_25C
     - dlhq_1 GATE
     - D=1
     - 3.2202, 3.2273
     - +0.0071 fF (+0.22%)
     - 3.2250, 3.2216
     - -0.0034 fF (-0.11%)
     - pass
   * - typ_0p972V_85C
     - dfrbp_1 CLK
     - D=0 RESET_B=1
     - 3.6522, 3.6612
     - +0.0090 fF (+0.25%)
     - 3.6572, 3.6556
     - -0.0016 fF (-0.04%)
     - pass
   * - typ_0p972V_85C
     - dfrbp_1 CLK
     - D=1 RESET_B=1
     - 3.6547, 3.6612
     - +0.0066 fF (+0.18%)
     - 3.6570, 3.6556
     - -0.0014 fF (-0.04%)
     - pass
   * - typ_0p972V_85C
     - dfrbp_1 CLK
     - D=0 RESET_B=0
     - 3.6538, 3.6612
     - +0.0074 fF (+0.20%)
     - 3.6570, 3.6556
     - -0.0014 fF (-0.04%)
     - pass
   * - typ_0p972V_85C
     - dfrbp_1 CLK
     - D=1 RESET_B=0
     - 3.6543, 3.6612
     - +0.0069 fF (+0.19%)
     - 3.6568, 3.6556
     - -0.0013 fF (-0.03%)
     - pass
   * - typ_0p972V_85C
     - dfrbp_1 D
     - CLK=0 RESET_B=1
     - 1.6743, 1.6781
     - +0.0038 fF (+0.23%)
     - 1.6774, 1.6762
     - -0.0012 fF (-0.07%)
     - pass
   * - typ_0p972V_85C
     - dfrbp_1 D
     - CLK=1 RESET_B=1
     - 1.6751, 1.6781
     - +0.0030 fF (+0.18%)
     - 1.6763, 1.6762
     - -0.0001 fF (-0.01%)
     - pass
   * - typ_0p972V_85C
     - dfrbp_1 D
     - CLK=0 RESET_B=0
     - 0.9543, 0.9305
     - -0.0238 fF (-2.50%)
     - 1.0223, 1.0192
     - -0.0031 fF (-0.30%)
     - pass
   * - typ_0p972V_85C
     - dfrbp_1 D
     - CLK=1 RESET_B=0
     - 0.9536, 0.9305
     - -0.0231 fF (-2.43%)
     - 1.0236, 1.0192
     - -0.0044 fF (-0.43%)
     - pass
   * - typ_0p972V_85C
     - dfrbp_1 RESET_B
     - CLK=0 D=0
     - 3.7852, 3.8002
     - +0.0150 fF (+0.40%)
     - 3.6263, 3.7292
     - +0.1029 fF (+2.84%)
     - miss (fall)
   * - typ_0p972V_85C
     - dfrbp_1 RESET_B
     - CLK=0 D=1
     - 4.3376, 4.3530
     - +0.0154 fF (+0.36%)
     - 4.1720, 4.2807
     - +0.1086 fF (+2.60%)
     - miss (fall)
   * - typ_0p972V_85C
     - dfrbp_1 RESET_B
     - CLK=1 D=0
     - 3.7906, 3.8069
     - +0.0163 fF (+0.43%)
     - 3.6286, 3.7302
     - +0.1016 fF (+2.80%)
     - miss (fall)
   * - typ_0p972V_85C
     - dfrbp_1 RESET_B
     - CLK=1 D=1
     - 4.1654, 4.1795
     - +0.0140 fF (+0.34%)
     - 4.0168, 4.1019
     - +0.0851 fF (+2.12%)
     - miss (fall)
   * - typ_0p972V_85C
     - dlhq_1 D
     - GATE=0
     - 2.7237, 2.7330
     - +0.0093 fF (+0.34%)
     - 2.7283, 2.7289
     - +0.0006 fF (+0.02%)
     - pass
   * - typ_0p972V_85C
     - dlhq_1 D
     - GATE=1
     - 2.7266, 2.7330
     - +0.0063 fF (+0.23%)
     - 2.7294, 2.7289
     - -0.0005 fF (-0.02%)
     - pass
   * - typ_0p972V_85C
     - dlhq_1 GATE
     - D=0
     - 3.1389, 3.1464
     - +0.0075 fF (+0.24%)
     - 3.1430, 3.1421
     - -0.0009 fF (-0.03%)
     - pass
   * - typ_0p972V_85C
     - dlhq_1 GATE
     - D=1
     - 3.1406, 3.1464
     - +0.0058 fF (+0.19%)
     - 3.1456, 3.1421
     - -0.0035 fF (-0.11%)
     - pass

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
start to the next edge). The charge delivered by the ramp's end is reported
beside it and not judged, for the reason below. A model that misses is
deleted from ``build/va`` and listed.

A ddt(Q(V)) model delivers Q(VDD) - Q(0) under any ramp, so the whole-edge
check tests the model writer alone. By the ramp's end the model has also
delivered its whole charge, since its charge follows V with no lag, whatever
the table's shape. The netlist has not: the Miller charge of the internal
inverters still flows after a fast edge. The ramp's end check therefore
measures the share of the charge that arrives after the ramp, and no Q(V)
model can pass it where that share passes 2%.

Every model agrees with the netlist within 0.25% over the whole edge, except
RESET_B's fall (+1.76% at 1.2 V, +1.66% at 0.972 V), whose table comes from a
state in which the two capacitance methods differ by about 2%. By the ramp's
end every model leads the netlist by 14% to 55%. The share that arrives after
the ramp is largest on dfrbp_1 D (a third of its charge at 1.2 V) and smallest
on RESET_B (an eighth). In the run below that check was still judged, so no
model of it was kept; it is now reported alone (design review row 24.6), and
a model with a lag of its own (a charge relaxing towards Q(V) with a time
constant fitted to the netlist's tail) would be needed to pass it.

.. list-table::
   :header-rows: 1

   * - corner
     - pin
     - edge (state)
     - whole edge: netlist, model (fC)
     - by the ramp's end: netlist, model (fC)
     - verdict
   * - typ_1p20V_25C
     - dfrbp_1 CLK
     - rise (D=0 RESET_B=0)
     - 4.4990, 4.5034 (+0.10%)
     - 3.3666, 4.5034 (+33.76%)
     - miss
   * - typ_1p20V_25C
     - dfrbp_1 CLK
     - fall (D=1 RESET_B=0)
     - 4.4838, 4.4944 (+0.24%)
     - 3.2790, 4.4944 (+37.07%)
     - miss
   * - typ_1p20V_25C
     - dfrbp_1 D
     - rise (CLK=1 RESET_B=1)
     - 2.0646, 2.0661 (+0.07%)
     - 1.4104, 2.0661 (+46.49%)
     - miss
   * - typ_1p20V_25C
     - dfrbp_1 D
     - fall (CLK=0 RESET_B=1)
     - 2.0645, 2.0630 (-0.07%)
     - 1.4961, 2.0630 (+37.89%)
     - miss
   * - typ_1p20V_25C
     - dfrbp_1 RESET_B
     - rise (CLK=0 D=1)
     - 5.3969, 5.3898 (-0.13%)
     - 4.7143, 5.3898 (+14.33%)
     - miss
   * - typ_1p20V_25C
     - dfrbp_1 RESET_B
     - fall (CLK=0 D=1)
     - 5.1967, 5.2879 (+1.76%)
     - 4.4513, 5.2879 (+18.79%)
     - miss
   * - typ_1p20V_25C
     - dlhq_1 D
     - rise (GATE=1)
     - 3.3584, 3.3616 (+0.09%)
     - 2.5438, 3.3616 (+32.15%)
     - miss
   * - typ_1p20V_25C
     - dlhq_1 D
     - fall (GATE=1)
     - 3.3583, 3.3552 (-0.09%)
     - 2.4811, 3.3552 (+35.23%)
     - miss
   * - typ_1p20V_25C
     - dlhq_1 GATE
     - rise (D=0)
     - 3.8694, 3.8727 (+0.09%)
     - 2.9255, 3.8727 (+32.38%)
     - miss
   * - typ_1p20V_25C
     - dlhq_1 GATE
     - fall (D=1)
     - 3.8692, 3.8659 (-0.09%)
     - 2.8230, 3.8659 (+36.94%)
     - miss
   * - typ_0p972V_85C
     - dfrbp_1 CLK
     - rise (D=1 RESET_B=1)
     - 3.5560, 3.5587 (+0.08%)
     - 2.5410, 3.5587 (+40.05%)
     - miss
   * - typ_0p972V_85C
     - dfrbp_1 CLK
     - fall (D=0 RESET_B=1)
     - 3.5559, 3.5532 (-0.08%)
     - 2.4941, 3.5532 (+42.46%)
     - miss
   * - typ_0p972V_85C
     - dfrbp_1 D
     - rise (CLK=1 RESET_B=1)
     - 1.6302, 1.6311 (+0.06%)
     - 1.0520, 1.6311 (+55.05%)
     - miss
   * - typ_0p972V_85C
     - dfrbp_1 D
     - fall (CLK=0 RESET_B=1)
     - 1.6301, 1.6293 (-0.05%)
     - 1.1502, 1.6293 (+41.65%)
     - miss
   * - typ_0p972V_85C
     - dfrbp_1 RESET_B
     - rise (CLK=0 D=1)
     - 4.2287, 4.2312 (+0.06%)
     - 3.5543, 4.2312 (+19.04%)
     - miss
   * - typ_0p972V_85C
     - dfrbp_1 RESET_B
     - fall (CLK=0 D=1)
     - 4.0930, 4.1608 (+1.66%)
     - 3.4319, 4.1608 (+21.24%)
     - miss
   * - typ_0p972V_85C
     - dlhq_1 D
     - rise (GATE=1)
     - 2.6545, 2.6564 (+0.07%)
     - 1.8930, 2.6564 (+40.33%)
     - miss
   * - typ_0p972V_85C
     - dlhq_1 D
     - fall (GATE=1)
     - 2.6544, 2.6525 (-0.07%)
     - 1.8622, 2.6525 (+42.44%)
     - miss
   * - typ_0p972V_85C
     - dlhq_1 GATE
     - rise (D=1)
     - 3.0562, 3.0583 (+0.07%)
     - 2.1851, 3.0583 (+39.96%)
     - miss
   * - typ_0p972V_85C
     - dlhq_1 GATE
     - fall (D=1)
     - 3.0562, 3.0541 (-0.07%)
     - 2.1438, 3.0541 (+42.46%)
     - miss

The run
-------

Every figure above comes from runs on 21 December 2026 of branch
charge-steps at commit ad0a8b3, ngspice-45 and OpenVAF-reloaded, one session
at a time on one core. The delay sessions that give the ramp values are those
of the library run at commit fbde814, copied by cache key into the run's own
cache (``jotchar charge`` planned the same delay decks and found them
there):

.. code-block:: sh

   jotchar charge --build B --corner typ_1p20V_25C --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 --jobs 1
   jotchar charge --build B --corner typ_0p972V_85C --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 --jobs 1
   jotchar charge --build C --corner typ_1p20V_25C --convergence --jobs 1
   python -c 'from jotchar.charge_steps import step_convergence; from jotchar.corners import find_corner; \
       step_convergence(find_corner("typ_1p20V_25C"), "C", counts=(48, 96))'
   jotchar assemble --build B --corner typ_1p20V_25C --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 \
       --tables sg13g2_dfrbp_1:none,sg13g2_dlhq_1:none

Both ``jotchar charge`` runs exit 1, because RESET_B and every model missed.
The last command writes the header comment that lists RESET_B's misses and the
library without its capacitance.
