import argparse
import fcntl
import json
import math
import os
import signal
import socket
import sys
import tempfile
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from . import cache as results_cache
from .assemble import assemble
from .constraint import DEFAULT_PUSHOUT, CriterionError, parse_pushout
from .corners import TEMP_RANGE, VDD_RANGE, CornerError, corner_table, find_corner, kit_root, shipped_corners
from .ngspice import Interrupted, SessionError, allow_sessions, run_deck, stop_sessions
from .cells import CellError, load_cell
from .plan import (PlanError, cell_ports, cell_tables, follow_rounds, kept_tables, parse_arcs, parse_tables, plan_cell,
                   plan_table)
from .verify import load_misses

DEFAULT_CELLS = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_lgcp_1",
                 "sg13g2_sdfbbp_1"]
DEFAULT_CORNER = {"process": "tt", "vdd": 0.972, "temp": 85.0}


class Progress:
    """Sessions and transients done, the time since the start, and an estimate of the time left.

    The estimate takes each session's expected wall time for the part of it not yet run, scaled by how long the
    finished sessions took against theirs, and lays them on the jobs longest first. On a terminal one line is redrawn in
    place; otherwise a line is printed at every tenth of the expected transients and at the end of every
    session."""

    def __init__(self, plans, jobs, stream=sys.stderr, clock=time.monotonic):
        self.plans, self.jobs = plans, jobs
        self.transients = math.ceil(sum(plan["transients"] for plan in plans.values()))
        self.counts = {folder: 0 for folder in plans}
        self.finished, self.failed = {}, set()
        self.stream, self.clock = stream, clock
        self.start = clock()
        self.lock = threading.Lock()
        self.interactive = stream.isatty()
        self.tenth = 0

    def left(self):
        """Seconds left, about: the unfinished parts of the open sessions, longest first, each on the core that
        frees first."""
        open_sessions = [folder for folder in self.plans if folder not in self.finished and folder not in self.failed]
        expected = sum(self.plans[folder]["seconds"] for folder in self.finished)
        scale = sum(self.finished.values()) / expected if expected > 0 else 1.0
        remaining = sorted((scale * self.plans[folder]["seconds"]
                            * (1 - min(0.95, self.counts[folder] / self.plans[folder]["transients"]))
                            for folder in open_sessions), reverse=True)
        cores = [0.0] * min(self.jobs, len(remaining))
        for seconds in remaining:
            cores[cores.index(min(cores))] += seconds
        return max(cores, default=0.0)

    def text(self):
        elapsed = int(self.clock() - self.start)
        left = round(self.left())
        failed = f", {len(self.failed)} failed" if self.failed else ""
        return (f"sessions {len(self.finished)}/{len(self.plans)} done{failed}, transients {sum(self.counts.values())} "
                f"(about {self.transients} planned), {elapsed // 60}:{elapsed % 60:02d} elapsed, about "
                f"{left // 60}:{left % 60:02d} left")

    def draw(self, force=False):
        done = sum(self.counts.values())
        tenth = min(10, 10 * done // self.transients) if self.transients else 10
        if self.interactive:
            self.stream.write("\r" + self.text())
        elif force or tenth > self.tenth:
            self.stream.write(self.text() + "\n")
        self.tenth = max(self.tenth, tenth)
        self.stream.flush()

    def transient(self, folder):
        with self.lock:
            self.counts[folder] += 1
            self.draw()

    def add(self, folder, plan):
        """A session planned while the others run, as a table's next round."""
        with self.lock:
            self.plans[folder] = plan
            self.counts[folder] = 0
            self.transients += math.ceil(plan["transients"])

    def session(self, folder, seconds=None):
        """A session ended, in seconds, or failed where seconds is None."""
        with self.lock:
            if seconds is None:
                self.failed.add(folder)
            else:
                self.finished[folder] = seconds
            self.draw(force=True)

    def close(self):
        if self.interactive:
            self.stream.write("\n")
            self.stream.flush()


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
                     if arcs <= set(cell_tables(load_cell(name)))]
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


