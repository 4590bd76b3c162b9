import dataclasses
import json
import math
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2
import numpy
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from . import assemble as assembly
from .cells import arc_sides, delay_arcs, enable_pin, load_cell
from .interpolate import lookup
from .netlists import kit_netlist, ports
from .ngspice import Interrupted, SessionError, allow_sessions, run_deck, stop_sessions
from .plan import run_names, spiceinit

DECKS = Path(__file__).resolve().parent / "decks"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
STEP = "5p"
SIDE_LOAD = 1e-15
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND_PS = 2.0

# STIMULUS
# Fixed times in seconds, long enough for a 300 fF output at 0.972 V after a
# 2.5 ns clock slew to settle before the next event.
RESET_RELEASE = 1e-9
FAST_RAMP = 100e-12  # reset and data edges
CAPTURE_ONE = 3e-9
DATA_FALL = 16e-9
CLOCK_FALL = 17e-9
CAPTURE_ZERO = 27e-9
STOP = 45e-9
STOP_MARGIN = 50e-12  # the transient runs past the last measured instant
SETTLE_TOLERANCE = 0.01  # of the supply, at the end of each window


class VerifyError(Exception):
    pass


def records_folder(build, netlist=None):
    """Where verify writes its decks and records: build/verify, or a folder of its own for another netlist."""
    root = Path(build) / "verify"
    return root if netlist is None else root / f"netlist_{Path(netlist).stem}"


def misses_path(build, corner, arcs=None, pushout=None):
    if arcs is None:
        return Path(build) / "verify" / f"{corner.name}.misses.json"
    return Path(build) / "verify" / f"{corner.name}.{assembly.arcs_tag(arcs, pushout)}.misses.json"


def load_misses(build, corner, arcs=None, pushout=None):
    path = misses_path(build, corner, arcs, pushout)
    if not path.is_file():
        return {}
    return {tuple(entry["key"]): entry["miss"] for entry in json.loads(path.read_text())}


# BOUND

@dataclass
class Comparison:
    cell: str
    arc: str
    table: str
    point: int
    slew: float  # ns
    load: float  # pF
    spice_ns: float
    liberty_ns: float
    error_ps: float  # Liberty less SPICE
    error_pct: float
    bound_ps: float
    passed: bool

    @property
    def margin_ps(self):
        return self.bound_ps - abs(self.error_ps)

    @property
    def miss_text(self):
        return f"{self.error_ps:+.2f} ps ({self.error_pct:+.2f}%) at slew {self.slew:g} ns, load {self.load:g} pF"


def delay_bound_ps(spice_ps):
    return max(RELATIVE_BOUND * abs(spice_ps), ABSOLUTE_BOUND_PS)


def compare(cell, arc, table, point, slew, load, spice_ns, liberty_ns):
    if not math.isfinite(spice_ns) or spice_ns <= 0:
        raise VerifyError(f"{cell} {arc} {table} point {point}: SPICE gave {spice_ns!r} ns, which is not a positive time")
    if not math.isfinite(liberty_ns):
        raise VerifyError(f"{cell} {arc} {table} point {point}: the library gives {liberty_ns!r} ns")
    error_ps = (liberty_ns - spice_ns) * 1e3
    bound_ps = delay_bound_ps(spice_ns * 1e3)
    return Comparison(cell, arc, table, point, slew, load, spice_ns, liberty_ns, error_ps,
                      100.0 * (liberty_ns - spice_ns) / spice_ns, bound_ps, abs(error_ps) <= bound_ps)


def worst(comparisons):
    """The comparison with the least margin to its bound; ties go to the larger error, then the lower point."""
    if not comparisons:
        raise VerifyError("no comparisons to pick the worst from")
    return min(comparisons, key=lambda one: (one.margin_ps, -abs(one.error_ps), one.point))


# LIBERTY TABLES

def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"no library at {path} (assemble it first)")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise VerifyError(f"{path}: cannot be parsed ({type(error).__name__}: {error})") from None


