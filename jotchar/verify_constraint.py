import json
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2
import numpy
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from .cells import enable_pin, load_cell
from . import refine
from .constraint import criterion_text
from .interpolate import lookup
from .netlists import kit_netlist
from .ngspice import SessionError, run_deck
from .plan import PlanError, cell_ports, followed_output, spiceinit
from .templates import STEP, step_text
from .verify import Tally, finish, records_folder

DECKS = Path(__file__).resolve().parent / "decks"
ARCS = {"setup_rising": "setup", "hold_rising": "hold", "setup_falling": "setup", "hold_falling": "hold",
        "non_seq_setup_rising": "setup", "non_seq_hold_rising": "hold"}
TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}
OUTPUT_LOAD = 1e-15  # on every output
NEAR = 0.1  # of the supply
FITTED_BOUND_PS = 3.0
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND_PS = 2.0
RESOLUTION_PS = 0.5
WIDENINGS = 6
POINTS = 10  # off-grid points a table
POINTS_PER_AXIS = 4

# STIMULUS
# Times in seconds. Reset or a clock pulse with D high sets Q to the
# complement of the value the searched edge must store; after READY only the
# data edge and the clock edge move.
RESET_RELEASE = 0.2e-9
FAST_RAMP = 50e-12
PULSE_RISE = 0.5e-9
PULSE_FALL = 1.0e-9
OLD_VALUE = 1.1e-9
READY = 2.5e-9  # the search's QUIET, for the same reason
RELAXED_LEAD = 1e-9  # beyond a whole data ramp
RELAXED_DATA_SLEW = 0.0186  # ns
RELAXED_TAIL = 4e-9  # after the clock ramp, for the relaxed output edge
LEAST_WINDOW = 1e-9
WINDOW_DELAYS = 3
STOP_MARGIN = 50e-12
# A latch is open from time 0 with the old data value on Q, and only the data
# edge and the closing edge of the enable move after LATCH_READY.
LATCH_READY = 0.5e-9


class ConstraintError(Exception):
    pass


# RECORDS

@dataclass
class Record:
    cell: str
    arc: str
    table: str
    row: str  # fitted, corner, off-grid
    point: int
    data_slew: float  # ns
    clock_slew: float  # ns
    value_ps: float | None  # from the library, interpolated off the grid
    bound_ps: float  # the trial offsets lie this far either side of the value
    minus_passes: bool | None  # at the value less the bound
    plus_passes: bool | None  # at the value plus the bound
    boundary_ps: float | None  # direct passing boundary to 0.5 ps, where it was bisected
    passed: bool
    problem: str = ""

    @property
    def error_ps(self):
        """Library less the direct boundary."""
        if self.value_ps is None or self.boundary_ps is None:
            return None
        return self.value_ps - self.boundary_ps

    @property
    def margin_ps(self):
        return None if self.error_ps is None else self.bound_ps - abs(self.error_ps)

    @property
    def miss_text(self):
        if self.row == "table":
            return self.problem
        where = f"{self.row} point {self.point} (data slew {self.data_slew:g} ns, clock slew {self.clock_slew:g} ns)"
        if self.problem:
            return f"{where}: {self.problem}"
        sides = []
        if self.minus_passes is not False:
            sides.append(f"passes at the value less {self.bound_ps:.2f} ps")
        if self.plus_passes is not True:
            sides.append(f"fails at the value plus {self.bound_ps:.2f} ps")
        text = f"{where}, {self.value_ps:+.2f} ps: the cell " + " and ".join(sides)
        if self.error_ps is not None:
            text += f"; error {self.error_ps:+.2f} ps"
        return text


def decide(minus_passes, plus_passes):
    return minus_passes is False and plus_passes is True


def record(cell, arc, table, row, point, data_slew, clock_slew, value_ps=None, bound_ps=FITTED_BOUND_PS,
           minus_passes=None, plus_passes=None, boundary_ps=None, problem=""):
    passed = not problem and decide(minus_passes, plus_passes)
    return Record(cell, arc, table, row, point, data_slew, clock_slew, value_ps, bound_ps, minus_passes, plus_passes,
                  boundary_ps, passed, problem)


def table_verdicts(records):
    verdicts = {}
    for one in records:
        key = (one.cell, one.arc, one.table)
        verdicts[key] = verdicts.get(key, True) and one.passed
    return verdicts


def all_passed(records):
    return bool(records) and all(one.passed for one in records)


def worst(records):
    """The record nearest to missing: a miss first, then the least margin; ties go to the larger error, then the
    earlier row and point."""
    if not records:
        raise ConstraintError("no records to pick the worst from")
    order = {"fitted": 0, "corner": 1, "off-grid": 2}

    def key(one):
        margin = one.margin_ps if one.margin_ps is not None else math.inf
        error = abs(one.error_ps) if one.error_ps is not None else 0.0
        return (one.passed, margin, -error, order.get(one.row, 3), one.point)
    return min(records, key=key)


def bound_ps(value_ps):
    return max(RELATIVE_BOUND * abs(value_ps), ABSOLUTE_BOUND_PS)


# CELL POINTS

def near_any(value, values):
    return any(math.isclose(value, one, rel_tol=1e-6) for one in values)