def hold(folders):
    """An exclusive lock on each run folder, by folder, or a RunError naming the folder that another run holds. A
    lock lasts as long as the process that took it and the ngspice session that it hands the lock to."""
    held = {}
    for folder in folders:
        path = folder / "run.lock"
        try:
            descriptor = os.open(path, os.O_RDWR | os.O_CREAT, 0o666)
        except PermissionError:
            try:
                descriptor = os.open(path, os.O_RDONLY)
            except OSError as error:
                release(held)
                raise RunError(f"the lock file {path} cannot be opened ({error.strerror})") from None
        except OSError as error:
            release(held)
            raise RunError(f"the lock file {path} cannot be opened ({error.strerror})") from None
        handle = os.fdopen(descriptor, "r+" if os.access(path, os.W_OK) else "r")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "another process"
            handle.close()
            release(held)
            raise RunError(f"{folder} is being run by {holder}; this run leaves it to that one and stops, so run "
                           "again once it has ended, or leave that folder out") from None
        if handle.writable():
            handle.seek(0)
            handle.truncate()
            handle.write(f"process {os.getpid()} on {socket.gethostname()}\n")
            handle.flush()
        held[folder] = handle
    return held


def release(held):
    for handle in held.values():
        try:
            fcntl.flock(handle, fcntl.LOCK_UN)
        finally:
            handle.close()