def table_arrays(group, where):
    try:
        index_1 = numpy.asarray(group.get_array("index_1"), dtype=float).ravel()
        index_2 = numpy.asarray(group.get_array("index_2"), dtype=float).ravel()
        values = numpy.asarray(group.get_array("values"), dtype=float)
    except Exception as error:
        raise VerifyError(f"{where}: the table cannot be read ({type(error).__name__}: {error})") from None
    if values.shape != (index_1.size, index_2.size):
        raise VerifyError(f"{where}: values have shape {values.shape}, the indices need {(index_1.size, index_2.size)}")
    return index_1.tolist(), index_2.tolist(), values.tolist()


def library_tables(library, cell, arcs):
    """The delay tables of a cell's arcs in a parsed library, by (arc, table); a table not in the file is not in the
    result."""
    try:
        cell_group = select_cell(library, cell)
    except KeyError:
        raise VerifyError(f"the library has no cell {cell}") from None
    tables = {}
    for arc in arcs:
        try:
            pin = select_pin(cell_group, arc.output)
        except KeyError:
            raise VerifyError(f"the library has no pin {arc.output} on {cell}") from None
        timings = [group for group in pin.get_groups("timing")
                   if str(group.get("related_pin", "")).strip('"') == arc.related_pin
                   and (None if group.get("when") is None else str(group.get("when")).strip('"')) == arc.when]
        if len(timings) > 1:
            raise VerifyError(f"{cell} {arc.name} has {len(timings)} timing groups, one was expected")
        if timings and arc.sdf_cond is not None and str(timings[0].get("sdf_cond", "")).strip('"') != arc.sdf_cond:
            raise VerifyError(f"{cell} {arc.name} has sdf_cond {timings[0].get('sdf_cond')!r} in the library, where "
                              f"the description gives {arc.sdf_cond!r}")
        for timing in timings:
            for table in TABLES:
                found = timing.get_groups(table)
                if len(found) > 1:
                    raise VerifyError(f"{cell} {arc.name} has {table} {len(found)} times")
                if found:
                    tables[(arc.name, table)] = table_arrays(found[0], f"{cell} {arc.name} {table}")
    return tables


def reference_tables(cell, arcs, in_library, left_out, rebuild):
    """Every table to compare and whether it is in the library; a left-out table is rebuilt from the cache."""
    tables = {}
    for arc in arcs:
        for table in arc.tables:
            key = (arc.name, table)
            if key in in_library:
                tables[key] = (in_library[key], True)
            elif any((cell, arc.name, kind) in left_out for kind in arc.tables):
                tables[key] = (rebuild(arc.name, table), False)
            else:
                raise VerifyError(f"the library has no {table} for {cell} {arc.name}, and it is not listed as left out")
    return tables


def cached_table(corner, cell, build, cache):
    def rebuild(arc, table):
        folder = Path(build) / "runs" / corner.name / cell.name
        try:
            plan, data = assembly.cached_session(folder, cache)
            results = data["results"]
            [delay_arc] = [one for one in delay_arcs(cell) if one.name == arc]
            names = run_names(cell, delay_arc)
            if names != [delay_arc.name]:
                results = assembly.slowest_of(results, delay_arc, names)
            built = assembly.delay_table(results, arc, table, plan["slews"], plan["loads"], cell.delay_template)
        except assembly.AssembleError as error:
            raise VerifyError(f"{cell.name} {arc} {table} is left out and cannot be rebuilt: {error}") from None
        return built.index_1, built.index_2, built.values
    return rebuild


# COMPARISON

def compare_cell(cell, points, results, tables):
    """One comparison per table and point, from the RESULT lines of every session of the cell."""
    by_key = {}
    for result in results:
        if result.key in by_key:
            raise VerifyError(f"{cell}: RESULT {result.key} came twice")
        by_key[result.key] = result
    comparisons = []
    for (arc, table), (index_1, index_2, values) in sorted(tables.items()):
        for point, (slew, load) in enumerate(points):
            result = by_key.get((arc, table, point, 0))
            if result is None:
                raise VerifyError(f"{cell}: no RESULT for {arc} {table} at point {point} (slew {slew:g} ns, load {load:g} pF)")
            try:
                liberty_ns = lookup(index_1, index_2, values, slew, load)
            except ValueError as error:
                raise VerifyError(f"{cell} {arc} {table}: the table cannot be interpolated ({error})") from None
            comparisons.append(compare(cell, arc, table, point, slew, load, result.value * 1e9, liberty_ns))
    return comparisons