def grid_points(index_1, index_2, fitted):
    """The fitted entries of a written table and the four corners of its searched grid, as (row, (i1, i2)) pairs."""
    near_1 = [near_any(value, fitted) for value in index_1]
    near_2 = [near_any(value, fitted) for value in index_2]
    entries = [("fitted", (i1, i2)) for i1 in range(len(index_1)) for i2 in range(len(index_2)) if near_1[i1] or near_2[i2]]
    searched_1 = [position for position, is_fitted in enumerate(near_1) if not is_fitted]
    searched_2 = [position for position, is_fitted in enumerate(near_2) if not is_fitted]
    entries += [("corner", (i1, i2)) for i1 in (searched_1[0], searched_1[-1]) for i2 in (searched_2[0], searched_2[-1])]
    return entries


def axis_picks(written, searched, estimates, flagged_lows):
    """Intervals of one axis of the written index, each with the row of the other axis's searched values where its
    ratio of estimate to bound is largest: the first and the last, every one that the rule left flagged, and the
    others by that ratio up to four. A written interval takes the estimate of the searched interval that holds it,
    so that verify and the rule judge the same values."""
    worst = refine.worst_by_interval(estimates)

    def holder(k):
        return max(j for j in range(len(searched) - 1) if searched[j] <= written[k] * (1 + 1e-9))

    last = len(written) - 2
    # the first searched interval holds two written ones, and its flag goes to the first, which every table checks
    flagged = [k for k in range(len(written) - 1) if searched[holder(k)] in flagged_lows and (holder(k) > 0 or k == 0)]
    others = sorted((k for k in range(1, last)), key=lambda k: refine.rank(searched, holder(k), worst[holder(k)].ratio),
                    reverse=True)
    picks = []
    for k in [0, last] + flagged + others:
        if k not in picks and (len(picks) < POINTS_PER_AXIS or k in flagged):
            picks.append(k)
    return [(k, worst[holder(k)].row, "flagged" if k in flagged else "end" if k in (0, last) else "other")
            for k in picks]


def generated_points(index_1, index_2, values, fitted):
    """The off-grid points of one written table, (data slew, clock slew) in ns, and how many lie in intervals that
    the rule left flagged: on each axis the intervals of axis_picks at their log-centres, with the other axis on the
    searched value where the interval's ratio of estimate to bound is largest, and two points centred on both axes
    in the first and in the last cell. The first and last intervals of each axis and the flagged ones come first,
    then the others and the centred points while there is room for POINTS; flagged intervals keep their points
    beyond that."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ConstraintError(f"no off-grid points can be generated: {len(values)} rows for a {len(index_1)} by "
                              f"{len(index_2)} index")
    searched_1 = [k for k, value in enumerate(index_1) if not near_any(value, fitted)]
    searched_2 = [k for k, value in enumerate(index_2) if not near_any(value, fitted)]
    data, clock = [index_1[k] for k in searched_1], [index_2[k] for k in searched_2]
    try:
        table = [[values[i1][i2] for i2 in searched_2] for i1 in searched_1]
        estimates = refine.table_estimates(data, clock, table)
        left = refine.at_cap(data, clock, table)
    except refine.RefineError as error:
        raise ConstraintError(f"no off-grid points can be generated: {error}") from None
    flagged_data = {data[one.interval] for one in left["data"]}
    flagged_clock = {clock[one.interval] for one in left["clock"]}
    picks = [((refine.log_centre(index_1[k], index_1[k + 1]), clock[row]), kind)
             for k, row, kind in axis_picks(index_1, data, estimates["data"], flagged_data)]
    picks += [((data[row], refine.log_centre(index_2[k], index_2[k + 1])), kind)
              for k, row, kind in axis_picks(index_2, clock, estimates["clock"], flagged_clock)]
    points = [point for point, kind in picks if kind != "other"]
    count = sum(1 for _, kind in picks if kind == "flagged")
    centred = [(refine.log_centre(index_1[0], index_1[1]), refine.log_centre(index_2[0], index_2[1])),
               (refine.log_centre(index_1[-2], index_1[-1]), refine.log_centre(index_2[-2], index_2[-1]))]
    # every flagged interval keeps its point past the 10, because that point decides the table
    points += ([point for point, kind in picks if kind == "other"] + centred)[:max(POINTS - len(points), 0)]
    for one, other in points:
        if near_any(one, index_1) and near_any(other, index_2):
            raise ConstraintError(f"generated point ({one:g}, {other:g}) lies on the grid")
    return points, count


# LIBERTY TABLES

def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise ConstraintError(f"no library at {path}")
    try:
        text = path.read_text()
        return text, parse_liberty(text)
    except Exception as error:
        raise ConstraintError(f"{path}: cannot be parsed ({type(error).__name__}: {error})") from None


def check_criterion(text, pushout, path):
    found = re.search(r"setup and hold criterion: (.*)$", text, re.M)
    if not found:
        raise ConstraintError(f"{path} names no setup and hold criterion in its header comment")
    if found[1].strip() != criterion_text(pushout):
        raise ConstraintError(f"{path} was written under '{found[1].strip()}', not '{criterion_text(pushout)}'")


def table_arrays(group):
    index_1 = numpy.asarray(group.get_array("index_1"), dtype=float).ravel()
    index_2 = numpy.asarray(group.get_array("index_2"), dtype=float).ravel()
    values = numpy.asarray(group.get_array("values"), dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise ValueError(f"values have shape {values.shape}, the indices need {(index_1.size, index_2.size)}")
    return index_1.tolist(), index_2.tolist(), values.tolist()


def constraint_tables(library, cell, wanted, data="D", clock="CLK"):
    """Each wanted (arc, table) of the cell as its arrays, or as the text of why it cannot be checked."""
    tables = {key: "not in the library" for key in wanted}
    try:
        pin = select_pin(select_cell(library, cell), data)
    except KeyError:
        return tables
    for arc in ARCS:
        timings = [group for group in pin.get_groups("timing")
                   if str(group.get("related_pin", "")).strip('"') == clock
                   and str(group.get("timing_type", "")).strip('"') == arc]
        for table in TABLES:
            key = (f"{data}:{arc}", table)
            if key not in tables:
                continue
            found = [group for timing in timings for group in timing.get_groups(table)]
            if len(found) > 1:
                tables[key] = f"{len(found)} tables in the library"
            elif found:
                try:
                    tables[key] = table_arrays(found[0])
                except Exception as error:
                    tables[key] = f"the table cannot be read ({type(error).__name__}: {error})"
    return tables


# DECKS

def ramp(start, duration, low, high):
    return [(start, low), (start + duration, high)]


def wave(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def stores_one(kind, sense):
    """Setup stores the new data value and hold the old one."""
    return (kind == "setup") == (sense == "rise")


def flipped(sense):
    return "fall" if sense == "rise" else "rise"


def mirrored(points, vdd):
    return [(time, vdd - volts) for time, volts in points]


def held_waves(cell, waves, levels, vdd):
    """Every input that the stimulus does not move, at its level in levels (0 where not named), since a batch deck's
    sources keep what the transient before set."""
    for name in cell.inputs:
        if name.lower() not in waves:
            waves[name.lower()] = wave([(0.0, vdd * levels.get(name, 0))])
    return waves


def scan_stimulus(cell, pin, side, kind, sense, lead, data_slew, clock_slew, vdd):
    """A flip-flop transient for the data pin pin in a side state: stimulus's waves on the cell's own pins, with
    the pin's levels mirrored where the side state stores its inverse, and every other input held."""
    levels = {name: int(level) for name, level in cell.idle.items()} | dict(side)
    inverted = not cell.stored_sense(pin, side)
    timing = stimulus(kind, flipped(sense) if inverted else sense, lead, data_slew, clock_slew, vdd, points=True)
    data = mirrored(timing["waves"]["d"], vdd) if inverted else timing["waves"]["d"]
    waves = {cell.clock_pin.lower(): wave(timing["waves"]["clk"]), pin.lower(): wave(data),
             cell.clear_pin.lower(): wave(timing["waves"]["reset_b"])}
    return dict(timing, waves=held_waves(cell, waves, levels, vdd))


