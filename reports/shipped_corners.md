# sg13g2_dfrbp_1 at the shipped corners

Made by `make shipped JOBS=4` (`jotchar characterise` and `jotchar verify` of sg13g2_dfrbp_1 at every corner of
`signoff/shipped.toml`) on a fresh clone of commit a8aabb1 with an empty HOME on cores 2 to 5 of this machine,
on 2026-12-21, in 98.7 minutes beside other runs, then `signoff run signoff/shipped.toml --only reference` on the
same build. That commit searched every table on the fixed 12-value constraint index and checked the cell
description's fixed off-grid points, before the constraint index rule. The rows below are copied from the two
runs' output.

| corner | kit median, delays and slews (%) | kit median, setup and hold (%) | delay tables | worst delay error (ps, %) | setup and hold tables | worst setup or hold check (error, margin, ps) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C (tt_1p20v_25c) | 2.08 | 5.05 | 12 pass | CLK:Q rise_transition +0.45, +1.37 | 4 of 4 pass | hold fall -1.00, 1.00 |
| typ_0p972V_85C (new) | not compared | not compared | 12 pass | CLK:Q rise_transition +0.61, +1.23 | 3 of 4 pass | setup fall +2.00, 0.00 at (0.51636, 2.1) ns, a miss |
| typ_1p50V_25C (tt_1p50v_25c) | 1.80 | 6.09 | 12 pass | CLK:Q rise_transition +0.33, +1.35 | 4 of 4 pass | hold fall -1.00, 1.00 |
| slow_1p08V_125C (ss_1p08v_125c) | 1.83 | 6.23 | 12 pass | CLK:Q rise_transition +0.55, +1.11 | 4 of 4 pass | hold fall -1.50, 0.50 |
| slow_1p35V_125C (ss_1p35v_125c) | 1.90 | 4.78 | 12 pass | CLK:Q rise_transition +0.47, +1.35 | 4 of 4 pass | hold fall -1.00, 1.00 |
| fast_1p32V_m40C (ff_1p32v_m40c) | 2.05 | 6.29 | 12 pass | CLK:Q rise_transition +0.29, +1.33 | 4 of 4 pass | hold fall -1.00, 1.00 |
| fast_1p65V_m40C (ff_1p65v_m40c) | 2.48 | 6.83 | 12 pass | CLK:Q_N fall_transition -0.54, -1.52 | 4 of 4 pass | hold fall +1.00, 1.00 |

The kit medians are signoff's reference figures over the cell's 864 delay and slew entries and its setup and hold
entries at each shipped corner; signoff reports the setup and hold median and does not judge it, since
definitions vary. Each setup and hold table had 37 checks (25 fitted entries, 4 searched corners, 8 off-grid
points). The timed path of `tests/cases/paths.v` agreed within 0.26% at every corner. The one miss is the 0.972 V
table that the constraint index rule later made pass (`doc/constraint_search.rst`, Index and fit).