def run_folders(folders, cache=None, jobs=1):
    """Run each folder's deck unless its cache holds its results; every finished session is stored at once.

    A folder's cache is the one its plan names; cache, when given, must be that one (or stand in for a plan that
    names none). An interrupt stops the running sessions at once and keeps every finished one."""
    if not folders:
        raise RunError("no run folders given")
    if jobs < 1:
        raise RunError(f"--jobs {jobs} must be 1 or more")
    folders = [Path(folder) for folder in folders]
    plans = {folder: read_plan(folder) for folder in folders}
    caches = {folder: folder_cache(folder, plans[folder], cache) for folder in folders}
    for folder in folders:
        check_writable(folder, "run folder", "make it writable, or plan into another build with --build")
        check_writable(caches[folder], "cache", "make it writable, or plan again with another --cache")
    keys = {folder: results_cache.cache_key(folder) for folder in folders}
    for folder in folders:
        check_writable(results_cache.cache_path(caches[folder], keys[folder]).parent, "cache",
                       "make it writable, or plan again with another --cache")
    todo, seen = [], set()
    for folder in folders:
        if (caches[folder], keys[folder]) in seen:
            continue
        seen.add((caches[folder], keys[folder]))
        if not cached(caches[folder], keys[folder], plans[folder]["expected"], folder):
            todo.append(folder)
    todo = longest_first(todo, plans)
    held = hold(todo)
    allow_sessions()
    progress = Progress({folder: plans[folder] for folder in todo}, jobs)
    failures, report, unplanned = [], [], []
    failed = {}  # the folder of each failure and unplanned round, for callers that go on without it
    stopping = threading.Event()
    # Sessions wait in a list and each task takes the longest left when it starts; a round that a finished
    # table session leads to goes ahead of them, because the table waits on it
    waiting = list(todo)
    lock = threading.Lock()
    futures = []

    def follow(folder):
        try:
            after = follow_rounds(folder)
        except (PlanError, CellError, OSError, ValueError) as error:
            unplanned.append(f"{folder}: its session was stored, and the next round cannot be planned ({error})")
            failed[folder] = unplanned[-1]
            return
        for new in after:
            with lock:
                if any(new.resolve() == known.resolve() for known in plans):
                    continue
            plan = read_plan(new)
            cache_here = folder_cache(new, plan, None)
            check_writable(cache_here, "cache", "make it writable, or plan again with another --cache")
            try:
                held.update(hold([new]))
            except RunError as error:
                unplanned.append(str(error))
                failed[new] = unplanned[-1]
                continue
            with lock:
                plans[new], caches[new] = plan, cache_here
                todo.append(new)
                waiting.insert(0, new)
                progress.add(new, plan)
                futures.append(pool.submit(next_session))

    def next_session():
        with lock:
            if stopping.is_set() or not waiting:
                return
            folder = waiting.pop(0)
        one(folder)

    def one(folder):
        def on_line(line):
            if line.startswith("TRANSIENT"):
                progress.transient(folder)
        # the deck and what it includes are hashed as the session starts and again as it ends, and a session
        # whose inputs changed meanwhile (a plan again, an edited netlist copy) is not stored under either
        try:
            key = results_cache.cache_key(folder)
            session = run_deck(folder, expected=plans[folder]["expected"], on_line=on_line, keep=held[folder])
            if results_cache.cache_key(folder) != key:
                raise SessionError("its deck or a file that it includes changed while it ran; run it again")
        except (SessionError, OSError) as error:
            if not stopping.is_set():
                failures.append(f"{folder}: {error}")
                failed[folder] = failures[-1]
            progress.session(folder)
            return
        try:
            results_cache.store(caches[folder], key, session,
                                {"cell": plans[folder]["cell"], "corner": plans[folder]["corner"]})
        except OSError as error:
            failures.append(f"{folder}: the session ended, and the cache {caches[folder]} could not store it ({error})")
            failed[folder] = failures[-1]
            progress.session(folder)
            return
        report.append((folder, session.transients, session.seconds))
        progress.session(folder, session.seconds)
        if not stopping.is_set():
            follow(folder)

    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        # a table whose rounds are all cached but the last may have been planned before its round ended
        for folder in [folder for folder in folders if folder not in todo]:
            follow(folder)
        if todo:
            progress.draw(force=True)
            with lock:
                futures += [pool.submit(next_session) for _ in waiting]
            try:
                while True:
                    with lock:
                        open_futures = [future for future in futures if not future.done()]
                    if not open_futures:
                        break
                    wait(open_futures, return_when=FIRST_COMPLETED)
                for future in futures:
                    future.result()
            except KeyboardInterrupt:
                stopping.set()
                with lock:
                    for future in futures:
                        future.cancel()
                stop_sessions()
            progress.close()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
        release(held)
    if not todo:
        print(f"all {len(folders)} sessions are cached, none to run", file=sys.stderr)
    for folder in folders:
        if folder not in todo:
            print(f"cached: {folder}")
    for folder, transients, seconds in sorted(report):
        print(f"session {folder}: {transients} transients, {seconds:.1f} s")
    if stopping.is_set():
        kept = len(report)
        for failure in failures:
            print(f"jotchar: failed before the interrupt: {failure}", file=sys.stderr)
        raise Interrupted(f"interrupted: {kept} session{'s' if kept != 1 else ''} finished and kept in the cache "
                          f"(listed above), {len(todo) - kept - len(failures)} stopped or not started and "
                          f"{len(failures)} failed, none of them stored; run the same "
                          "command again to resume, and the kept sessions are taken from the cache")
    if failures or unplanned:
        text = []
        if failures:
            text.append(f"{len(failures)} of {len(todo)} sessions failed, and none of them was stored:\n"
                        + "\n".join(failures))
        if unplanned:
            text.append(f"{len(unplanned)} tables cannot go on to their next round:\n" + "\n".join(unplanned))
        error = SessionError("\n".join(text))
        error.failed = failed
        raise error


def check_writable(folder, what="build folder", remedy="give one that can with --build, or make it writable"):
    """A one-line refusal unless a file can be written in the folder, or in the nearest folder above it that
    exists where it does not exist yet; nothing is left behind."""
    folder = Path(folder).absolute()
    # os.path.exists is false for a folder that cannot be reached, where Path.exists raises
    existing = next(one for one in (folder, *folder.parents) if os.path.exists(one))
    try:
        if not existing.is_dir():
            raise NotADirectoryError(f"{existing} is not a folder")
        with tempfile.NamedTemporaryFile(dir=existing, prefix=".write-check-"):
            pass
    except OSError as error:
        raise BuildError(f"the {what} {folder} cannot be written ({error.strerror or error}); {remedy}") from None
    return folder