def nonseq_stimulus(cell, side, lead, data_slew, clock_slew, vdd):
    """Sources and times of one non-sequential transient: the preset and the clear asserted from time 0, which sets
    the output, then both released on rising ramps with the preset's 50% point lead seconds ahead of the clear's."""
    data_ramp = data_slew * 1e-9 / 0.6
    clock_ramp = clock_slew * 1e-9 / 0.6
    clock_mid = LATCH_READY + max(clock_ramp / 2, lead + data_ramp / 2)
    clock_start = clock_mid - clock_ramp / 2
    data_start = clock_mid - lead - data_ramp / 2
    levels = {name: int(level) for name, level in cell.idle.items()} | dict(side)
    waves = {cell.non_seq["related_pin"].lower(): wave([(0.0, 0.0)] + ramp(clock_start, clock_ramp, 0.0, vdd)),
             cell.non_seq["data"].lower(): wave([(0.0, 0.0)] + ramp(data_start, data_ramp, 0.0, vdd))}
    return {"waves": held_waves(cell, waves, levels, vdd), "clock_mid": clock_mid, "clock_start": clock_start,
            "watch": min(data_start, clock_start), "reference": clock_mid - lead, "data_mid": clock_mid - lead}


def stimulus(kind, sense, lead, data_slew, clock_slew, vdd, points=False):
    """Sources and times of one flip-flop transient, with the data edge's 50% point lead seconds ahead of the clock's;
    points gives each wave as its list of (time, volts) pairs."""
    data_ramp = data_slew * 1e-9 / 0.6
    clock_ramp = clock_slew * 1e-9 / 0.6
    clock_mid = READY + max(clock_ramp / 2, lead + data_ramp / 2)
    clock_start = clock_mid - clock_ramp / 2
    data_start = clock_mid - lead - data_ramp / 2
    rising = sense == "rise"
    old, new = (0.0, vdd) if rising else (vdd, 0.0)

    clock = [(0.0, 0.0)]
    if not stores_one(kind, sense):
        clock += ramp(PULSE_RISE, FAST_RAMP, 0.0, vdd) + ramp(PULSE_FALL, FAST_RAMP, vdd, 0.0)
    clock += ramp(clock_start, clock_ramp, 0.0, vdd)
    data = [(0.0, old)]
    if kind == "hold":
        data = [(0.0, vdd)] + (ramp(OLD_VALUE, FAST_RAMP, vdd, 0.0) if rising else [])
    data += ramp(data_start, data_ramp, old, new)
    reset = [(0.0, 0.0)] + ramp(RESET_RELEASE, FAST_RAMP, 0.0, vdd)
    form = (lambda one: one) if points else wave
    return {"waves": {"clk": form(clock), "d": form(data), "reset_b": form(reset)},
            "clock_mid": clock_mid, "clock_start": clock_start, "watch": clock_start, "reference": clock_mid,
            "data_mid": clock_mid - lead}


