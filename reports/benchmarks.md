# Benchmarks

Written from the runs named in each section, whose tables are copied from the records those runs wrote. Every session runs one ngspice thread. The machine is an 8-core virtual machine, and each run names the cores it was given.

## Delay decks: a step that follows the input ramp against 5 ps

The architecture's rule for delay decks, a maximum step of a hundredth of the slowest input ramp and at least 5 ps, was built at commit 1f51260 and measured with

    jotchar benchmark --delay --corner typ_1p20V_25C,typ_0p972V_85C --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 --jobs 6

on cores 2 to 7 (`taskset -c 2-7`), while cores 0 and 1 ran the convergence test, on 2026-12-21. It runs each delay and pin charge deck twice, once at the rule's step (5 ps up to 0.174 ns of input slew, then 5.49, 10.7, 21.1 and 41.8 ps) and once at 5 ps throughout, and compares every delay and slew.

| corner | cell | transients | ramp-following step (s) | 5 ps (s) | ratio | largest change (ps) | where |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_dfrbp_1 | 445 | 418 | 534 | 0.78 | +2.05 | CLK:Q_N rise_transition, 2.5074 ns, 39 fF |
| typ_1p20V_25C | sg13g2_dlhq_1 | 149 | 60 | 85 | 0.71 | +2.32 | GATE:Q fall_transition, 2.5074 ns, 64.8 fF |
| typ_0p972V_85C | sg13g2_dfrbp_1 | 445 | 416 | 598 | 0.70 | +2.22 | RESET_B:Q_N rise_transition (side 1), 2.5074 ns, 39 fF |
| typ_0p972V_85C | sg13g2_dlhq_1 | 149 | 75 | 108 | 0.70 | +2.26 | D:Q rise_transition, 2.5074 ns, 39 fF |

The rule saves 22% to 30% of a delay session and moves output slews by over 2 ps. Against the convergence test's tight settings (reltol 1e-5, abstol 1e-13, chgtol 1e-17, 0.5 ps step), single delay decks of `tests/test_convergence.py` for dfrbp_1 at 0.972 V, 2.5074 ns and 23.4 fF, with only the maximum step changed, moved by at most:

| maximum step | largest move (ps) | figure |
|---|---|---|
| 41.8 ps (the rule) | +1.77 | RESET_B:Q_N rise_transition |
| 20 ps | +1.20 | CLK:Q_N fall_transition |
| 15 ps | +0.82 | CLK:Q_N fall_transition |
| 10 ps | +0.41 | CLK:Q_N fall_transition |
| 5 ps | +0.15 | CLK:Q cell_fall |

The test's bound is 0.2 ps, so the delay decks keep 5 ps (`doc/design_review.rst`, row 15.1). The same decks at 18.6 ps and 1 fF moved CLK:Q rise_transition by 0.56 ps even at 5 ps (row 15.2).

## The CI sample

