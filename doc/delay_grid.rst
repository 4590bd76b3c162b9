Delay index grid
================

Delay and output slew tables of sg13g2_dfrbp_1 were first simulated on the
kit's 7 by 7 grid (input slew 18.6, 96.6, 174, 329.4, 640.8, 1263 and
2507.4 ps; load 1, 23.4, 39, 64.8, 108, 180 and 300 fF). On that grid the
values at grid points agree with a direct run of the kit netlist within
0.13 ps, but bilinear interpolation between them misses the direct runs at
unseen points by up to 8.3% (run of ``jotchar verify`` on commit b77d32e, both
locked corners):

.. list-table::
   :header-rows: 1

   * - corner
     - arc, table
     - error
     - unseen point (slew, load)
   * - typ_1p20V_25C
     - CLK:Q_N cell_fall
     - -10.2 ps (-5.0%)
     - 50 ps, 12 fF
   * - typ_1p20V_25C
     - CLK:Q_N fall_transition
     - -6.0 ps (-8.3%)
     - 50 ps, 12 fF
   * - typ_1p20V_25C
     - CLK:Q rise_transition
     - +2.5 ps (+7.6%)
     - 2000 ps, 5 fF
   * - typ_0p972V_85C
     - CLK:Q_N fall_transition
     - -9.1 ps (-8.0%)
     - 50 ps, 12 fF
   * - typ_0p972V_85C
     - CLK:Q rise_transition
     - +3.5 ps (+7.0%)
     - 2000 ps, 5 fF
   * - typ_0p972V_85C
     - CLK:Q_N rise_transition
     - -4.5 ps (-6.6%)
     - 2000 ps, 5 fF

Every miss lies in the first load interval, whose ends differ by a factor of
23.4, or in the first slew interval, a factor of 5.2. The other intervals
differ by factors of 1.7 to 2.

Refined index
-------------

We keep every kit index value and split each interval whose ends differ by
more than a factor of 3 into the fewest parts of equal ratio that bring each
part to 3 or less. The new points are simulated like any other grid point, not
fitted. For the kit's delay template this gives:

* input slew: 18.6, 42.4, 96.6, 174, 329.4, 640.8, 1263, 2507.4 ps (8 points)
* load: 1, 2.86, 8.18, 23.4, 39, 64.8, 108, 180, 300 fF (9 points)

The tables then carry their own index_1 and index_2, and the Liberty header
comment says which index values were added. The cost is 72 grid points per
output instead of 49, so a session of dfrbp_1 grows from 111 to 157
transients.

The fixed unseen points stay as they are, and the planner still refuses to
simulate any of them. Each lies strictly inside an interval of the refined
grid on both axes.

Budget
------

The bound is the specification's: at each unseen point, 5% or 2 ps,
whichever is larger. The rule must hold at every cell centre of the refined
grid, not only at the six fixed points, because a user's slews and loads
fall anywhere.