def latch_stimulus(cell, kind, sense, lead, data_slew, clock_slew, vdd):
    """Sources and times of one latch transient: the latch open from time 0 with the old value on Q, then the data
    edge's 50% point lead seconds ahead of the closing edge's."""
    data_ramp = data_slew * 1e-9 / 0.6
    clock_ramp = clock_slew * 1e-9 / 0.6
    clock_mid = LATCH_READY + max(clock_ramp / 2, lead + data_ramp / 2)
    clock_start = clock_mid - clock_ramp / 2
    data_start = clock_mid - lead - data_ramp / 2
    _, open_high = enable_pin(cell.latch["enable"])
    opened, closed = (vdd, 0.0) if open_high else (0.0, vdd)
    old, new = (0.0, vdd) if sense == "rise" else (vdd, 0.0)
    waves = {cell.clock_pin.lower(): wave([(0.0, opened)] + ramp(clock_start, clock_ramp, opened, closed)),
             cell.latch["data_in"].lower(): wave([(0.0, old)] + ramp(data_start, data_ramp, old, new))}
    if cell.clear_pin:
        waves[cell.clear_pin.lower()] = wave([(0.0, vdd), (1.0, vdd)])
    # setup is judged on the D to Q delay from the data edge, hold on Q over both edges
    watch = data_start if kind == "setup" else min(data_start, clock_start)
    return {"waves": waves, "clock_mid": clock_mid, "clock_start": clock_start, "watch": watch,
            "reference": clock_mid - lead, "data_mid": clock_mid - lead}


def gate_stimulus(cell, kind, sense, lead, data_slew, clock_slew, vdd):
    """Sources and times of one clock-gate transient: the enable's old value from time 0 with CLK low, so GCLK
    starts low, then the enable edge's 50% point lead seconds ahead of the clock's rising one."""
    data_ramp = data_slew * 1e-9 / 0.6
    clock_ramp = clock_slew * 1e-9 / 0.6
    clock_mid = LATCH_READY + max(clock_ramp / 2, lead + data_ramp / 2)
    clock_start = clock_mid - clock_ramp / 2
    data_start = clock_mid - lead - data_ramp / 2
    old, new = (0.0, vdd) if sense == "rise" else (vdd, 0.0)
    waves = {cell.clock_pin.lower(): wave([(0.0, 0.0)] + ramp(clock_start, clock_ramp, 0.0, vdd)),
             cell.statetable["data_in"].lower(): wave([(0.0, old)] + ramp(data_start, data_ramp, old, new))}
    return {"waves": waves, "clock_mid": clock_mid, "clock_start": clock_start, "watch": clock_start,
            "reference": clock_mid, "data_mid": clock_mid - lead}


def observation_window(relaxed_delay):
    return max(LEAST_WINDOW, WINDOW_DELAYS * relaxed_delay)


def block(cell, corner, kind, sense, lead, data_slew, clock_slew, title, arc, table, serial, window=None, side=None,
          pin=None, nonseq=False):
    """One plain transient of a batch; window None makes it a relaxed run with a long tail. A flip-flop's data pin
    pin moves in the side state side (the levels of other pins), and nonseq makes it a non-sequential trial of the
    preset against the clear."""
    described = load_cell(cell)
    latch = described.storage == "latch"
    gate = described.storage == "statetable"
    if nonseq:
        timing = nonseq_stimulus(described, side or {}, lead, data_slew, clock_slew, corner.vdd)
    elif side is not None:
        timing = scan_stimulus(described, pin, side, kind, sense, lead, data_slew, clock_slew, corner.vdd)
    elif latch:
        timing = latch_stimulus(described, kind, sense, lead, data_slew, clock_slew, corner.vdd)
    elif gate:
        timing = gate_stimulus(described, kind, sense, lead, data_slew, clock_slew, corner.vdd)
    else:
        timing = stimulus(kind, sense, lead, data_slew, clock_slew, corner.vdd)
    # a latch's data edge can come after the closing edge, and the window follows the later one
    later = timing["data_mid"] if latch or nonseq else 0.0
    if window is None:
        window_end = max(timing["clock_start"] + clock_slew * 1e-9 / 0.6, later) + RELAXED_TAIL
    else:
        window_end = max(timing["clock_mid"], later) + window
    stop = window_end + STOP_MARGIN
    one = stores_one(kind, sense)
    if side is not None and not nonseq and not described.stored_sense(pin, side):
        one = not one
    if nonseq:
        one = kind == "hold"
    # a latch's hold keeps Q, a clock gate storing a 0 keeps GCLK low, and a non-sequential hold keeps the preset
    keep = (latch and kind == "hold") or (gate and not one) or (nonseq and kind == "hold")
    return {"cell": cell, "title": title, "data_slew": f"{data_slew:g}", "clock_slew": f"{clock_slew:g}",
            "waves": timing["waves"], "stop": f"{stop:.6g}", "watch": f"{timing['watch']:.6g}",
            "reference": f"{timing['reference']:.6g}", "window_end": f"{window_end:.6g}",
            "edge": "rise" if one else "fall", "stores_one": one, "keep": keep,
            # Q starts at the stored value when it must keep it, and at its complement when it must capture it;
            # GCLK starts low
            "starts_high": False if gate else one if keep else not one, "arc": arc, "table": table, "serial": serial}


