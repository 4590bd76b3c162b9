import argparse
import json
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cache as results_cache
from .assemble import assemble
from .constraint import DEFAULT_PUSHOUT, CriterionError, parse_pushout
from .corners import TEMP_RANGE, VDD_RANGE, CornerError, corner_table, find_corner, shipped_corners
from .ngspice import SessionError, run_deck
from .cells import CellError, load_cell
from .plan import PlanError, cell_ports, cell_tables, kept_tables, parse_arcs, parse_tables, plan_cell, plan_table
from .verify import load_misses

DEFAULT_CELLS = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1"]
DEFAULT_CORNER = {"process": "tt", "vdd": 0.972, "temp": 85.0}


class Progress:
    """Transients done against those planned, sessions done and failed, and the time since the start.

    On a terminal one line is redrawn in place; otherwise a plain line is printed at every tenth of the planned
    transients and at the end of every session."""

    def __init__(self, sessions, transients, stream=sys.stderr, clock=time.monotonic):
        self.sessions, self.transients = sessions, math.ceil(transients)
        self.done = self.failed = self.transients_done = 0
        self.stream, self.clock = stream, clock
        self.start = clock()
        self.lock = threading.Lock()
        self.interactive = stream.isatty()
        self.tenth = 0

    def text(self):
        elapsed = int(self.clock() - self.start)
        failed = f", {self.failed} failed" if self.failed else ""
        return (f"transients {self.transients_done}/{self.transients} planned, sessions {self.done}/{self.sessions} done{failed}, "
                f"{elapsed // 60}:{elapsed % 60:02d} elapsed")

    def draw(self, force=False):
        tenth = min(10, 10 * self.transients_done // self.transients) if self.transients else 10
        if self.interactive:
            self.stream.write("\r" + self.text())
        elif force or tenth > self.tenth:
            self.stream.write(self.text() + "\n")
        self.tenth = max(self.tenth, tenth)
        self.stream.flush()

    def transient(self):
        with self.lock:
            self.transients_done += 1
            self.draw()

    def session(self, failed=False):
        with self.lock:
            if failed:
                self.failed += 1
            else:
                self.done += 1
            self.draw(force=True)

    def close(self):
        if self.interactive:
            self.stream.write("\n")
            self.stream.flush()


def corner_arguments(parser):
    parser.add_argument("--corner", help="a shipped corner by name (typ_1p20V_25C or tt_1p20v_25c) or a new one's name")
    parser.add_argument("--process", choices=["tt", "ss", "ff"])
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)


def corners_from(arguments):
    names = arguments.corner.split(",") if arguments.corner else []
    if arguments.process or arguments.vdd is not None or arguments.temp is not None:
        return [find_corner(process=arguments.process, vdd=arguments.vdd, temp=arguments.temp)] + [find_corner(n) for n in names]
    if names:
        return [find_corner(name) for name in names]
    return [find_corner(**DEFAULT_CORNER)]


def cells_from(arguments):
    """The cells named by --cells, each loaded and matched to the kit subcircuit before anything is planned."""
    if arguments.cells is None:
        names = DEFAULT_CELLS
        if getattr(arguments, "arcs", None):
            # the cells that search every named table, since a latch's tables are to another edge
            arcs = parse_arcs(arguments.arcs)
            names = [name for name in names
                     if arcs <= {(load_cell(name).constraint.get("data"), *arc) for arc in load_cell(name).constraint.get("arcs", [])}]
            if not names:
                raise PlanError(f"no described cell searches every table of --arcs {arguments.arcs}; name them with --cells")
    else:
        names = [name.strip() for name in arguments.cells.split(",")]
        if not all(names):
            raise CellError(f"--cells {arguments.cells!r} holds an empty name; give cells as NAME[,NAME...]")
    for name in names:
        cell_ports(load_cell(name))
    return names


def longest_first(folders, plans):
    """Sessions by their expected wall time, longest first, so that the cores finish together; ties keep their
    order."""
    return sorted(folders, key=lambda folder: -plans[folder]["seconds"])


def usable_cores():
    """The cores this process may run on, which taskset and a batch system's CPU set can limit."""
    try:
        return len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


class RunError(Exception):
    pass