# DECKS

def ramp(start, duration, low, high):
    return [(start, low), (start + duration, high)]


def wave(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def arc_sources(cell, arc, vdd, ramp_time, side=None):
    """Fixed-time sources of one verify run and its measured edges, (input edge start, window end, input sense,
    output sense)."""
    sources = {pin: [(0.0, vdd * level)] for pin, level in cell.rest_levels().items()}
    clear = cell.clear_pin
    if clear:
        sources[clear] = [(0.0, 0.0)] + ramp(RESET_RELEASE, FAST_RAMP, 0.0, vdd)
    if cell.storage == "latch":
        _, open_high = enable_pin(cell.latch["enable"])
        opened, closed = (vdd, 0.0) if open_high else (0.0, vdd)
        opening = "rise" if open_high else "fall"
    first, second = arc.senses[0], arc.senses[-1]
    if arc.kind == "clock":
        data = cell.clock_to_output["data"]
        if arc.condition is not None:
            data = cell.conditions[arc.condition]["data"]
            sources.update({pin: [(0.0, vdd * level)] for pin, level in side.items()})
        sources[data] = [(0.0, vdd)] + ramp(DATA_FALL, FAST_RAMP, vdd, 0.0)
        sources[arc.related_pin] = [(0.0, 0.0)] + ramp(CAPTURE_ONE, ramp_time, 0.0, vdd) + \
            ramp(CLOCK_FALL, ramp_time, vdd, 0.0) + ramp(CAPTURE_ZERO, ramp_time, 0.0, vdd)
        edges = [(CAPTURE_ONE, DATA_FALL, "rise", first), (CAPTURE_ZERO, STOP, "rise", second)]
    elif arc.kind == "enable":
        # closed while D moves, opened at the point's slew
        sources[cell.delay["enable_to_output"]["data"]] = [(0.0, 0.0)] + ramp(CAPTURE_ONE - 1e-9, FAST_RAMP, 0.0, vdd) \
            + ramp(CLOCK_FALL, FAST_RAMP, vdd, 0.0)
        sources[arc.related_pin] = [(0.0, opened)] + ramp(RESET_RELEASE + 0.5e-9, FAST_RAMP, opened, closed) + \
            ramp(CAPTURE_ONE, ramp_time, closed, opened) + ramp(DATA_FALL, FAST_RAMP, opened, closed) + \
            ramp(CAPTURE_ZERO, ramp_time, closed, opened)
        edges = [(CAPTURE_ONE, DATA_FALL, opening, first), (CAPTURE_ZERO, STOP, opening, second)]
    elif arc.kind == "gated":
        sources[cell.delay["gate_to_output"]["enable"]] = [(0.0, vdd)]
        sources[arc.related_pin] = [(0.0, 0.0)] + ramp(CAPTURE_ONE, ramp_time, 0.0, vdd) + \
            ramp(CAPTURE_ZERO, ramp_time, vdd, 0.0)
        edges = [(CAPTURE_ONE, DATA_FALL, "rise", first), (CAPTURE_ZERO, STOP, "fall", second)]
    elif arc.kind == "through":
        sources[cell.clock_pin] = [(0.0, opened)]
        sources[arc.related_pin] = [(0.0, 0.0)] + ramp(CAPTURE_ONE, ramp_time, 0.0, vdd) + \
            ramp(CAPTURE_ZERO, ramp_time, vdd, 0.0)
        edges = [(CAPTURE_ONE, DATA_FALL, "rise", first), (CAPTURE_ZERO, STOP, "fall", second)]
    elif arc.kind in ("clear", "preset"):
        # a 1 is stored long before the clear pin falls, or a 0 before the preset pin falls, then the side state
        # is set
        stored = 1 if arc.kind == "clear" else 0
        clock_level, data_level = side
        if cell.storage == "ff":
            data = cell.clock_to_output["data"]
            sources[cell.clock_pin] = [(0.0, 0.0)] + ramp(CAPTURE_ONE, FAST_RAMP, 0.0, vdd) + \
                (ramp(DATA_FALL, FAST_RAMP, vdd, 0.0) if clock_level == 0 else [])
        else:
            data = cell.latch["data_in"]
            sources[cell.clock_pin] = [(0.0, opened)] + ramp(DATA_FALL, FAST_RAMP, opened, vdd * clock_level)
        sources[data] = [(0.0, vdd * stored)] + ramp(CLOCK_FALL, FAST_RAMP, vdd * stored, vdd * data_level)
        if arc.kind == "clear":
            sources[arc.related_pin] = [(0.0, 0.0)] + ramp(RESET_RELEASE, FAST_RAMP, 0.0, vdd) + \
                ramp(CAPTURE_ZERO, ramp_time, vdd, 0.0)
        else:
            sources[arc.related_pin] = [(0.0, vdd)] + ramp(CAPTURE_ZERO, ramp_time, vdd, 0.0)
        edges = [(CAPTURE_ZERO, STOP, "fall", first)]
    else:
        raise VerifyError(f"{cell.name}: no verify stimulus for a {arc.kind} arc")
    return {pin: wave(points) for pin, points in sources.items()}, edges


def deck_text(cell, corner, point, arc, kit="ihp-sg13g2", side=None, netlist=None):
    slew, load = cell.verify_delay[point]
    vdd = corner.vdd
    ramp_time = slew * 1e-9 / 0.6
    if CAPTURE_ONE + ramp_time > DATA_FALL or CLOCK_FALL + ramp_time > CAPTURE_ZERO:
        raise VerifyError(f"{cell.name}: a slew of {slew:g} ns does not fit the verify stimulus")

    netlist = netlist or kit_netlist(kit)
    order = ports(kit_netlist(kit).read_text(), cell.name)
    if sorted(order) != sorted(cell.inputs + cell.outputs + ["VDD", "VSS"]):
        raise VerifyError(f"{cell.name}: the kit subcircuit ports {order} differ from the description's pins")

    sources, spans = arc_sources(cell, arc, vdd, ramp_time, None if side is None else arc_sides(cell, arc)[side])
    loads = {pin: f"{SIDE_LOAD:g}" for pin in cell.outputs}
    loads[arc.output] = f"{load * 1e-12:.6g}"
    edges = []
    for start, end, trigger_sense, sense in spans:
        rising = sense == "rise"
        edges.append({"sense": sense, "trigger_sense": trigger_sense, "start": f"{start:.6g}", "end": f"{end:.6g}",
                      "first": f"{(0.2 if rising else 0.8) * vdd:.6g}", "second": f"{(0.8 if rising else 0.2) * vdd:.6g}",
                      "rail": f"{vdd if rising else 0.0:.6g}",
                      "table_delay": "cell_rise" if rising else "cell_fall",
                      "table_slew": "rise_transition" if rising else "fall_transition"})

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("verify_delay.sp").render(
        cell=cell.name, arc=arc.name if side is None else f"{arc.name}#side{side}", corner=corner.name, point=point, slew=f"{slew:g}", load=f"{load:g}",
        process=corner.process, netlist=netlist, temp=f"{corner.temp:g}", vdd=f"{vdd:g}", sources=sources, loads=loads,
        ports=[port.lower() for port in order], trigger=arc.related_pin.lower(), output=arc.output.lower(),
        mid=f"{0.5 * vdd:.6g}", tolerance=f"{SETTLE_TOLERANCE * vdd:.6g}", step=STEP, stop=f"{STOP + STOP_MARGIN:.6g}", edges=edges)


def expected_results(arc, point, side=None):
    name = arc.name if side is None else f"{arc.name}#side{side}"
    return [[name, table, point, 0] for table in arc.tables]


def side_names(cell, arc):
    """The arc names of the verify runs whose largest value each table of the arc is compared with: its own, one
    for each side state, or those of every conditional arc that an arc without a condition stands over."""
    if arc.over:
        return [name for one in arc.over for name in side_names(cell, one)]
    sides = arc_sides(cell, arc)
    return [arc.name] if sides == [None] else [f"{arc.name}#side{number}" for number in range(len(sides))]


def slowest(results, arc, count):
    """The results of a clear arc's side states at one point, each table the largest over the sides."""
    return slowest_of(results, arc, [f"{arc.name}#side{number}" for number in range(count)])


def slowest_of(results, arc, names):
    """The results of the runs of the given arc names at one point, each table the largest over them."""
    runs = [{result.table: result for result in results if result.arc == name} for name in names]
    if not runs or any(sorted(tables) != sorted(arc.tables) for tables in runs):
        raise VerifyError(f"{arc.name}: a side state's verify results are missing")
    merged = []
    for table in arc.tables:
        picked = max(range(len(runs)), key=lambda number: runs[number][table].value)
        merged.append(dataclasses.replace(runs[picked][table], arc=arc.name))
    return merged


def write_deck(cell, corner, point, arc, build, kit="ihp-sg13g2", side=None, netlist=None):
    condition = "" if arc.condition is None else f"_when{arc.condition}"
    name = f"p{point}_{arc.related_pin}_{arc.output}{condition}" + ("" if side is None else f"_side{side}")
    folder = records_folder(build, netlist) / corner.name / cell.name / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text(cell, corner, point, arc, kit, side, netlist))
    shutil.copyfile(spiceinit(kit), folder / ".spiceinit")
    return folder