def batch_text(cell, corner, blocks, kit="ihp-sg13g2", netlist=None):
    described = load_cell(cell)
    try:
        order = cell_ports(described, kit)
    except PlanError as error:
        raise ConstraintError(str(error)) from None
    output = followed_output(described)
    vdd = corner.vdd
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("verify_constraint.sp").render(
        cell=cell, corner=corner.name, process=corner.process, netlist=netlist or kit_netlist(kit), temp=f"{corner.temp:g}",
        vdd=f"{vdd:g}", load=f"{OUTPUT_LOAD:g}", ports=[port.lower() for port in order], step=step_text(STEP),
        blocks=blocks, inputs=[pin.lower() for pin in described.inputs],
        outputs=[pin.lower() for pin in described.outputs], output=output.lower(),
        low=f"{NEAR * vdd:.6g}", high=f"{(1 - NEAR) * vdd:.6g}", mid=f"{0.5 * vdd:.6g}")


def place(folder, text, kit="ihp-sg13g2"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    shutil.copyfile(spiceinit(kit), folder / ".spiceinit")
    return folder


def expected(blocks):
    keys = []
    for one in blocks:
        keys += [[one["arc"], one["table"], one["serial"], 0], [one["arc"], "delay", one["serial"], 0]]
    return keys


# RUNS

def run_blocks(top, corner, blocks, jobs, netlist=None, what="constraint checks"):
    """Run the transients as jobs batches at a time; each block gives (captured, delay in s), or the text of why
    it has none."""
    groups = {}
    for number, one in enumerate(blocks):
        groups.setdefault((one["cell"], number % max(1, jobs or 1)), []).append(one)
    runs = []
    for (cell, number), members in sorted(groups.items()):
        folder = place(Path(top) / f"{cell}_{number}", batch_text(cell, corner, members, netlist=netlist))
        runs.append((folder, members))

    def one_run(run):
        folder, members = run
        try:
            session = run_deck(folder, deck="deck.sp", expected=expected(members))
        except SessionError as error:
            return {member["serial"]: f"{folder}: {error}" for member in members}
        answers = {}
        for member in members:
            mine = [result for result in session.results if result.i1 == member["serial"]]
            try:
                answers[member["serial"]] = outcome(mine, member["keep"])
            except ConstraintError as error:
                answers[member["serial"]] = str(error)
        return answers

    tally = Tally(f"{what}, {len(blocks)} transients in {len(runs)} decks", len(runs))

    def counted(run):
        try:
            return one_run(run)
        finally:
            tally.one()

    answers = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs or 1)) as pool:
        for part in finish(pool, counted, runs):
            answers.update(part)
    return [answers[one["serial"]] for one in blocks]


def outcome(results, keep=False):
    """(captured, delay) from the two RESULT lines of one transient; anything else is an error. A trial that must
    keep its value (a latch's hold) gives no delay."""
    by_criterion = {result.criterion: result for result in results}
    if sorted(by_criterion) != ["capture", "delay"] or len(results) != 2:
        raise ConstraintError(f"a trial gave {[(one.criterion, one.value) for one in results]}, "
                              "not one capture verdict and one delay")
    capture, delay = by_criterion["capture"], by_criterion["delay"]
    if capture.transients != 1 or capture.value not in (0.0, 1.0):
        raise ConstraintError(f"RESULT {capture.key} gives capture={capture.value!r} from {capture.transients} "
                              "transients, not a verdict of 0 or 1")
    if keep and delay.value != 0.0:
        raise ConstraintError(f"RESULT {delay.key} gives a delay of {delay.value!r} s for a trial that keeps its value")
    if capture.value == 1.0 and not keep and not 0 < delay.value < 1e-7:
        raise ConstraintError(f"RESULT {delay.key} gives a delay of {delay.value!r} s for a captured trial")
    return capture.value == 1.0, delay.value


def passes(result, relaxed, pushout):
    """The written criterion: capture, and under pushout a delay of at most (1 + f) times the relaxed one."""
    if isinstance(result, str):
        raise ConstraintError(result)
    captured, delay = result
    return captured and (pushout is None or delay <= (1 + pushout) * relaxed)


