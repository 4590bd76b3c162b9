Delay index grid
================

Delay and output slew tables of sg13g2_dfrbp_1 were first simulated on the
kit's 7 by 7 grid (input slew 18.6, 96.6, 174, 329.4, 640.8, 1263 and
2507.4 ps; load 1, 23.4, 39, 64.8, 108, 180 and 300 fF). On that grid the
values at grid points agree with a direct run of the kit netlist within
0.51 ps, or 0.1% (the design review's direct runs of all 72 points of the
refined grid, both outputs and corners), but bilinear interpolation between them misses the direct runs at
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
23.4. The other load intervals differ by factors of 1.7 to 2, the first slew
interval by 5.2 and the others by 1.8 to 2.

Refined index
-------------

We keep every kit index value and split each interval whose ends differ by
more than a factor of 3 into the fewest parts of equal ratio that bring each
part to 3 or less. The new points are simulated like any other grid point, not
fitted. For the kit's delay template this gives:

* input slew: 18.6, 42.4, 96.6, 174, 329.4, 640.8, 1263, 2507.4 ps (8 points)
* load: 1, 2.86, 8.18, 23.4, 39, 64.8, 108, 180, 300 fF (9 points)

The tables then carry their own index_1 and index_2 under a template of
their own size (``jotchar_delay_8x9``), and the Liberty header comment lists
the added index values. The cost is 72 grid points per output instead of 49,
so a session of dfrbp_1 grows from 111 to 157 transients. The slew point
(42.4 ps) adds 18 of them and, by the design review's sweep, no accuracy at
this cell and these corners. We keep it because the rule is the same for
every template and needs no simulation to apply.

The kit's index is the one that the kit's own tables of the cell carry, and
every delay table of a cell must carry the same one. For most cells that is
the template's. sg13g2_dfrbp_2's tables name ``TIMING_DELAY_7x7ds1`` but run
to twice its loads (1, 46.8, 78, 129.6, 216, 360 and 600 fF), which refines
to 1, 2.62, 6.84, 17.9, 46.8, 78, 129.6, 216, 360 and 600 fF (10 points,
``jotchar_delay_8x10``).

Unseen points
-------------

The planner refuses an unseen point that lies beyond the index, or within a
tenth of its interval (in log terms) of a grid value, and it refuses a cell
whose unseen points leave an interval of either axis without a point. Six
points were fixed before the grid was refined. Three more were added at the
log-centres of the intervals that then had none (18.6 to 42.4 ps and 1 to
2.86 fF, 329.4 to 640.8 ps and 23.4 to 39 fF, 64.8 to 108 fF).

The bound is the specification's: at each unseen point, 5% or 2 ps,
whichever is larger. It must hold at every cell centre of the grid, because a
user's slews and loads fall anywhere. The fixed points test a sample of
those centres on every build. The design review's sweep of all 56 cell
centres of both outputs at both corners (1792 checks, direct runs of the
kit netlist) found no miss on the refined grid; its worst was -1.33 ps
(-1.71%) on CLK:Q_N fall_transition at 0.972 V, 459 ps and 4.84 fF. On the kit
grid the same sweep missed 114 of the 1792 checks, by up to -11.1%.
