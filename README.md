# jotchar

jotchar re-characterises IHP SG13G2 flip-flops, latches and a clock gate with ngspice and writes Liberty that OpenSTA and Yosys read. It is for timing at process, voltage and temperature points that the kit's Liberty set does not ship. Every number in a written library comes from our own ngspice runs on the kit's transistor netlists, and each table is checked against direct transistor-level runs at points it was not built from.

Six cells are described so far:

| cell | storage | tables |
|---|---|---|
| sg13g2_dfrbp_1 | flip-flop, clear | CLK to Q and Q_N, RESET_B to Q (clear) and Q_N (preset), the four setup and hold tables of D under a 20% clock-to-output pushout criterion, pin capacitance |
| sg13g2_dfrbp_2 | flip-flop, clear, twice the drive | as sg13g2_dfrbp_1, on a load index to 0.6 pF that follows the kit's own tables of the cell |
| sg13g2_dlhq_1 | latch, open while GATE is high | GATE to Q, D to Q, the four setup and hold tables of D to the falling edge of GATE, pin capacitance |
| sg13g2_dllrq_1 | latch, open while GATE_N is low, clear | GATE_N to Q, D to Q, RESET_B to Q (clear), the four setup and hold tables of D to the rising edge of GATE_N, pin capacitance |
| sg13g2_lgcp_1 | clock gate, its latch open while CLK is low (statetable, clock_gating_integrated_cell latch_posedge) | CLK to GCLK, the four setup and hold tables of GATE to the rising edge of CLK judged on GCLK, pin capacitance |
| sg13g2_sdfbbp_1 | scan flip-flop, clear and preset (clear_preset_var1 H, var2 L) | CLK to Q and Q_N under `when` SCE and !SCE and without a condition, RESET_B and SET_B to Q and Q_N, the four setup and hold tables of D, SCD and SCE (SCE in both side states that store it), the non-sequential setup and hold of SET_B against RESET_B, pin capacitance |

Delay and output slew tables lie on a refined grid, and each setup and hold table on an index of its own, refined from a base grid by a stated rule (`doc/constraint_search.rst`). Everything else in the plan is listed in `signoff/pending`.

## On a fresh machine

The machine needs Python 3.11, GNU make, ngspice, OpenVAF (`openvaf`), OpenSTA (`sta`), Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. jotchar always reads the kit at `$PDK_ROOT/ihp-sg13g2` and sets `PDK=ihp-sg13g2` for ngspice itself, so a `PDK` in the environment is not read; `jotchar corners` prints the kit path in its first line. `signoff` is the project's sign-off tool. It rebuilds and re-simulates what we ship, compares it with the kit and the locked limits, and plants the faults of `signoff/jotchar.toml` to show that our checks catch them. Only a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

The main job characterises and verifies every described cell at the default new corner (typical process, 0.972 V, 85 C):

    make characterise

The tests characterise the CI sample, run verify, the timed path and the XN6 fault's command on the clean netlist, then pytest on every core:

    make check

The CI sample is the delay tables of dfrbp_1 and dlhq_1 at both locked corners, dfrbp_1's D setup_rising and hold_rising rise_constraint at typ_1p20V_25C, and at typ_0p972V_85C dfrbp_1's D setup_rising rise_constraint and hold_rising fall_constraint, dlhq_1's D setup_falling rise_constraint, and dfrbp_1's D setup_rising rise_constraint under capture alone. The main job makes every other table.

Both first install the package and its test tools into `.venv` (`make venv`). `JOBS` sets how many ngspice sessions run at a time, one thread each, and defaults to the number of cores the process may use (`make characterise JOBS=4`). On this machine, on 2 cores with an empty HOME (`taskset`), the whole of `.ci/run` took 56.6 minutes on a fresh clone of commit de75d69 and ended in SIGNOFF PASS, and the main job (`make characterise JOBS=2`, the five cells at 0.972 V) took 85.6 minutes at commit abba979 (68.6 minutes to characterise, 17 to verify), with every check passed. One cell at a new corner, dfrbp_1 at slow_1p08V_m40C, took 19.0 minutes to characterise and 5.3 to verify on 2 cores at commit bf06b8a, before the constraint index rule. `make library` took 66.1 minutes on 6 cores for five cells, and 76.8 minutes on 5 cores with the scan flip-flop added and the other cells' sessions cached (`reports/library.md`); both libraries were made before the settling fix of design review row L1 and are withdrawn until it runs again.