def relaxed_key(check, storage, side=None):
    """Which relaxed delay a check uses: a flip-flop's by kind, edge and clock slew, a latch's by edge and data slew,
    and a clock gate's by clock slew alone, from a trial that stores a 1. A table searched in side states has one
    for each, numbered by side, and a non-sequential one's goes by the preset's slew."""
    if storage == "latch":
        return (check.cell, "latch", check.sense, check.data_slew, ())
    if storage == "statetable":
        return (check.cell, "gate", "rise", check.clock_slew, ())
    if check.nonseq:
        return (check.cell, "nonseq", "rise", check.data_slew, (check.pin, side))
    return (check.cell, check.kind, check.sense, check.clock_slew, () if side is None else (check.pin, side))


def check_sides(cell, check):
    """The side states that a check runs in, as (number, levels) pairs: a flip-flop table's, numbered where the
    description names any, or None alone."""
    if cell.storage != "ff":
        return [(None, None)]
    sides = cell.constraint_sides(check.pin)
    if sides == [{}] and not cell.idle and not check.nonseq:
        return [(None, None)]
    return list(enumerate(sides))


def relaxed_delay(result):
    if isinstance(result, str):
        raise ConstraintError(result)
    captured, delay = result
    if not captured or not 0 < delay < RELAXED_TAIL:
        raise ConstraintError(f"the relaxed run gave captured={captured}, delay {delay!r} s")
    return delay


# SEARCH OF THE DIRECT BOUNDARY

@dataclass
class Check:
    cell: str
    arc: str
    table: str
    row: str
    point: int
    data_slew: float
    clock_slew: float
    value_ps: float | None
    bound_ps: float
    bisect: bool
    problem: str = ""
    minus_passes: bool | None = None
    plus_passes: bool | None = None
    low_ps: float | None = None  # a failing offset
    high_ps: float | None = None  # a passing offset
    widenings: int = 0
    trials: int = 0

    @property
    def kind(self):
        return ARCS[self.arc.split(":")[1]]

    @property
    def pin(self):
        return self.arc.split(":")[0]

    @property
    def nonseq(self):
        return self.arc.split(":")[1].startswith("non_seq_")

    @property
    def sense(self):
        return TABLES[self.table]

    def next_offsets(self):
        """Offsets in ps still to run; empty when the check is decided."""
        if self.problem:
            return []
        if self.minus_passes is None:
            return [self.value_ps - self.bound_ps, self.value_ps + self.bound_ps]
        if not self.bisect:
            return []
        if self.low_ps is None or self.high_ps is None:
            if self.widenings >= WIDENINGS:
                return []
            step = self.bound_ps * 2 ** (self.widenings + 1)
            return [self.value_ps - step] if self.low_ps is None else [self.value_ps + step]
        if self.high_ps - self.low_ps > RESOLUTION_PS:
            return [(self.low_ps + self.high_ps) / 2]
        return []

    def take(self, offsets, verdicts):
        self.trials += len(offsets)
        if self.minus_passes is None:
            self.minus_passes, self.plus_passes = verdicts
            if self.minus_passes and not self.plus_passes:
                self.problem = "the cell passes at the value less the bound and fails at the value plus it"
            elif self.minus_passes:
                self.high_ps = offsets[0]
            elif self.plus_passes:
                self.low_ps, self.high_ps = offsets
            else:
                self.low_ps = offsets[1]
            return
        [offset], [passed] = offsets, verdicts
        if self.low_ps is None or self.high_ps is None:
            self.widenings += 1
        if passed:
            self.high_ps = offset if self.high_ps is None else min(self.high_ps, offset)
        else:
            self.low_ps = offset if self.low_ps is None else max(self.low_ps, offset)

    def finish(self):
        boundary = None
        if self.low_ps is not None and self.high_ps is not None and self.high_ps - self.low_ps <= RESOLUTION_PS:
            boundary = self.high_ps
        problem = self.problem
        if not problem and self.bisect and boundary is None:
            problem = f"the direct boundary was not bracketed within {WIDENINGS} widenings"
        return record(self.cell, self.arc, self.table, self.row, self.point, self.data_slew, self.clock_slew,
                      self.value_ps, self.bound_ps, self.minus_passes, self.plus_passes, boundary, problem)


# REPORT

def print_summary(corner, records, label):
    lines = [("cell", "arc", "table", "checks", "misses", "worst", "error ps", "margin ps", "verdict")]
    for (cell, arc, table), passed in table_verdicts(records).items():
        mine = [one for one in records if (one.cell, one.arc, one.table) == (cell, arc, table)]
        picked = worst(mine)
        misses = sum(not one.passed for one in mine)
        error = "" if picked.error_ps is None else f"{picked.error_ps:+.2f}"
        margin = "" if picked.margin_ps is None else f"{picked.margin_ps:.2f}"
        lines.append((cell, arc, table, str(len(mine)), str(misses), f"{picked.row} {picked.point}", error, margin,
                      "pass" if passed else "miss"))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    print(f"constraint check {corner.name} ({label}): each table's worst check, library less the direct boundary")
    for line in lines:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())
    for one in records:
        if not one.passed:
            # a check that could not run fails as well, but it is no timing miss
            word = "error" if one.problem else "miss"
            print(f"constraint check {corner.name}: {word} {one.cell} {one.arc} {one.table} at {one.miss_text}")


