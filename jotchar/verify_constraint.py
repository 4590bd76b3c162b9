import json
import math
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2
import numpy
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from . import assemble
from .cells import load_cell
from .interpolate import lookup
from .netlists import kit_netlist, ports
from .ngspice import SessionError, run_deck
from .plan import spiceinit

DECKS = Path(__file__).resolve().parent / "decks"
ARCS = {"setup_rising": "setup", "hold_rising": "hold"}
TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}
PORTS = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
SIDES = (-3e-12, 3e-12)  # i2 0 and 1, from the interpolated value
STEP = "5p"
OUTPUT_LOAD = 1e-15  # on Q and Q_N
NEAR = 0.1  # of the supply

# STIMULUS
# Times in seconds. The pre-capture pulse stores a 1 for the falling tables,
# and every trial places its clock so that nothing but the data edge moves
# after READY.
RESET_RELEASE = 0.2e-9
FAST_RAMP = 50e-12
PULSE_RISE = 0.5e-9
PULSE_FALL = 1.0e-9
READY = 1.5e-9
RELAXED_LEAD = 1e-9  # beyond a whole data ramp
RELAXED_TAIL = 4e-9  # after the clock ramp, for the relaxed output edge
LEAST_WINDOW = 1e-9
WINDOW_DELAYS = 3
STOP_MARGIN = 50e-12


class ConstraintError(Exception):
    pass


# RECORDS

@dataclass
class Record:
    cell: str
    arc: str
    table: str
    point: int
    data_slew: float  # ns
    clock_slew: float  # ns
    value_ps: float | None  # interpolated from the library
    minus_passes: bool | None  # capture at the value less 3 ps
    plus_passes: bool | None  # capture at the value plus 3 ps
    passed: bool
    problem: str = ""

    @property
    def miss_text(self):
        where = f"point {self.point} (data slew {self.data_slew:g} ns, clock slew {self.clock_slew:g} ns)"
        if self.problem:
            return f"{where}: {self.problem}"
        sides = []
        if self.minus_passes is not False:
            sides.append("passes at the value less 3 ps")
        if self.plus_passes is not True:
            sides.append("fails at the value plus 3 ps")
        return f"{where}, {self.value_ps:+.2f} ps: the cell " + " and ".join(sides)


def decide(minus_passes, plus_passes):
    return minus_passes is False and plus_passes is True


def record(cell, arc, table, point, data_slew, clock_slew, value_ps=None, minus_passes=None, plus_passes=None,
           problem=""):
    passed = not problem and decide(minus_passes, plus_passes)
    return Record(cell, arc, table, point, data_slew, clock_slew, value_ps, minus_passes, plus_passes, passed, problem)


def table_verdicts(records):
    verdicts = {}
    for one in records:
        key = (one.cell, one.arc, one.table)
        verdicts[key] = verdicts.get(key, True) and one.passed
    return verdicts


def all_passed(records):
    return bool(records) and all(one.passed for one in records)


# CELL POINTS

def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def constraint_points(cell):
    """The unseen (data slew, clock slew) points of the cell description, in ns."""
    try:
        data = tomllib.loads(Path(cell.source).read_text())
    except (OSError, TypeError, tomllib.TOMLDecodeError) as error:
        raise ConstraintError(f"{cell.name}: the description cannot be read ({error})") from None
    points = data.get("verify", {}).get("constraint")
    if not points:
        raise ConstraintError(f"{cell.source}: no [verify] constraint points, so setup and hold cannot be checked")
    for point in points:
        if not isinstance(point, list) or len(point) != 2 or not all(positive(value) for value in point):
            raise ConstraintError(f"{cell.source}: constraint point {point!r} is not a positive data slew and clock slew")
    return [(float(data_slew), float(clock_slew)) for data_slew, clock_slew in points]


# LIBERTY TABLES

