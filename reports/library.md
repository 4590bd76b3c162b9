# make library

`make library JOBS=6` ran on a fresh clone of commit f4fbff9 with an empty HOME on cores 0 to 5 of this machine on
2026-12-21 and took 66.1 minutes. For its first 35 minutes cores 2 to 5 also carried another run (`make shipped`).
It characterised the five described cells at both locked corners in 92 sessions (53.1 minutes), and every check
of `jotchar verify` passed at both corners. Before verify, the clone was moved to commit abba979, which changes
only how verify places its off-grid points, and verify ran on that. Its signoff run ended `SIGNOFF PASS`, but the
command did not count that line as signed off. Commit 9124487 fixed that reading, and `make library JOBS=4` was run
again on cores 2 to 5 in 19.0 minutes. That run took every session from the cache, verified both corners again
(every check passed), and wrote `release/` with signoff's last line `SIGNOFF PASS library: 5 passed; not
applicable: lock, spec, rebuilt, faults`. The clone lay outside the project's workplace, so signoff found no lock
to compare.

The clock gate's new tables, from the second run's verify (the first gave the same verdicts):

| corner | table | checks | worst check | error (ps) | margin (ps) |
|---|---|---|---|---|---|
| typ_1p20V_25C | GATE hold_rising fall_constraint | 44 | off-grid 5 | -1.50 | 0.50 |
| typ_1p20V_25C | GATE hold_rising rise_constraint | 36 | off-grid 3 | -0.26 | 1.80 |
| typ_1p20V_25C | GATE setup_rising fall_constraint | 43 | off-grid 3 | -1.00 | 1.00 |
| typ_1p20V_25C | GATE setup_rising rise_constraint | 39 | off-grid 0 | -0.31 | 2.20 |
| typ_0p972V_85C | GATE hold_rising fall_constraint | 46 | off-grid 8 | -1.00 | 1.00 |
| typ_0p972V_85C | GATE hold_rising rise_constraint | 37 | off-grid 3 | -0.50 | 1.50 |
| typ_0p972V_85C | GATE setup_rising fall_constraint | 47 | off-grid 2 | -1.00 | 1.00 |
| typ_0p972V_85C | GATE setup_rising rise_constraint | 38 | off-grid 3 | +0.31 | 2.16 |

CLK to GCLK met its unseen points at both corners, the worst being cell_rise at -0.31 ps (-0.39%) at 1.2 V and
-0.37 ps (-0.30%) at 0.972 V, both at 28 ps and 1.7 fF. signoff put the setup and hold of all five cells 7% from
the kit's at the median at 1.2 V and judged none of it, since definitions vary; the kit ships no 0.972 V library.