def check_build(build):
    """The build folder and every part of it that the commands write."""
    check_writable(build)
    for part in ("runs", "cache", "lib", "verify", "netlists"):
        if (Path(build) / part).exists():
            check_writable(Path(build) / part)


class BuildError(Exception):
    pass


def command_corners(arguments):
    corners = shipped_corners()
    if arguments.process or arguments.vdd is not None or arguments.corner:
        corners = corners + [one for one in corners_from(arguments) if not one.shipped]
    print(f"kit: {kit_root()} ($PDK_ROOT/ihp-sg13g2; $PDK is not read)")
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
    corners = corners_from(arguments)
    check_build(arguments.build)
    folders = []
    for corner in corners:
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
    corners = corners_from(arguments)
    check_build(arguments.build)
    written = []
    for corner in corners:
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
    check_build(arguments.build)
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
        # a path that cannot be timed (the library lacks sg13g2_dfrbp_1, or STA fails) fails verify as a miss does,
        # so that the other corners are still checked
        try:
            records = check_paths(corner, folder / "paths", library_path(arguments.build, corner), netlist=netlist)
        except PathError as error:
            print(f"jotchar: the timed path at {corner.name} cannot be checked: {error}", file=sys.stderr)
            (folder / "paths.json").unlink(missing_ok=True)
            failed = True
            continue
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
    check_build(arguments.build)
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


def command_known_answer(arguments):
    from .known_answer import SOURCE, STEPS, first_miss, known_answer, step_line, worst
    check_writable(arguments.build)
    source = Path(arguments.source) if arguments.source else SOURCE
    steps, session = known_answer(arguments.build, source)
    for step in steps:
        print(step_line(step))
    largest, first = worst(steps), first_miss(steps)
    if first is None:
        print(f"jotchar known-answer: every one of the {STEPS} steps within 1%, the worst step {largest.number} at "
              f"{100 * largest.error:+.4g}%; {source} in {session.seconds:.2f} s of ngspice")
        return 0
    missed = sum(not step.passed for step in steps)
    print(f"jotchar known-answer: {missed} of {STEPS} steps miss 1%, the first step {first.number} at "
          f"{100 * first.error:+.4g}% and the worst step {largest.number} at {100 * largest.error:+.4g}%; {source}")
    return 1


def command_charge(arguments):
    """The second capacitance method and the pin charge models of the named cells; a miss is listed and recorded,
    and the command then exits 1, as verify does."""
    from .charge_steps import characterise_charge, step_convergence
    check_build(arguments.build)
    corners = corners_from(arguments)
    if arguments.convergence:
        for corner in corners:
            step_convergence(corner, arguments.build, arguments.cache, arguments.jobs)
        return 0
    passed = characterise_charge(corners, cells_from(arguments), arguments.build, arguments.cache, arguments.jobs)
    print("jotchar charge: " + ("every pin agreed and every model played back within its bound" if passed else
                                "a session failed, or a pin or a model missed its bound and is left out (named above)"))
    return 0 if passed else 1


def command_library(arguments):
    from .library import build_library
    return build_library(arguments)


def command_report(arguments):
    from .report import write_report
    out = Path(arguments.out) if arguments.out else Path(arguments.build) / "report.md"
    check_writable(out.parent, "report folder")
    print(write_report(corners_from(arguments), cells_from(arguments), arguments.build, arguments.cache,
                       arguments.signoff, arguments.run, out))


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
    "library": ("library_build", "cache", "jobs", "cells", "library"),
    "known-answer": ("build", "source"),
    "charge": ("build", "cache", "jobs", "corner", "cells", "convergence"),
}