class Tally:
    """How many of a batch of ngspice runs are done, printed at every tenth and at the end."""

    def __init__(self, what, total, stream=sys.stderr, clock=time.monotonic):
        self.what, self.total, self.done = what, total, 0
        self.stream, self.clock, self.start = stream, clock, clock()
        self.lock = threading.Lock()
        self.tenth = 0

    def one(self):
        with self.lock:
            self.done += 1
            tenth = 10 * self.done // self.total if self.total else 10
            if tenth > self.tenth:
                elapsed = int(self.clock() - self.start)
                self.stream.write(f"{self.what}: {self.done}/{self.total} done, {elapsed // 60}:{elapsed % 60:02d} "
                                  "elapsed\n")
                self.stream.flush()
                self.tenth = tenth


def finish(pool, one, items):
    """one(item) for every item in the pool, in order; an interrupt kills the running ngspice sessions at once."""
    allow_sessions()
    futures = [pool.submit(one, item) for item in items]
    try:
        return [future.result() for future in futures]
    except KeyboardInterrupt:
        for future in futures:
            future.cancel()
        stop_sessions()
        raise Interrupted("interrupted: verify's running ngspice sessions were stopped, and verify keeps no results "
                          "between runs, so run it again") from None


def run_decks(runs, jobs, what="verify decks"):
    """Run (folder, expected) pairs a few at a time and give each one's results; every failure is raised together."""
    failures = []
    tally = Tally(what, len(runs))

    def one(run):
        folder, expected = run
        try:
            return run_deck(folder, deck="deck.sp", expected=expected).results
        except SessionError as error:
            failures.append(f"{folder}: {error}")
            return []
        finally:
            tally.one()

    with ThreadPoolExecutor(max_workers=max(1, jobs or 1)) as pool:
        results = finish(pool, one, runs)
    if failures:
        raise VerifyError("verify sessions failed:\n" + "\n".join(sorted(failures)))
    return results