The main job writes its library to `build/lib/jotchar_typ_0p972V_85C.lib`, and its last line names it. Verify writes its records under `build/verify/CORNER/` (`delay.json` for the delay tables, `constraint_*/records.json` for setup and hold, `paths.json` for the timed path) and a list of left-out tables to `build/verify/CORNER.misses.json` when any table misses. Run folders lie under `build/runs/`, and finished sessions under `build/cache/`.

To call the tool by hand, run `make venv` once and then `.venv/bin/python -m jotchar COMMAND` from the checkout (`.venv/bin/jotchar` works as well).

## Release

The library that would ship is made by

    make library

It characterises every cell described under `cells/` at both locked corners (typ_1p20V_25C and typ_0p972V_85C) in a build folder of its own, `build/library`, runs `jotchar verify` on each corner, and writes one Liberty file a corner to `release/`. `JOBS` sets the sessions at a time, as for the other targets. A cell whose sessions fail at a corner is left out of that corner's library and named, and the other cells go on. A table that misses verify is left out and named, as in the main job. The command then runs `signoff run signoff/library.toml` on exactly those files and keeps its output in `build/library/signoff.log`.

`release/README.md` is generated by the run. For each corner it lists the file, the cells and tables written, those left out with their reason, and signoff's last line with the commit and date of the run. Only a last line of `SIGNOFF PASS` marks the library as signed off. While `signoff/pending` holds rows, the README lists them and says that the library is not released. `make library` fails when anything was left out or the library is not signed off, and its last line says which.