def table_errors(records):
    """The tables whose failed checks all failed to run, with no timing miss among them."""
    failed = {}
    for one in records:
        if not one.passed:
            failed.setdefault((one.cell, one.arc, one.table), []).append(bool(one.problem))
    return {key for key, problems in failed.items() if all(problems)}


# CORNER

def plan_checks(library, cells, pushout, wanted_arcs, margins, previous, rebuild, tables=None):
    """The checks of every wanted table, and the tables that stood in the library; tables (from --tables) limits
    the named cells' tables."""
    checks, in_library = [], {}
    for name in cells:
        cell = load_cell(name)
        if not cell.constraint:
            continue  # a latch's setup and hold are not built yet, and stand on the pending list
        fitted = cell.constraint.get("fitted", [])
        every = [(pin, timing_type, table) for pin in cell.constraint_pins for timing_type, table in cell.constraint["arcs"]]
        every += [(cell.non_seq["data"], timing_type, table) for timing_type, table in cell.non_seq.get("arcs", [])]
        chosen = wanted_arcs if wanted_arcs is not None else (tables or {}).get(name)
        if chosen is not None:
            unknown = sorted(set(chosen) - set(every))
            if unknown:
                raise ConstraintError(f"{name}: no constraint table {', '.join(':'.join(one) for one in unknown)} "
                                      "is searched for this cell")
            every = sorted(chosen)
        groups = {}
        for pin, timing_type, table in every:
            related = cell.non_seq["related_pin"] if timing_type.startswith("non_seq_") else cell.constraint["related_pin"]
            groups.setdefault((pin, related), []).append((f"{pin}:{timing_type}", table))
        found_tables = {}
        for (pin, related), wanted in groups.items():
            found_tables.update(constraint_tables(library, cell.name, wanted, pin, related))
        for (arc, table), found in sorted(found_tables.items()):
            in_library[(cell.name, arc, table)] = not isinstance(found, str)
            if isinstance(found, str) and (cell.name, arc, table) in previous and rebuild is not None:
                found = rebuild(cell.name, arc, table)
            if isinstance(found, str):
                checks.append(Check(cell.name, arc, table, "table", 0, 0.0, 0.0, None, FITTED_BOUND_PS, False, found))
                continue
            index_1, index_2, values = found
            # a non-sequential table has no criterion and is refined and written under either
            whole = pushout is not None or arc.split(":")[1].startswith("non_seq_")
            rows = grid_points(index_1, index_2, fitted)
            if not rows or not any(row == "fitted" for row, _ in rows):
                checks.append(Check(cell.name, arc, table, "table", 0, 0.0, 0.0, None, FITTED_BOUND_PS, False,
                                    "the table has no fitted entries"))
                continue
            counters = {}
            for row, (i1, i2) in rows:
                if not whole and row != "fitted":
                    continue
                number = counters[row] = counters.get(row, -1) + 1
                checks.append(Check(cell.name, arc, table, row, number, index_1[i1], index_2[i2],
                                    values[i1][i2] * 1e3, FITTED_BOUND_PS, margins))
            if not whole:
                continue
            try:
                points, _ = generated_points(index_1, index_2, values, fitted)
            except ConstraintError as error:
                checks.append(Check(cell.name, arc, table, "off-grid", 0, 0.0, 0.0, None, FITTED_BOUND_PS, False,
                                    str(error)))
                continue
            for number, (data_slew, clock_slew) in enumerate(points):
                try:
                    value = lookup(index_1, index_2, values, data_slew, clock_slew) * 1e3
                except ValueError as error:
                    checks.append(Check(cell.name, arc, table, "off-grid", number, data_slew, clock_slew, None,
                                        FITTED_BOUND_PS, False, f"the table cannot be interpolated ({error})"))
                    continue
                checks.append(Check(cell.name, arc, table, "off-grid", number, data_slew, clock_slew, value,
                                    bound_ps(value), True))
    return checks, in_library