def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise ConstraintError(f"no library at {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise ConstraintError(f"{path}: cannot be parsed ({type(error).__name__}: {error})") from None


def table_arrays(group):
    index_1 = numpy.asarray(group.get_array("index_1"), dtype=float).ravel()
    index_2 = numpy.asarray(group.get_array("index_2"), dtype=float).ravel()
    values = numpy.asarray(group.get_array("values"), dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise ValueError(f"values have shape {values.shape}, the indices need {(index_1.size, index_2.size)}")
    return index_1.tolist(), index_2.tolist(), values.tolist()


def constraint_tables(library, cell, data="D", clock="CLK"):
    """Each (arc, table) of the cell as its arrays, or as the text of why it cannot be checked."""
    tables = {(f"{data}:{arc}", table): "not in the library" for arc in ARCS for table in TABLES}
    try:
        pin = select_pin(select_cell(library, cell), data)
    except KeyError:
        return tables
    for arc in ARCS:
        timings = [group for group in pin.get_groups("timing")
                   if str(group.get("related_pin", "")).strip('"') == clock
                   and str(group.get("timing_type", "")).strip('"') == arc]
        if len(timings) > 1:
            for table in TABLES:
                tables[(f"{data}:{arc}", table)] = f"{len(timings)} timing groups in the library"
            continue
        for timing in timings:
            for table in TABLES:
                found = timing.get_groups(table)
                if len(found) > 1:
                    tables[(f"{data}:{arc}", table)] = f"{len(found)} tables in the library"
                elif found:
                    try:
                        tables[(f"{data}:{arc}", table)] = table_arrays(found[0])
                    except Exception as error:
                        tables[(f"{data}:{arc}", table)] = f"the table cannot be read ({type(error).__name__}: {error})"
    return tables


# DECKS

def ramp(start, duration, low, high):
    return [(start, low), (start + duration, high)]


def wave(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def stimulus(sense, lead, data_slew, clock_slew, vdd):
    """Sources and times of one transient, with the data edge's 50% point lead seconds ahead of the clock's."""
    data_ramp = data_slew * 1e-9 / 0.6
    clock_ramp = clock_slew * 1e-9 / 0.6
    clock_mid = READY + max(clock_ramp / 2, lead + data_ramp / 2)
    clock_start = clock_mid - clock_ramp / 2
    data_start = clock_mid - lead - data_ramp / 2
    rising = sense == "rise"
    old, new = (0.0, vdd) if rising else (vdd, 0.0)

    clock = [(0.0, 0.0)]
    if not rising:
        clock += ramp(PULSE_RISE, FAST_RAMP, 0.0, vdd) + ramp(PULSE_FALL, FAST_RAMP, vdd, 0.0)
    clock += ramp(clock_start, clock_ramp, 0.0, vdd)
    return {"clock_wave": wave(clock), "data_wave": wave([(0.0, old)] + ramp(data_start, data_ramp, old, new)),
            "reset_wave": wave([(0.0, 0.0)] + ramp(RESET_RELEASE, FAST_RAMP, 0.0, vdd)),
            "clock_mid": clock_mid, "clock_start": clock_start}


def observation_window(relaxed_delay):
    return max(LEAST_WINDOW, WINDOW_DELAYS * relaxed_delay)


def deck_text(cell, corner, point, data_slew, clock_slew, sense, lead, title, relaxed, arc, table, side=0,
              kind=None, window=None, kit="ihp-sg13g2"):
    netlist = kit_netlist(kit)
    order = ports(netlist.read_text(), cell)
    if order != PORTS:
        raise ConstraintError(f"{cell}: the kit subcircuit ports {order} are not {PORTS}")
    vdd = corner.vdd
    timing = stimulus(sense, lead, data_slew, clock_slew, vdd)
    if relaxed:
        stop = timing["clock_start"] + clock_slew * 1e-9 / 0.6 + RELAXED_TAIL
        window_end = None
    else:
        window_end = timing["clock_mid"] + window
        stop = window_end + STOP_MARGIN

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("verify_constraint.sp").render(
        cell=cell, title=title, corner=corner.name, point=point, data_slew=f"{data_slew:g}", clock_slew=f"{clock_slew:g}",
        process=corner.process, netlist=netlist, temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
        clock_wave=timing["clock_wave"], data_wave=timing["data_wave"], reset_wave=timing["reset_wave"],
        load=f"{OUTPUT_LOAD:g}", ports=[port.lower() for port in order], step=STEP, stop=f"{stop:.6g}",
        clock_start=f"{timing['clock_start']:.6g}", clock_mid=f"{timing['clock_mid']:.6g}",
        window_end=f"{window_end:.6g}" if window_end is not None else "", sense=sense, kind=kind, relaxed=relaxed,
        arc=arc, table=table, side=side, low=f"{NEAR * vdd:.6g}", high=f"{(1 - NEAR) * vdd:.6g}", mid=f"{0.5 * vdd:.6g}")


def place(folder, text, kit="ihp-sg13g2"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    shutil.copyfile(spiceinit(kit), folder / ".spiceinit")
    return folder


def relaxed_key(sense, point):
    return ["CLK:Q", f"relaxed_{sense}", point, 0]


def write_relaxed(folder, cell, corner, point, data_slew, clock_slew, sense):
    """A deck whose RESULT is the clock to Q delay with the data edge far ahead of the clock."""
    lead = data_slew * 1e-9 / 0.6 + RELAXED_LEAD
    arc, table, _, _ = relaxed_key(sense, point)
    text = deck_text(cell, corner, point, data_slew, clock_slew, sense, lead, f"relaxed {sense} delay", True, arc, table)
    return place(folder, text), relaxed_key(sense, point)


def write_trial(folder, cell, corner, point, data_slew, clock_slew, arc, table, side, offset, window):
    """A deck whose RESULT is 1 when the cell captures as it should at the offset in seconds."""
    kind, sense = ARCS[arc.split(":")[-1]], TABLES[table]
    lead = offset if kind == "setup" else -offset
    text = deck_text(cell, corner, point, data_slew, clock_slew, sense, lead,
                     f"{arc} {table}, offset {offset * 1e12:+.3f} ps", False, arc, table, side, kind, window)
    return place(folder, text), [arc, table, point, side]


# RUNS

def run_all(runs, jobs):
    """Run (folder, key) pairs jobs at a time; each gives its Result, or the text of why it has none."""
    def one(run):
        folder, key = run
        try:
            session = run_deck(folder, deck="deck.sp", expected=[key])
        except SessionError as error:
            return f"{folder}: {error}"
        return session.results[0]

    with ThreadPoolExecutor(max_workers=max(1, jobs or 1)) as pool:
        return list(pool.map(one, runs))


def relaxed_delay(outcome):
    if isinstance(outcome, str):
        raise ConstraintError(outcome)
    if outcome.criterion != "delay" or not 0 < outcome.value < RELAXED_TAIL:
        raise ConstraintError(f"relaxed delay {outcome.value!r} s ({outcome.criterion}) is not a delay inside its window")
    return outcome.value


def capture_verdict(outcome):
    """True when the cell captured as it should, False when it did not; anything else is an error."""
    if isinstance(outcome, str):
        raise ConstraintError(outcome)
    if outcome.criterion != "capture" or outcome.transients != 1 or outcome.value not in (0.0, 1.0):
        raise ConstraintError(f"RESULT {outcome.key} gives {outcome.criterion}={outcome.value!r} "
                              f"from {outcome.transients} transients, not a capture verdict of 0 or 1")
    return outcome.value == 1.0


# REPORT

def print_summary(corner, records):
    lines = [("cell", "arc", "table", "points", "misses", "verdict")]
    for (cell, arc, table), passed in table_verdicts(records).items():
        mine = [one for one in records if (one.cell, one.arc, one.table) == (cell, arc, table)]
        misses = sum(not one.passed for one in mine)
        lines.append((cell, arc, table, str(len(mine)), str(misses), "pass" if passed else "miss"))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    print(f"constraint check {corner.name}: capture at the table value less and plus 3 ps")
    for line in lines:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())
    for one in records:
        if not one.passed:
            print(f"constraint check {corner.name}: miss {one.cell} {one.arc} {one.table} at {one.miss_text}")


# CORNER

def verify_constraints(corner, cells, build, jobs):
    """Check every setup and hold table of the cells with direct runs at unseen points; (all passed, records)."""
    build = Path(build)
    library = read_library(assemble.library_path(build, corner))
    top = build / "verify" / corner.name

    # INTERPOLATE
    checks = []  # cell, arc, table, point, data slew, clock slew, value in ns or why there is none
    for name in cells:
        cell = load_cell(name)
        points = constraint_points(cell)
        for (arc, table), found in sorted(constraint_tables(library, cell.name).items()):
            for point, (data_slew, clock_slew) in enumerate(points):
                value = found
                if not isinstance(found, str):
                    try:
                        value = lookup(*found, data_slew, clock_slew)
                    except ValueError as error:
                        value = f"the table cannot be interpolated ({error})"
                checks.append((cell.name, arc, table, point, data_slew, clock_slew, value))

    # RELAXED DELAYS
    wanted = sorted({(cell, point, data_slew, clock_slew, TABLES[table])
                     for cell, _, table, point, data_slew, clock_slew, value in checks if not isinstance(value, str)})
    runs = [write_relaxed(top / cell / "constraint" / f"p{point}_relaxed_{sense}", cell, corner, point, data_slew,
                          clock_slew, sense) for cell, point, data_slew, clock_slew, sense in wanted]
    windows = {}
    for (cell, point, _, _, sense), outcome in zip(wanted, run_all(runs, jobs)):
        try:
            windows[(cell, point, sense)] = observation_window(relaxed_delay(outcome))
        except ConstraintError as error:
            windows[(cell, point, sense)] = f"no relaxed delay: {error}"

    # TRIALS
    trials, runs = [], []
    for check in checks:
        cell, arc, table, point, data_slew, clock_slew, value = check
        window = windows.get((cell, point, TABLES[table]), value)
        if isinstance(value, str) or isinstance(window, str):
            continue
        for side, shift in enumerate(SIDES):
            label = f"p{point}_{ARCS[arc.split(':')[-1]]}_{TABLES[table]}_{('minus', 'plus')[side]}"
            folder = top / cell / "constraint" / label
            runs.append(write_trial(folder, cell, corner, point, data_slew, clock_slew, arc, table, side,
                                    value * 1e-9 + shift, window))
            trials.append((check, side))
    verdicts = {}
    for (check, side), outcome in zip(trials, run_all(runs, jobs)):
        try:
            verdicts[(check[:4], side)] = capture_verdict(outcome)
        except ConstraintError as error:
            verdicts[(check[:4], side)] = str(error)

    # DECIDE
    records = []
    for cell, arc, table, point, data_slew, clock_slew, value in checks:
        window = windows.get((cell, point, TABLES[table]), "")
        sides = [verdicts.get(((cell, arc, table, point), side)) for side in range(len(SIDES))]
        problems = [text for text in [value, window] + sides if isinstance(text, str) and text]
        value_ps = None if isinstance(value, str) else value * 1e3
        if problems:
            records.append(record(cell, arc, table, point, data_slew, clock_slew, value_ps, problem="; ".join(problems)))
        else:
            records.append(record(cell, arc, table, point, data_slew, clock_slew, value_ps, *sides))

    # RECORD
    top.mkdir(parents=True, exist_ok=True)
    (top / "constraint.json").write_text(json.dumps([asdict(one) for one in records], indent=1) + "\n")
    print_summary(corner, records)
    return all_passed(records), records