def read_plan(folder):
    """The plan of a run folder, refused with a clear message when the folder is not one."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"run folder {folder} does not exist" if not folder.exists() else f"{folder} is not a folder")
    for name in ("deck.sp", ".spiceinit", "plan.json"):
        if not (folder / name).is_file():
            raise RunError(f"run folder {folder} has no {name}; plan it first with jotchar plan")
    try:
        plan = json.loads((folder / "plan.json").read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RunError(f"{folder / 'plan.json'} cannot be read ({error}); plan the folder again") from None
    missing = [name for name in ("cell", "corner", "expected", "transients", "seconds") if name not in plan]
    if missing:
        raise RunError(f"{folder / 'plan.json'} lacks {', '.join(missing)}; plan the folder again")
    return plan


def folder_cache(folder, plan, cache):
    """The plan's cache; a --cache that names another one is refused, because assemble reads the plan's."""
    if not cache:
        return results_cache.cache_of(folder, plan)
    if plan.get("cache") and results_cache.cache_of(folder, plan).resolve() != Path(cache).resolve():
        raise RunError(f"--cache {cache} is not the cache {results_cache.cache_of(folder, plan)} that the plan of "
                       f"{folder} names; plan it again with --cache {cache}")
    return Path(cache)


def cached(cache, key, expected, folder):
    """True when the cache holds a sound entry; a damaged one is set aside, named, and its session runs again."""
    try:
        return results_cache.load(cache, key, expected) is not None
    except results_cache.CacheDamage as damage:
        kept = results_cache.set_aside(damage)
        if kept:
            print(f"jotchar: {damage}; kept as {kept.name}, and the session of {folder} runs again", file=sys.stderr)
    # another worker may have stored a fresh entry meanwhile
    try:
        return results_cache.load(cache, key, expected) is not None
    except results_cache.CacheDamage:
        return False


def run_folders(folders, cache=None, jobs=1):
    """Run each folder's deck unless its cache holds its results; every finished session is stored at once.

    A folder's cache is the one its plan names; cache, when given, must be that one (or stand in for a plan that
    names none)."""
    if not folders:
        raise RunError("no run folders given")
    if jobs < 1:
        raise RunError(f"--jobs {jobs} must be 1 or more")
    folders = [Path(folder) for folder in folders]
    plans = {folder: read_plan(folder) for folder in folders}
    caches = {folder: folder_cache(folder, plans[folder], cache) for folder in folders}
    keys = {folder: results_cache.cache_key(folder) for folder in folders}
    todo, seen = [], set()
    for folder in folders:
        if (caches[folder], keys[folder]) in seen:
            continue
        seen.add((caches[folder], keys[folder]))
        if not cached(caches[folder], keys[folder], plans[folder]["expected"], folder):
            todo.append(folder)
    todo = longest_first(todo, plans)
    progress = Progress(len(todo), sum(plans[folder]["transients"] for folder in todo))
    failures, report = [], []

    def one(folder):
        def on_line(line):
            if line.startswith("TRANSIENT"):
                progress.transient()
        try:
            session = run_deck(folder, expected=plans[folder]["expected"], on_line=on_line)
            results_cache.store(caches[folder], keys[folder], session,
                                {"cell": plans[folder]["cell"], "corner": plans[folder]["corner"]})
        except (SessionError, OSError) as error:
            failures.append(f"{folder}: {error}")
            progress.session(failed=True)
            return
        report.append((folder, session.transients, session.seconds))
        progress.session()

    if todo:
        progress.draw(force=True)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            list(pool.map(one, todo))
        progress.close()
    if not todo:
        print(f"all {len(folders)} sessions are cached, none to run", file=sys.stderr)
    for folder in folders:
        if folder not in todo:
            print(f"cached: {folder}")
    for folder, transients, seconds in sorted(report):
        print(f"session {folder}: {transients} transients, {seconds:.1f} s")
    if failures:
        raise SessionError(f"{len(failures)} of {len(todo)} sessions failed, and none of them was stored:\n"
                           + "\n".join(failures))


def command_corners(arguments):
    corners = shipped_corners()
    if arguments.process or arguments.vdd is not None or arguments.corner:
        corners = corners + [one for one in corners_from(arguments) if not one.shipped]
    print(corner_table(corners))


def criterion_from(arguments):
    return parse_pushout(arguments.pushout)


def arcs_from(arguments):
    return parse_arcs(arguments.arcs) if getattr(arguments, "arcs", None) else None


def tables_from(arguments, cells):
    """--tables as the constraint tables that each named cell keeps in the corner's library."""
    if not getattr(arguments, "tables", None):
        return None
    if getattr(arguments, "arcs", None):
        raise PlanError("--tables limits the corner's library and --arcs writes tables apart; give one of them")
    tables = parse_tables(arguments.tables)
    strange = sorted(set(tables) - set(cells))
    if strange:
        raise PlanError(f"--tables names {', '.join(strange)}, which --cells does not ({', '.join(cells)})")
    return tables