# REPORT

def summary_rows(comparisons, in_library):
    groups = {}
    for one in comparisons:
        groups.setdefault((one.cell, one.arc, one.table), []).append(one)
    rows = []
    for key, members in groups.items():
        picked = worst(members)
        verdict = "pass" if all(one.passed for one in members) else "miss"
        if not in_library[key]:
            verdict += " (left out)"
        rows.append((key, picked, verdict))
    return rows


def print_summary(corner, rows):
    lines = [("cell", "arc", "table", "error ps", "error %", "bound ps", "point", "slew ns", "load pF", "verdict")]
    for (cell, arc, table), picked, verdict in rows:
        lines.append((cell, arc, table, f"{picked.error_ps:+.2f}", f"{picked.error_pct:+.2f}", f"{picked.bound_ps:.2f}",
                      f"p{picked.point}", f"{picked.slew:g}", f"{picked.load:g}", verdict))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    print(f"verify {corner.name}: worst error of each table, Liberty less SPICE")
    for line in lines:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())


# CORNER

def verify_corner(corner, cells, build, cache, jobs, netlist=None):
    """Compare every delay table of the cells with direct runs at unseen points; the tables that miss, with their
    miss, and the tables that were not in the library. netlist replaces the kit's in the direct runs, and then
    only the tables in the library are compared."""
    build = Path(build)
    library = read_library(assembly.library_path(build, corner))
    previous = load_misses(build, corner) if netlist is None else {}

    descriptions = [load_cell(name) for name in cells]
    tables = {}
    in_library = {}
    runs = []
    for cell in descriptions:
        arcs = delay_arcs(cell)
        found = library_tables(library, cell.name, arcs)
        tables[cell.name] = reference_tables(cell.name, arcs, found, previous, cached_table(corner, cell, build, cache))
        for (arc, table), (_, present) in tables[cell.name].items():
            in_library[(cell.name, arc, table)] = present
        for point in range(len(cell.verify_delay)):
            for arc in (one for one in arcs if not one.over):
                sides = arc_sides(cell, arc)
                for side in [None] if sides == [None] else range(len(sides)):
                    folder = write_deck(cell, corner, point, arc, build, side=side, netlist=netlist)
                    runs.append((cell.name, folder, expected_results(arc, point, side)))

    results = run_decks([(folder, expected) for _, folder, expected in runs], jobs,
                        f"verify {corner.name}: delay decks at unseen points")
    comparisons = []
    for cell in descriptions:
        runs_of_cell = [result for (name, _, _), batch in zip(runs, results) if name == cell.name for result in batch]
        mine = []
        for arc in delay_arcs(cell):
            names = side_names(cell, arc)
            if names == [arc.name]:
                mine += [result for result in runs_of_cell if result.arc == arc.name]
                continue
            for point in range(len(cell.verify_delay)):
                mine += slowest_of([result for result in runs_of_cell if result.arc in names and result.i1 == point],
                                   arc, names)
        arrays = {key: table for key, (table, _) in tables[cell.name].items()}
        comparisons += compare_cell(cell.name, cell.verify_delay, mine, arrays)

    # RECORD
    folder = records_folder(build, netlist) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "delay.json").write_text(json.dumps([asdict(one) for one in comparisons], indent=1) + "\n")
    rows = summary_rows(comparisons, in_library)
    print_summary(corner, rows)

    # MISSES
    left_out = {key: picked.miss_text for key, picked, verdict in rows if verdict.startswith("miss")}
    absent = {key for key, present in in_library.items() if not present}
    return left_out, absent


def settle(corner, cells, build, cache, left_out, absent, pushout, arcs=None, tables=None, errors=()):
    """Record the misses and rewrite the library without them when anything changed; True when nothing missed.
    errors names the left-out tables whose checks could not run."""
    path = misses_path(build, corner, arcs, pushout)
    if left_out:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps([{"key": list(key), "miss": text} for key, text in sorted(left_out.items())],
                                   indent=1) + "\n")
    elif path.exists():
        path.unlink()
    if left_out or absent:
        written = assembly.assemble(corner, cells, build, cache, left_out, pushout, arcs, tables=tables)
        print(f"verify {corner.name}: library rewritten at {written}")
    for (cell, arc, table), text in sorted(left_out.items()):
        word = "error" if (cell, arc, table) in errors else "miss"
        print(f"verify {corner.name}: {word} {cell} {arc} {table}: {text}")
    return not left_out
