Pin charge
==========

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