def entry_from(arguments):
    """--at DATA,CLOCK in ns, for one constraint entry alone."""
    if not getattr(arguments, "at", None):
        return None
    try:
        data, clock = (float(value) for value in arguments.at.split(","))
    except ValueError:
        raise CriterionError(f"--at {arguments.at!r} is not DATA_SLEW,CLOCK_SLEW in ns") from None
    if not (data > 0 and clock > 0):
        raise CriterionError(f"--at {arguments.at!r} needs two positive slews in ns")
    if arcs_from(arguments) is None:
        raise CriterionError("--at searches one entry of the tables that --arcs names")
    return data, clock


def command_plan(arguments):
    pushout, arcs, entry = criterion_from(arguments), arcs_from(arguments), entry_from(arguments)
    cells = cells_from(arguments)
    tables = tables_from(arguments, cells)
    folders = []
    for corner in corners_from(arguments):
        for cell in cells:
            if entry is not None:
                folders += [plan_table(cell, corner, arguments.build, arc, pushout, at=entry, cache=arguments.cache) for arc in sorted(arcs)]
            else:
                folders += plan_cell(cell, corner, arguments.build, arcs=arcs, pushout=pushout, cache=arguments.cache,
                                     tables=tables)
    for folder in folders:
        print(folder)
    return folders


def command_run(arguments):
    run_folders(arguments.folders, arguments.cache, arguments.jobs)


def command_assemble(arguments):
    pushout, arcs = criterion_from(arguments), arcs_from(arguments)
    cells = cells_from(arguments)
    tables = tables_from(arguments, cells)
    written = []
    for corner in corners_from(arguments):
        left_out = load_misses(arguments.build, corner, arcs, pushout)
        written.append(assemble(corner, cells, arguments.build, arguments.cache, left_out, pushout, arcs, tables=tables))
        print(f"assembled {written[-1]}")
    return written


def command_characterise(arguments):
    folders = command_plan(arguments)
    run_folders(folders, arguments.cache, arguments.jobs)
    if entry_from(arguments) is not None:
        print_searches(folders, arguments.cache)
        return
    written = command_assemble(arguments)
    print(f"jotchar characterise: wrote {', '.join(str(path) for path in written)} "
          f"({len(cells_from(arguments))} cells; jotchar verify checks them)")


def print_searches(folders, cache):
    """The values of single-entry searches, which no library carries."""
    from .assemble import cached_session
    for folder in folders:
        _, data = cached_session(folder, cache)
        for result in data["results"]:
            print(f"{folder.name}: {result.arc} {result.table} {result.value * 1e12:+.2f} ps "
                  f"({result.transients} transients)")