`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone of commit e7e8885, on 2026-12-21, while a main-job run used cores 2 to 5 and a review's small runs cores 6 and 7. The sessions are listed in `reports/characterisation.md`, made from this run.

| stage | minutes |
|---|---|
| virtual environment | 0.5 |
| characterisation, 10 sessions two at a time (3482 s of sessions) | 30.1 |
| verify of both corners and the capture table | 9.0 |
| pytest on 2 cores (473 passed, 1 listed miss) | 4.7 |
| signoff, of which its fault step 6.1 | 6.5 |
| in all | 50.9 |

That commit did not yet run `make netlist-check` on the clean copy inside `make check`. A review measured those two verifies at 64 s on 2 cores.

## The main job

`make characterise JOBS=4` on a fresh clone of commit e7e8885 with an empty HOME, on cores 2 to 5 (`taskset -c 2-5`), beside the CI run above, on 2026-12-21: four cells at typ_0p972V_85C, 20 sessions.

| stage | minutes |
|---|---|
| virtual environment | 0.5 |
| characterisation, 20 sessions four at a time (6758 s of sessions) | about 28 |
| verify | about 9 |
| in all | 37.5 |

Verify left out D setup_rising fall_constraint of sg13g2_dfrbp_1 and of sg13g2_dfrbp_2 at the off-grid point (0.51636, 2.1) ns (error +2.00 ps or more against 2.00 ps), so the run ended with an error, as verify does whenever a table misses. Every other table passed.

## Constraint search against a cold bisection

`jotchar benchmark` at commit 5cd7eeb on 2026-12-21, four sessions at a time on cores 4 to 7 (`taskset -c 4-7`), beside other runs on the other cores, in three runs: every table of the four cells at 0.972 V (`--corner typ_0p972V_85C`), dfrbp_1's two tables of the CI sample at 1.2 V, and the capture table (`--pushout off`, 8-value base grid). Each run searches a table and bisects the same table cold, from a 1.1 ns bracket around the kit's value down to 0.25 ps. Two cold sessions of dllrq_1 were stopped by a mistaken kill and run again alone from the same decks, so their times come from that second run.

| corner | cell | table | transients a search (mean, worst) | cold (mean, worst) | ratio | search (s) | cold (s) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_dfrbp_1 | D_hold_rising_rise_pushout20 | 2.99, 10 | 15.00, 15 | 0.20 | 311 | 1560 |
| typ_1p20V_25C | sg13g2_dfrbp_1 | D_setup_rising_rise_pushout20 | 3.38, 11 | 15.00, 15 | 0.23 | 233 | 1165 |
| typ_0p972V_85C | sg13g2_dfrbp_1 | D_setup_rising_rise_pushout20 | 3.40, 10 | 15.00, 15 | 0.23 | 343 | 1274 |
| typ_0p972V_85C | sg13g2_dfrbp_1 | D_setup_rising_fall_pushout20 | 3.17, 11 | 15.00, 15 | 0.21 | 365 | 1505 |
| typ_0p972V_85C | sg13g2_dfrbp_1 | D_hold_rising_rise_pushout20 | 3.15, 10 | 15.00, 15 | 0.21 | 379 | 1421 |
| typ_0p972V_85C | sg13g2_dfrbp_1 | D_hold_rising_fall_pushout20 | 3.39, 11 | 15.00, 15 | 0.23 | 306 | 1048 |
| typ_0p972V_85C | sg13g2_dfrbp_2 | D_setup_rising_rise_pushout20 | 3.41, 11 | 15.00, 15 | 0.23 | 291 | 1143 |
| typ_0p972V_85C | sg13g2_dfrbp_2 | D_setup_rising_fall_pushout20 | 3.18, 12 | 15.00, 15 | 0.21 | 264 | 1436 |
| typ_0p972V_85C | sg13g2_dfrbp_2 | D_hold_rising_rise_pushout20 | 3.23, 12 | 15.00, 15 | 0.22 | 294 | 1561 |
| typ_0p972V_85C | sg13g2_dfrbp_2 | D_hold_rising_fall_pushout20 | 3.31, 12 | 15.00, 15 | 0.22 | 270 | 1327 |
| typ_0p972V_85C | sg13g2_dlhq_1 | D_setup_falling_rise_pushout20 | 3.69, 13 | 15.00, 15 | 0.25 | 102 | 438 |
| typ_0p972V_85C | sg13g2_dlhq_1 | D_setup_falling_fall_pushout20 | 3.28, 12 | 15.00, 15 | 0.22 | 84 | 418 |
| typ_0p972V_85C | sg13g2_dlhq_1 | D_hold_falling_rise_pushout20 | 3.36, 13 | 15.00, 15 | 0.22 | 104 | 450 |
| typ_0p972V_85C | sg13g2_dlhq_1 | D_hold_falling_fall_pushout20 | 4.56, 12 | 15.00, 15 | 0.30 | 156 | 444 |
| typ_0p972V_85C | sg13g2_dllrq_1 | D_setup_rising_rise_pushout20 | 3.12, 12 | 15.00, 15 | 0.21 | 121 | 481 |
| typ_0p972V_85C | sg13g2_dllrq_1 | D_setup_rising_fall_pushout20 | 3.72, 14 | 15.00, 15 | 0.25 | 90 | 479 |
| typ_0p972V_85C | sg13g2_dllrq_1 | D_hold_rising_rise_pushout20 | 3.62, 14 | 15.00, 15 | 0.24 | 134 | 422 |
| typ_0p972V_85C | sg13g2_dllrq_1 | D_hold_rising_fall_pushout20 | 3.61, 13 | 15.00, 15 | 0.24 | 107 | 470 |
| typ_0p972V_85C | sg13g2_dfrbp_1 | D_setup_rising_rise_capture | 4.84, 14 | 15.00, 15 | 0.32 | 177 | 591 |

The targets are 4 transients a search for flip-flop tables under the default criterion, 5 for latch tables and 6 under capture alone.
