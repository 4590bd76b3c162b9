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

## With the scan flip-flop (commit cb320dc)

`make library JOBS=5` ran on a clone of commit cb320dc on cores 3 to 7 with an empty HOME, with the five other
cells' sessions taken from the cache of the runs above (their decks were unchanged) and sdfbbp_1's 1.2 V tables and
both delay sessions run into the same cache beforehand on 2 to 4 other cores. It took 76.8 minutes: the 0.972 V
tables of sdfbbp_1 (33 minutes), verify of both corners and signoff. Signoff's last line was `SIGNOFF PASS library: 5
passed; not applicable: lock, spec, rebuilt, faults`, and it notes that it does not simulate non_seq_setup and
non_seq_hold. `jotchar library` still ended incomplete, because verify failed sdfbbp_1 SCD hold_rising
rise_constraint at 0.972 V at value plus 3 ps at nine points of small slews, and left it out.

That miss came from the stimulus that the search and verify share (design review row L1): 0.5 ns between the clock
pulse and the searched edges left the cell unsettled at 0.972 V. The gap is now 1.5 ns, and the libraries of this run
and of the run above are withdrawn from `release/` (`plan:release:settled_sequence`). The figures below are this
run's, with the former gap; they are kept to show the cell's standing, not as a release.

sdfbbp_1's tables at 1.2 V: the kit comparison is `python -m jotchar.kit_tables` on the run's library against the
kit's typ_1p20V_25C file, at the kit's own index points; the verify columns are each table's worst check; transients
a search count every side state and round of the table.

| table | kit median | kit largest | verify worst (ps) | margin (ps) | transients a search |
|---|---|---|---|---|---|
| D setup_rising rise | 1.8% | 39.1% | +0.50 | 1.50 | 3.56 |
| D setup_rising fall | 7.5% | 116.1% | -0.50 | 1.50 | 3.48 |
| D hold_rising rise | 3.1% | 165.0% | -0.50 | 1.50 | 3.58 |
| D hold_rising fall | 4.9% | 48.4% | -1.00 | 1.00 | 3.49 |
| SCD setup_rising rise | 2.4% | 143.7% | -0.50 | 1.50 | 3.42 |
| SCD setup_rising fall | 4.2% | 69.7% | -0.50 | 1.50 | 3.38 |
| SCD hold_rising rise | 3.1% | 77.7% | -0.50 | 1.50 | 3.37 |
| SCD hold_rising fall | 7.4% | 363.5% | -1.00 | 1.00 | 3.53 |
| SCE setup_rising rise | 2.1% | 47.9% | +0.50 | 1.50 | 3.34 |
| SCE setup_rising fall | 7.6% | 365.3% | +0.00 | 2.00 | 3.27 |
| SCE hold_rising rise | 41.5% | 1276.1% | -1.00 | 1.00 | 3.50 |
| SCE hold_rising fall | 12.1% | 52.6% | -1.00 | 1.00 | 3.52 |
| SET_B non_seq_setup_rising rise | 12.9% | 60.0% | +0.58 | 4.07 | 7.18 |
| SET_B non_seq_hold_rising rise | 10.9% | 80.9% | -0.88 | 2.64 | 4.35 |

Large relative errors sit where the kit's value is near zero. SCE's hold rise follows the kit within a few ps in the
side state that stores SCE itself (D low, SCD high) and lies up to 250 ps above it in the other, whose larger value
is written; the kit's table matches the first alone. The kit's non-sequential tables are a poor reference (design
review row 23.4). The delay and slew tables of CLK to Q and Q_N (each condition and the arc without one), RESET_B and
SET_B lie 0.8% to 5.5% from the kit at the median and at most 10.6%, and every one met its unseen points at both
corners, the worst being -0.60 ps (-1.30%) on CLK to Q_N fall_transition at 1.2 V, 2 ns and 5 fF. At 0.972 V every
table but SCD hold_rising rise_constraint passed verify; the worst margin was 1.00 ps.