def verify_constraints(corner, cells, build, jobs, library_path, pushout, arcs=None, margins=False, previous=(),
                       rebuild=None, tables=None, netlist=None):
    """Check the setup and hold tables of the cells in library_path against direct runs under the written criterion.

    A table left out after an earlier miss (named in previous) is rebuilt by rebuild(cell, arc, table) and checked
    again. netlist replaces the kit's in the direct runs. Gives the records, the tables that miss with the text of
    their worst check, and the tables that were not in the library."""
    build = Path(build)
    text, library = read_library(library_path)
    check_criterion(text, pushout, library_path)
    label = "capture" if pushout is None else f"pushout {pushout:g}"
    top = records_folder(build, netlist) / corner.name / ("constraint_" + label.replace(" ", ""))
    if top.exists():
        shutil.rmtree(top)
    checks, in_library = plan_checks(library, cells, pushout, arcs, margins, previous, rebuild, tables)

    # RELAXED DELAYS
    # A flip-flop's for each clock slew, with the data edge a whole fast ramp plus 1 ns away, ahead for setup and
    # behind for hold. A latch's D to Q delay for each data slew, with the data edge that far ahead of the closing
    # edge at the fastest enable slew.
    described = {name: load_cell(name) for name in cells}
    storage = {name: cell.storage for name, cell in described.items()}
    sides = {id(check): check_sides(described[check.cell], check) for check in checks}
    wanted = sorted({(relaxed_key(check, storage[check.cell], number), number, check.pin, check.nonseq)
                     for check in checks if not check.problem for number, _ in sides[id(check)]})
    serial = 0
    blocks = []
    for key, number, pin, nonseq in wanted:
        cell, kind, sense, slew, _ = key
        serial += 1
        if kind == "latch":
            lead = slew * 1e-9 / 0.6 + RELAXED_LEAD
            blocks.append(block(cell, corner, "setup", sense, lead, slew, RELAXED_DATA_SLEW,
                                f"relaxed D to Q {sense} delay", "relaxed", f"latch_{sense}", serial))
            continue
        if kind == "gate":
            lead = RELAXED_DATA_SLEW * 1e-9 / 0.6 + RELAXED_LEAD
            blocks.append(block(cell, corner, "setup", "rise", lead, RELAXED_DATA_SLEW, slew,
                                "relaxed CLK to GCLK rise delay", "relaxed", "gate_rise", serial))
            continue
        levels = None if number is None else described[cell].constraint_sides(pin)[number]
        if kind == "nonseq":
            # the preset released alone, a whole ramp plus 1 ns ahead of the clear at its fastest slew
            lead = slew * 1e-9 / 0.6 + RELAXED_LEAD
            blocks.append(block(cell, corner, "setup", "rise", lead, slew, RELAXED_DATA_SLEW,
                                f"relaxed {pin} to output delay, side {number}", "relaxed", "nonseq", serial,
                                side=levels, pin=pin, nonseq=True))
            continue
        lead = RELAXED_DATA_SLEW * 1e-9 / 0.6 + RELAXED_LEAD
        title = f"relaxed {kind} {sense} delay" + ("" if number is None else f", {pin} side {number}")
        blocks.append(block(cell, corner, kind, sense, lead if kind == "setup" else -lead, RELAXED_DATA_SLEW, slew,
                            title, "relaxed", f"{kind}_{sense}", serial, side=levels, pin=pin))
    relaxed = {}
    for (key, *_), result in zip(wanted, run_blocks(top / "relaxed", corner, blocks, jobs, netlist,
                                                     f"verify {corner.name}: relaxed delays ({label})")):
        try:
            relaxed[key] = relaxed_delay(result)
        except ConstraintError as error:
            relaxed[key] = f"no relaxed delay: {error}"
    for check in checks:
        for number, _ in sides[id(check)]:
            delay = relaxed.get(relaxed_key(check, storage[check.cell], number))
            if isinstance(delay, str):
                check.problem = delay

    # ROUNDS OF TRIALS
    # A check passes at an offset where every side state passes
    rounds = 0
    while True:
        batch = [(check, check.next_offsets()) for check in checks]
        batch = [(check, offsets) for check, offsets in batch if offsets]
        if not batch:
            break
        rounds += 1
        blocks = []
        for check, offsets in batch:
            for offset in offsets:
                for number, levels in sides[id(check)]:
                    delay = relaxed[relaxed_key(check, storage[check.cell], number)]
                    serial += 1
                    lead = offset * 1e-12 if check.kind == "setup" else -offset * 1e-12
                    title = f"{check.arc} {check.table} {check.row} {check.point}, offset {offset:+.3f} ps"
                    if number is not None:
                        title += f", side {number}"
                    blocks.append(block(check.cell, corner, check.kind, check.sense, lead, check.data_slew,
                                        check.clock_slew, title, check.arc, check.table, serial,
                                        observation_window(delay), side=levels, pin=check.pin, nonseq=check.nonseq))
        results = iter(run_blocks(top / f"round_{rounds}", corner, blocks, jobs, netlist,
                                  f"verify {corner.name}: constraint checks ({label}), round {rounds}"))
        for check, offsets in batch:
            # a latch's hold is judged on the glitch alone, under either criterion, a clock gate storing a 0 on
            # GCLK staying low, and a non-sequential check has no pushout
            keeps = (storage[check.cell] == "latch" and check.kind == "hold") or \
                (storage[check.cell] == "statetable" and not stores_one(check.kind, check.sense))
            criterion = None if keeps or check.nonseq else pushout
            verdicts = []
            for _ in offsets:
                every = []
                for number, _ in sides[id(check)]:
                    delay = relaxed[relaxed_key(check, storage[check.cell], number)]
                    try:
                        every.append(passes(next(results), delay, criterion))
                    except ConstraintError as error:
                        check.problem = str(error)
                verdicts.append(all(every))
            if not check.problem:
                check.take(offsets, verdicts)
    records = [check.finish() for check in checks]

    # RECORD
    top.mkdir(parents=True, exist_ok=True)
    (top / "records.json").write_text(json.dumps([dict(asdict(one), error_ps=one.error_ps, margin_ps=one.margin_ps)
                                                  for one in records], indent=1) + "\n")
    print_summary(corner, records, label)
    left_out = {}
    for key, passed in table_verdicts(records).items():
        if not passed:
            left_out[key] = worst([one for one in records if (one.cell, one.arc, one.table) == key]).miss_text
    absent = {key for key, present in in_library.items() if not present}
    return records, left_out, absent