def command_verify(arguments):
    from .assemble import cached_constraint, library_path
    from .netlists import other_netlist
    from .paths import CELLS as PATH_CELLS
    from .paths import PathError, check_paths, require_bound
    from .verify import records_folder, settle, verify_corner
    from .verify_constraint import table_errors, verify_constraints
    pushout, arcs = criterion_from(arguments), arcs_from(arguments)
    cells = cells_from(arguments)
    tables = tables_from(arguments, cells)
    corners = corners_from(arguments)
    netlist = None
    if arguments.netlist:
        netlist = other_netlist(arguments.netlist, sorted(set(cells) | (set() if arcs else set(PATH_CELLS))))
    failed = False
    libraries = []
    for corner in corners:
        libraries.append(library_path(arguments.build, corner, arcs, pushout))
        # a run on another netlist judges the library as it stands and leaves it and its misses alone
        previous = load_misses(arguments.build, corner, arcs, pushout) if netlist is None else {}
        left_out, absent = {}, set()
        if arcs is None:
            left_out, absent = verify_corner(corner, cells, arguments.build, arguments.cache, arguments.jobs, netlist)
        checks, missed, gone = verify_constraints(corner, cells, arguments.build, arguments.jobs,
                                                  library_path(arguments.build, corner, arcs, pushout), pushout, arcs,
                                                  arguments.margins, previous,
                                                  cached_constraint(corner, arguments.build, arguments.cache, pushout),
                                                  tables, netlist)
        left_out.update(missed)
        absent |= gone
        errors = table_errors(checks)
        if netlist is None:
            failed |= not settle(corner, cells, arguments.build, arguments.cache, left_out, absent, pushout, arcs,
                                 tables, errors)
        else:
            for (cell, arc, table), text in sorted(left_out.items()):
                word = "error" if (cell, arc, table) in errors else "miss"
                print(f"verify {corner.name} on {netlist}: {word} {cell} {arc} {table}: {text}")
            failed |= bool(left_out or absent)
        if arcs is not None:
            continue
        folder = records_folder(arguments.build, netlist) / corner.name
        records = check_paths(corner, folder / "paths", library_path(arguments.build, corner), netlist=netlist)
        (folder / "paths.json").write_text(json.dumps([dict(vars(record), error_pct=record.error_pct) for record in records],
                                                      indent=1) + "\n")
        for record in records:
            print(f"path {corner.name} {record.edge}: OpenSTA {record.sta_ns:.4f} ns, ngspice {record.spice_ns:.4f} ns, "
                  f"error {record.error_pct:+.2f}%")
        try:
            require_bound(records)
        except PathError as error:
            print(f"jotchar: {error}", file=sys.stderr)
            failed = True
    verdict = "a check missed, and the tables that missed are left out (named above)" if failed else "every check passed"
    if netlist is not None:
        verdict = ("a check missed on that netlist (named above); the library is left as it is" if failed
                   else "every check passed on that netlist")
        verdict += f"; direct runs on {netlist}"
    print(f"jotchar verify: {verdict}; libraries {', '.join(str(path) for path in libraries)}; "
          f"records under {records_folder(arguments.build, netlist)}")
    return 1 if failed else 0


def command_benchmark(arguments):
    """Each table's searches against a cold bisection of the same table, as transients a search and seconds; the
    tables of --arcs, or every table of each cell that --tables keeps."""
    from .report import benchmark_rows
    pushout, arcs = criterion_from(arguments), arcs_from(arguments)
    cells = cells_from(arguments)
    tables = tables_from(arguments, cells)
    chosen = {cell: cell_tables(load_cell(cell), arcs if arcs is not None else kept_tables(tables, cell))
              for cell in cells}
    pairs = [(plan_table(cell, corner, arguments.build, arc, pushout, cache=arguments.cache),
              plan_table(cell, corner, arguments.build, arc, pushout, cold=True, cache=arguments.cache))
             for corner in corners_from(arguments) for cell in cells for arc in chosen[cell]]
    if not pairs:
        raise PlanError("benchmark has no constraint table to run")
    run_folders([folder for pair in pairs for folder in pair], arguments.cache, arguments.jobs)
    rows = benchmark_rows(pairs, arguments.cache)
    out = Path(arguments.build) / "benchmark.json"
    out.write_text(json.dumps(rows, indent=1) + "\n")
    for row in rows:
        print(f"{row['corner']} {row['cell']} {row['table']}: {row['searches']} searches, {row['mean']:.2f} transients a search "
              f"({row['worst']} at most), cold bisection {row['cold_mean']:.2f} ({row['cold_worst']}), ratio "
              f"{row['ratio']:.2f}; {row['seconds_per_transient']:.2f} s a transient, session {row['seconds']:.0f} s")
    print(f"benchmark written to {out}")


def command_report(arguments):
    from .report import write_report
    print(write_report(corners_from(arguments), cells_from(arguments), arguments.build, arguments.cache,
                       arguments.signoff, arguments.run, arguments.out))


# Options of each command, so that no command takes one it ignores
OPTIONS = {
    "corners": ("corner",),
    "plan": ("build", "cache", "corner", "cells", "pushout", "arcs", "tables", "at"),
    "assemble": ("build", "cache", "corner", "cells", "pushout", "arcs", "tables"),
    "characterise": ("build", "cache", "jobs", "corner", "cells", "pushout", "arcs", "tables", "at"),
    "verify": ("build", "cache", "jobs", "corner", "cells", "pushout", "arcs", "tables", "margins", "netlist"),
    "benchmark": ("build", "cache", "jobs", "corner", "cells", "pushout", "arcs", "tables"),
    "report": ("build", "cache", "corner", "cells", "report"),
    "run": ("cache", "jobs", "folders"),
}