The corners and the release file names are read from `signoff/library.toml`, whose `[library] cells` must list exactly the described cells. A cell left out at a corner stays listed there, so signoff fails on it until `signoff/pending` holds its row `library:liberty:CELL/CORNER/present` (signoff's corner name).

## Commands

| command | what it does |
|---|---|
| `jotchar corners` | lists the shipped corners read from the kit's Liberty headers (add `--process tt --vdd 0.972 --temp 85` to show a new one) |
| `jotchar plan` | renders the ngspice decks of each cell and corner under `build/runs/CORNER/CELL/`: one for delays and pin charge, and one for each setup or hold table, each with the kit's .spiceinit beside it |
| `jotchar run FOLDER...` | runs planned decks, one thread each, `--jobs N` at a time (default: the cores the process may use), the longest expected wall time first, unless the cache already holds their results |
| `jotchar assemble` | writes one Liberty file per corner from the cache |
| `jotchar characterise` | plan, run and assemble |
| `jotchar verify` | direct runs at the unseen points, at every fitted setup and hold entry and the timed path; a table that misses is left out of the library and named with its error, and the command fails |
| `jotchar verify --netlist FILE` | the same direct runs on another transistor netlist of the cells (an extraction, or a faulted copy); every miss is printed and the command fails, but the library and its list of misses are left as they are |
| `jotchar characterise --arcs D:setup_rising:rise` | those setup and hold tables alone, written apart from the corner's library under `build/lib/arcs/` (`verify` with the same options checks them) |
| `jotchar characterise --arcs D:setup_rising:rise --at 0.0186,0.0186` | one entry alone (data slew, clock slew in ns), printed |
| `jotchar characterise --tables sg13g2_dlhq_1:D:setup_falling:rise` | the corner's library with only those setup and hold tables of the named cells (the CI sample uses it); `CELL:none` keeps none of a cell's tables, cells not named keep all of theirs, and the header comment names the limit |
| `jotchar benchmark` | each setup and hold table's search against a cold bisection of the same table in one run, for every table of the named cells (or those of `--arcs`, or as `--tables` limits them), written to `build/benchmark.json` |
| `jotchar charge` | the second capacitance method (each pin stepped in 48 voltage steps an edge, one session per cell and corner under `build/runs/CORNER/CELL/charge_steps/`) against the ramp values of the cell's delay session, and a Verilog-A charge model of each pin written to `build/va/CORNER/`, compiled with openvaf and played back against the netlist; it prints a row per pin, state and edge, writes `build/charge/CORNER.json`, and exits 1 when a pin or a model misses (`doc/pin_charge.rst`). `assemble` then leaves the capacitance of a pin that missed out of the library and names it in the header |
| `jotchar library` | every described cell at each corner of `signoff/library.toml`, verified and written to `release/`, then judged by signoff, with `release/README.md` generated; a cell whose sessions fail and a table that misses are left out and listed (`make library`) |
| `jotchar known-answer` | compiles the forum thread's capacitor (`va/thread_capacitor.va`) with openvaf, steps it from -1.5 V to +1.5 V in ngspice and checks each step's charge against the closed form within 1% (`make charge-check`, doc/pin_charge.rst) |
| `jotchar report --run "..."` | the short Markdown report of a finished run, with signoff's kit medians, written to `build/report.md` unless `--out` names another file |

Each cell and corner runs one ngspice session for its delays and pin charge and one for each setup or hold table. The specification asks for one session per cell and corner, and this is a departure from it (row `plan:doc:architecture_sessions`): a whole flip-flop in one session is about 80 core-minutes at one corner on one core, which alone passes the CI hour on 2 cores, and a session per table lets `--arcs` and the full flow share decks and cache entries. Models still load once per session.

Setup and hold are searched as signed offsets of the data edge from the clock edge (50% to 50%), with 1 fF on every output and the flip-flop's output starting at the complement of the value that the clock edge must store. A trial passes when the flip-flop captures and its clock-to-output delay is at most (1 + f) times the delay with the data edge far away. For a latch the edge is the one that closes it. Setup is judged on the D to Q delay, because the latch is open while D moves, and hold on Q keeping its value within 10% of the swing. `--pushout F` sets f (default 0.2, a fraction above 0 and below 1), and `--pushout off` judges capture alone. A capture-alone table is searched on the 8-value base grid, and verify checks its fitted entries only. Each search starts from a prediction out of the entries already solved (the parallelogram v(i, j-1) + v(i-1, j) - v(i-1, j-1) inside the table), takes a Newton step on the trial's continuous measure (the pushout margin, the capture delay's exponential, or a latch's hold glitch), and closes in by false position to 0.25 ps (`doc/constraint_search.rst`). The library's header comment names the criterion and lists the entries that were fitted rather than searched.

A corner is named as the kit's Liberty files name theirs (`typ_1p20V_25C`, `slow_1p08V_m40C`) or as signoff names it (`tt_1p20v_25c`, `ss_1p08v_m40c`), shipped or new, or given as a new point (`--process tt --vdd 0.972 --temp 85`). The process words are the model sections tt, ss and ff or the kit's typ, slow and fast, and both spellings work everywhere. Several names can be given comma-separated. `--cells` takes a comma-separated list of cells that have a description under `cells/`.

A new corner's supply must lie between 0.9 V and 1.65 V, with at most three decimals because the corner's name carries millivolts, and its temperature between -40 C and 125 C in whole degrees. The top of the supply range and the temperature range are those of the shipped corners (1.08 V to 1.65 V, -40 C to 125 C). The kit's model notes for the low-voltage devices give a largest drain-source voltage of 1.5 V and no lower limit, so the bottom is ours: 0.9 V, three quarters of the nominal 1.2 V. The lowest supply at which our tables have passed verify is 0.972 V, and a corner from 0.9 V up to it is accepted because `jotchar verify` leaves out any table that misses there. Anything else is refused before a deck is written.

An interrupt (Ctrl-C, or SIGINT to jotchar) stops the running ngspice sessions at once, keeps every finished session in the cache, says how many it kept, and exits with 130; the same command then resumes from the cache. A run folder is locked while a run holds it (`run.lock`), and a second run that reaches it is refused with the process that holds it. A build folder that cannot be written is named before any session starts.

A cluster user runs `jotchar plan --cache SHARED`, hands each run folder to a batch task that calls `jotchar run FOLDER`, and then runs `jotchar assemble`. A setup or hold table under a pushout criterion is searched on an 8-value base grid and then refined in up to three more rounds, each a session of its own in a folder beside the table's (`..._round1`). `jotchar run` plans and runs a table's next round as soon as a round ends, so a batch task that runs a table folder finishes the table, and `assemble` names any round still missing with the command that makes it. Every plan names its cache (relative to the run folder when the cache lies in the build, so that a copied build uses its own), and `run` and `assemble` use that one from any working directory. The cache key does not depend on where the build lies, so folders planned under two builds share entries. Each cache entry carries a digest of its content. An entry that fails it, or lacks a planned result, is named, kept beside it as `KEY.json.*.damaged`, and its session runs again; `assemble` refuses it and leaves the last library in place.

## Sign-off

`.ci/run` installs the package, runs `make check`, prints `signoff/pending`, fails if an accuracy gate stands on it, and runs `signoff run signoff/jotchar.toml`. `signoff/library.toml` judges the released library in the same way, without the faults and without the comparison with `lib/`, and `make library` runs it. The locked file `signoff/jotchar.limits.toml` is a copy of the shared lock and is changed only by copying it again.

Method notes are in `doc/`, and the runs behind the committed libraries in `reports/`.