def add_options(command, names):
    if "build" in names:
        command.add_argument("--build", default="build", help="build folder (default: build)")
    if "library_build" in names:
        command.add_argument("--build", default="build/library", help="build folder (default: build/library)")
    if "cache" in names:
        planned = "at" in names or "library_build" in names or "convergence" in names
        command.add_argument("--cache", help="results cache, named in every plan (default: BUILD/cache)" if planned
                             else "results cache (default: the one each run folder's plan names)")
    if "jobs" in names:
        command.add_argument("--jobs", type=int, default=usable_cores(),
                             help=f"ngspice sessions at a time, one thread each (default: the cores this process may "
                                  f"use, {usable_cores()} here)")
    if "corner" in names:
        command.add_argument("--corner", help="shipped corners by name (typ_1p20V_25C or tt_1p20v_25c), or a new one's "
                                              "name, comma-separated")
        command.add_argument("--process", help="process of a new corner: tt, ss, ff, or the kit's Liberty words typ, "
                                                "slow, fast")
        command.add_argument("--vdd", type=float, help=f"supply of a new corner in V, {VDD_RANGE[0]:g} to {VDD_RANGE[1]:g} "
                                                       "with at most three decimals")
        command.add_argument("--temp", type=float, help=f"temperature of a new corner in C, whole degrees, "
                                                        f"{TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g}")
    if "cells" in names:
        every = "every cell described there" if "library_build" in names else ",".join(DEFAULT_CELLS)
        command.add_argument("--cells", help=f"comma-separated cell names described under cells/ (default: {every})")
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
        command.add_argument("--out", help="the report (default: BUILD/report.md)")
    if "library" in names:
        command.add_argument("--signoff", default="signoff/library.toml",
                             help="signoff configuration of the library, whose corners name the files to write and "
                                  "whose [library] cells must be the cells built (default: signoff/library.toml)")
        command.add_argument("--pending", default="signoff/pending", help="open items (default: signoff/pending)")
        command.add_argument("--readme", default="release/README.md",
                             help="the generated record of the run (default: release/README.md)")
    if "source" in names:
        command.add_argument("--source", help="Verilog-A source of the thread's capacitor (default: "
                                              "va/thread_capacitor.va of the checkout that jotchar runs from)")
    if "convergence" in names:
        command.add_argument("--convergence", action="store_true",
                             help="run the step-count convergence run (dfrbp_1 CLK at 6 to 48 steps) instead")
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
            ("report", command_report, "the short Markdown report of a finished run"),
            ("known-answer", command_known_answer, "the thread's capacitor compiled with openvaf, stepped in ngspice "
                                                   "and checked against its closed-form charge"),
            ("charge", command_charge, "pin capacitance by stepped Q(V) against the ramp method, and the pin charge "
                                       "models played back"),
            ("library", command_library, "every cell at every corner of the signoff configuration, verified, "
                                         "written to release/ and signed off")):
        command = commands.add_parser(name, help=help_text, description=help_text)
        add_options(command, OPTIONS[name])
        command.set_defaults(function=function)
    return top


STOPPED_BY = [signal.SIGINT]


def stop_like_an_interrupt(number, frame):
    STOPPED_BY[0] = number
    raise KeyboardInterrupt


def main(argv=None):
    arguments = parser().parse_args(argv)
    # a batch system's SIGTERM and a closed terminal's SIGHUP stop the sessions as Ctrl-C does
    for number in (signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, stop_like_an_interrupt)
    try:
        status = arguments.function(arguments)
    except Interrupted as error:
        print(f"jotchar: {error}", file=sys.stderr)
        return 128 + STOPPED_BY[0]
    except KeyboardInterrupt:
        print("jotchar: interrupted; every session that had ended is kept in the cache", file=sys.stderr)
        return 128 + STOPPED_BY[0]
    except Exception as error:
        # every refusal and failure of our own is one line; anything else is a fault of ours, with its traceback
        if type(error).__module__.startswith("jotchar"):
            print(f"jotchar: {error}", file=sys.stderr)
            return 1
        raise
    return status if isinstance(status, int) else 0