def add_options(command, names):
    if "build" in names:
        command.add_argument("--build", default="build", help="build folder (default: build)")
    if "cache" in names:
        planned = "at" in names
        command.add_argument("--cache", help="results cache, named in every plan (default: BUILD/cache)" if planned
                             else "results cache (default: the one each run folder's plan names)")
    if "jobs" in names:
        command.add_argument("--jobs", type=int, default=usable_cores(),
                             help=f"ngspice sessions at a time, one thread each (default: the cores this process may "
                                  f"use, {usable_cores()} here)")
    if "corner" in names:
        command.add_argument("--corner", help="shipped corners by name (typ_1p20V_25C or tt_1p20v_25c), or a new one's "
                                              "name, comma-separated")
        command.add_argument("--process", choices=["tt", "ss", "ff"], help="process of a new corner")
        command.add_argument("--vdd", type=float, help=f"supply of a new corner in V, {VDD_RANGE[0]:g} to {VDD_RANGE[1]:g} "
                                                       "with at most three decimals")
        command.add_argument("--temp", type=float, help=f"temperature of a new corner in C, whole degrees, "
                                                        f"{TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g}")
    if "cells" in names:
        command.add_argument("--cells", help="comma-separated cell names described under cells/ (default: "
                                                  + ",".join(DEFAULT_CELLS) + ")")
    if "pushout" in names:
        command.add_argument("--pushout", default=f"{DEFAULT_PUSHOUT:g}",
                             help="setup and hold criterion: the largest clock-to-output pushout as a fraction of the "
                                  f"relaxed delay (default {DEFAULT_PUSHOUT:g}), or 'off' for capture alone")
    if "arcs" in names:
        command.add_argument("--arcs", help="constraint tables alone, as PIN:TIMING_TYPE:rise|fall, comma-separated "
                                            "(for example D:setup_rising:rise); their library is written apart from the "
                                            "corner's")
    if "tables" in names:
        command.add_argument("--tables", help="limit a cell's constraint tables in the corner's library, as "
                                              "CELL:PIN:TIMING_TYPE:rise|fall, comma-separated (for example "
                                              "sg13g2_dlhq_1:D:setup_falling:rise), or CELL:none for none of them; "
                                              "cells not named keep all of theirs")
    if "at" in names:
        command.add_argument("--at", help="with --arcs, search one entry alone at DATA_SLEW,CLOCK_SLEW in ns and print it")
    if "netlist" in names:
        command.add_argument("--netlist", help="run the direct checks on this transistor netlist of the cells (an "
                                               "extraction or a faulted copy) instead of the kit's; the library and its "
                                               "list of misses are left as they are")
    if "margins" in names:
        command.add_argument("--margins", action="store_true",
                             help="also bisect the +-3 ps checks to 0.5 ps, so that their margins are reported")
    if "report" in names:
        command.add_argument("--signoff", default="build/signoff/jotchar/report.json", help="signoff's report.json")
        command.add_argument("--run", required=True, help="the command whose run the report describes")
        command.add_argument("--out", default="reports/characterisation.md", help="the report (default: %(default)s)")
    if "folders" in names:
        command.add_argument("folders", nargs="+", help="run folders that jotchar plan wrote")


def parser():
    top = argparse.ArgumentParser(prog="jotchar", description="Liberty for IHP SG13G2 sequential cells from ngspice")
    commands = top.add_subparsers(dest="command", required=True)
    for name, function, help_text in (
            ("corners", command_corners, "list the shipped corners, and a new one if given"),
            ("plan", command_plan, "render the decks of each cell and corner, and print their folders"),
            ("run", command_run, "run planned decks whose results the cache lacks"),
            ("assemble", command_assemble, "write Liberty from cached results"),
            ("characterise", command_characterise, "plan, run and assemble"),
            ("verify", command_verify, "direct runs at unseen points and the timed path"),
            ("benchmark", command_benchmark, "searches against a cold bisection of the same tables"),
            ("report", command_report, "the short Markdown report of a finished run")):
        command = commands.add_parser(name, help=help_text, description=help_text)
        add_options(command, OPTIONS[name])
        command.set_defaults(function=function)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        status = arguments.function(arguments)
    except (CornerError, CriterionError, SessionError) as error:
        print(f"jotchar: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        name = type(error).__name__
        if name.endswith("Error") and type(error).__module__.startswith("jotchar"):
            print(f"jotchar: {error}", file=sys.stderr)
            return 1
        raise
    return status if isinstance(status, int) else 0
