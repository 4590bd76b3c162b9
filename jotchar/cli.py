import argparse
import json
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cache as results_cache
from .assemble import assemble
from .constraint import DEFAULT_PUSHOUT, CriterionError, parse_pushout
from .corners import CornerError, corner_table, find_corner, shipped_corners
from .ngspice import SessionError, run_deck
from .plan import parse_arcs, plan_cell, plan_table
from .verify import load_misses

DEFAULT_CELLS = ["sg13g2_dfrbp_1"]
DEFAULT_CORNER = {"process": "tt", "vdd": 0.972, "temp": 85.0}


class Progress:
    """One bar on standard error: sessions done and results (searches) done."""

    def __init__(self, sessions, searches, stream=sys.stderr):
        self.sessions, self.searches = sessions, searches
        self.sessions_done = self.searches_done = 0
        self.stream = stream
        self.lock = threading.Lock()
        self.interactive = stream.isatty()
        self.last = -1

    def draw(self, force=False):
        share = self.searches_done / self.searches if self.searches else 1.0
        step = int(share * 40)
        if not force and not self.interactive and step == self.last:
            return
        self.last = step
        bar = "#" * step + "." * (40 - step)
        text = f"[{bar}] sessions {self.sessions_done}/{self.sessions}, searches {self.searches_done}/{self.searches}"
        self.stream.write(("\r" + text) if self.interactive else text + "\n")
        self.stream.flush()

    def result(self):
        with self.lock:
            self.searches_done += 1
            self.draw()

    def session(self):
        with self.lock:
            self.sessions_done += 1
            self.draw(force=True)

    def close(self):
        if self.interactive:
            self.stream.write("\n")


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
    return arguments.cells.split(",") if arguments.cells else DEFAULT_CELLS


def longest_first(folders, plans):
    """Sessions by their planned transients, most first, so that the cores finish together; ties keep their order."""
    return sorted(folders, key=lambda folder: -plans[folder]["transients"])


def run_folders(folders, cache, jobs):
    """Run each folder's deck unless its results are cached; every finished session is stored at once."""
    plans = {folder: json.loads((Path(folder) / "plan.json").read_text()) for folder in folders}
    keys = {folder: results_cache.cache_key(folder) for folder in folders}
    todo = longest_first([folder for folder in folders if results_cache.load(cache, keys[folder]) is None], plans)
    progress = Progress(len(todo), sum(len(plans[folder]["expected"]) for folder in todo))
    failures = []
    report = []

    def one(folder):
        def on_line(line):
            if line.startswith("RESULT"):
                progress.result()
        try:
            session = run_deck(folder, expected=plans[folder]["expected"], on_line=on_line)
        except SessionError as error:
            failures.append(f"{folder}: {error}")
            progress.session()
            return
        results_cache.store(cache, keys[folder], session, {"cell": plans[folder]["cell"], "corner": plans[folder]["corner"]})
        report.append((folder, session.transients, session.seconds))
        progress.session()

    if todo:
        progress.draw(force=True)
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            list(pool.map(one, todo))
        progress.close()
    for folder in folders:
        if folder not in todo:
            print(f"cached: {folder}")
    for folder, transients, seconds in sorted(report):
        print(f"session {folder}: {transients} transients, {seconds:.1f} s")
    if failures:
        raise SessionError("\n".join(failures))


def command_corners(arguments):
    corners = shipped_corners()
    if arguments.process or arguments.vdd is not None or arguments.corner:
        corners = corners + [one for one in corners_from(arguments) if not one.shipped]
    print(corner_table(corners))


def criterion_from(arguments):
    return parse_pushout(arguments.pushout)


def arcs_from(arguments):
    return parse_arcs(arguments.arcs) if getattr(arguments, "arcs", None) else None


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
    folders = []
    for corner in corners_from(arguments):
        for cell in cells_from(arguments):
            if entry is not None:
                folders += [plan_table(cell, corner, arguments.build, arc, pushout, at=entry) for arc in sorted(arcs)]
            else:
                folders += plan_cell(cell, corner, arguments.build, arcs=arcs, pushout=pushout)
    for folder in folders:
        print(folder)
    return folders


def command_run(arguments):
    run_folders([Path(folder) for folder in arguments.folders], arguments.cache, arguments.jobs)


def command_assemble(arguments):
    pushout, arcs = criterion_from(arguments), arcs_from(arguments)
    for corner in corners_from(arguments):
        left_out = load_misses(arguments.build, corner, arcs, pushout)
        print(assemble(corner, cells_from(arguments), arguments.build, arguments.cache, left_out, pushout, arcs))


def command_characterise(arguments):
    folders = command_plan(arguments)
    run_folders(folders, arguments.cache, arguments.jobs)
    if entry_from(arguments) is not None:
        print_searches(folders, arguments.cache)
    else:
        command_assemble(arguments)


def print_searches(folders, cache):
    """The values of single-entry searches, which no library carries."""
    for folder in folders:
        data = results_cache.load(cache, results_cache.cache_key(folder))
        for result in data["results"]:
            print(f"{folder.name}: {result.arc} {result.table} {result.value * 1e12:+.2f} ps "
                  f"({result.transients} transients)")


def command_verify(arguments):
    from .assemble import cached_constraint, library_path
    from .paths import PathError, check_paths, require_bound
    from .verify import settle, verify_corner
    from .verify_constraint import verify_constraints
    pushout, arcs = criterion_from(arguments), arcs_from(arguments)
    cells = cells_from(arguments)
    failed = False
    for corner in corners_from(arguments):
        previous = load_misses(arguments.build, corner, arcs, pushout)
        left_out, absent = {}, set()
        if arcs is None:
            left_out, absent = verify_corner(corner, cells, arguments.build, arguments.cache, arguments.jobs)
        _, missed, gone = verify_constraints(corner, cells, arguments.build, arguments.jobs,
                                             library_path(arguments.build, corner, arcs, pushout), pushout, arcs,
                                             arguments.margins, previous,
                                             cached_constraint(corner, arguments.build, arguments.cache, pushout))
        left_out.update(missed)
        absent |= gone
        failed |= not settle(corner, cells, arguments.build, arguments.cache, left_out, absent, pushout, arcs)
        if arcs is not None:
            continue
        records = check_paths(corner, arguments.build, library_path(arguments.build, corner))
        folder = Path(arguments.build) / "verify" / corner.name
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
    return 1 if failed else 0


def command_benchmark(arguments):
    """Each table's searches against a cold bisection of the same table, as transients a search and seconds."""
    from .report import benchmark_rows
    pushout, arcs = criterion_from(arguments), arcs_from(arguments)
    if not arcs:
        raise CriterionError("benchmark needs --arcs")
    pairs = [(plan_table(cell, corner, arguments.build, arc, pushout),
              plan_table(cell, corner, arguments.build, arc, pushout, cold=True))
             for corner in corners_from(arguments) for cell in cells_from(arguments) for arc in sorted(arcs)]
    run_folders([folder for pair in pairs for folder in pair], arguments.cache, arguments.jobs)
    rows = benchmark_rows(pairs, arguments.cache)
    out = Path(arguments.build) / "benchmark.json"
    out.write_text(json.dumps(rows, indent=1) + "\n")
    for row in rows:
        print(f"{row['corner']} {row['table']}: {row['searches']} searches, {row['mean']:.2f} transients a search "
              f"({row['worst']} at most), cold bisection {row['cold_mean']:.2f} ({row['cold_worst']}), ratio "
              f"{row['ratio']:.2f}; {row['seconds_per_transient']:.2f} s a transient, session {row['seconds']:.0f} s")
    print(f"benchmark written to {out}")


def command_report(arguments):
    from .report import write_report
    print(write_report(corners_from(arguments), cells_from(arguments), arguments.build, arguments.cache,
                       arguments.signoff, arguments.run, arguments.out))


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--build", default="build", help="build folder (default: build)")
    common.add_argument("--cache", help="results cache (default: BUILD/cache)")
    common.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice sessions at a time (default: the cores)")
    top = argparse.ArgumentParser(prog="jotchar", description="Liberty for IHP SG13G2 sequential cells from ngspice")
    commands = top.add_subparsers(dest="command", required=True)
    for name, function, help_text in (
            ("corners", command_corners, "list the shipped corners, and a new one if given"),
            ("plan", command_plan, "render one deck per cell and corner"),
            ("assemble", command_assemble, "write Liberty from cached results"),
            ("characterise", command_characterise, "plan, run and assemble"),
            ("verify", command_verify, "direct runs at unseen points and the timed path"),
            ("benchmark", command_benchmark, "searches against a cold bisection of the same tables"),
            ("report", command_report, "the short Markdown report of a finished run")):
        command = commands.add_parser(name, help=help_text, parents=[common])
        corner_arguments(command)
        command.add_argument("--cells", help="comma-separated cell names (default: sg13g2_dfrbp_1)")
        command.set_defaults(function=function)
        if name != "corners":
            command.add_argument("--pushout", default=f"{DEFAULT_PUSHOUT:g}",
                                 help="setup and hold criterion: the largest clock-to-output pushout as a fraction of the "
                                      f"relaxed delay (default {DEFAULT_PUSHOUT:g}), or 'off' for capture alone")
        if name in ("plan", "characterise", "assemble", "verify", "benchmark"):
            command.add_argument("--arcs", help="constraint tables alone, as PIN:TIMING_TYPE:rise|fall, comma-separated "
                                                "(for example D:setup_rising:rise); their library is written apart from "
                                                "the corner's")
        if name in ("plan", "characterise"):
            command.add_argument("--at", help="with --arcs, search one entry alone at DATA_SLEW,CLOCK_SLEW in ns and "
                                              "print it")
        if name == "verify":
            command.add_argument("--margins", action="store_true",
                                 help="also bisect the +-3 ps checks to 0.5 ps, so that their margins are reported")
        if name == "report":
            command.add_argument("--signoff", default="build/signoff/jotchar/report.json", help="signoff's report.json")
            command.add_argument("--run", required=True, help="the command whose run the report describes")
            command.add_argument("--out", default="reports/characterisation.md")
    run = commands.add_parser("run", help="run planned decks", parents=[common])
    run.add_argument("folders", nargs="+")
    run.set_defaults(function=command_run)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.cache is None:
        arguments.cache = str(Path(arguments.build) / "cache")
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
