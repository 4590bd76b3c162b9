import functools
import hashlib
import json
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import cache as results_cache
from . import constraint as constraints
from . import refine as rule
from .cells import arc_sides, delay_arcs, enable_pin, load_cell
from .corners import find_corner, kit_root, nearest_shipped, read_header
from .interpolate import lookup
from .netlists import copy_cell, kit_netlist, ports
from .templates import SIDE_LOAD, STEP, environment, step_text

REFERENCE_CAPACITANCE = 2e-15
SETTLE_TOLERANCE = 0.01  # of the supply, at the end of each window
CHARGE_START = 3e-9  # the first measured charge edge, after the clock pulses and the clear release
CHARGE_PHASE = 4e-9  # from a charge ramp to the next event
# The preset pin of a charge transient is released after the clear pin, so that the cell leaves both asserted
# with a 1 stored and no race, and long enough before the clock pin's first edge to capture
PRESET_RELEASE = 0.3e-9
INTERVAL_RATIO = 3.0  # widest ratio between neighbouring delay index values
DELAY_TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
UNSEEN_MARGIN = 0.1  # least distance of an unseen point from a grid value, as a share of its interval in log terms

# EXPECTED WALL TIME
# Seconds a transient takes, one thread, by session kind, so that the longest
# sessions start first. From the CI sample's sessions at commit e7e8885, two
# at a time on 2 cores: the delay decks of dfrbp_1, the five flip-flop tables
# and dlhq_1's table.
TRANSIENT_SECONDS = {"delay": 1.34, "flip-flop": 0.59, "latch": 0.22}


class PlanError(Exception):
    pass


def spiceinit(kit="ihp-sg13g2"):
    path = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise PlanError(f"kit {kit} has no ngspice .spiceinit at {path}")
    return path


def template_index(header, name):
    for group in header.groups:
        if group.group_name == "lu_table_template" and str(group.args[0]).strip('"') == name:
            return [float(value) for value in str(group["index_1"][0]).strip('"').split(",")], \
                   [float(value) for value in str(group["index_2"][0]).strip('"').split(",")]
    raise PlanError(f"the kit header has no lu_table_template {name}")


def refine(index, ratio=INTERVAL_RATIO):
    """The index with every interval wider than ratio split into equal-ratio parts, values to 3 digits."""
    if len(index) < 2 or any(not 0 < low < high for low, high in zip(index, index[1:])):
        raise PlanError(f"index {index} is not positive and strictly increasing")
    refined = [index[0]]
    for low, high in zip(index, index[1:]):
        parts = math.ceil(math.log(high / low) / math.log(ratio) - 1e-9)
        refined += [float(f"{low * (high / low) ** (step / parts):.3g}") for step in range(1, parts)]
        refined.append(high)
    return refined


def kit_cell(path, cell):
    """The cell group of a shipped Liberty file, parsed alone. It is kept once read, by the file's size and time as
    well, since every table's plan looks it up."""
    try:
        status = Path(path).stat()
    except OSError as error:
        raise PlanError(f"{path} cannot be read ({error.strerror or error})") from None
    return parsed_cell(str(path), cell, status.st_size, status.st_mtime_ns)


@functools.lru_cache(maxsize=32)
def parsed_cell(path, cell, size, time):
    text = Path(path).read_text()
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text, re.M)
    if not start:
        raise PlanError(f"{path} has no cell {cell}")
    depth, position = 0, start.end() - 1
    for position in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            break
    return parse_liberty("library (kit) {\n" + text[start.start():position + 1] + "\n}\n").groups[0]


def kit_predictor(corner, cell, kit="ihp-sg13g2", data=None):
    """A cold start for each search: the kit's own table of the data pin (the first constraint pin where none is
    named) at the nearest shipped corner, looked up as OpenSTA does."""
    shipped = corner.shipped or nearest_shipped(corner, kit).shipped
    group = kit_cell(shipped, cell.name)
    data = data or cell.constraint_pins[0]
    pin = next((one for one in group.groups if one.group_name == "pin" and str(one.args[0]).strip('"') == data), None)
    if pin is None:
        raise PlanError(f"{shipped}: cell {cell.name} has no pin {data} to start its searches from")
    tables = {}
    for timing in (one for one in pin.groups if one.group_name == "timing"):
        for table in timing.groups:
            # a pulse width table has one axis, and no search starts from it
            if table["index_2"] is None:
                continue
            values = [[float(value) for value in str(row).strip('"').split(",")] for row in table["values"]]
            index = [[float(value) for value in str(table[name][0]).strip('"').split(",")] for name in ("index_1", "index_2")]
            tables[(str(timing["timing_type"]), table.group_name)] = (index, values)

    def predict(timing_type, table, data_slew, clock_slew):
        if (timing_type, table) not in tables:
            raise PlanError(f"{shipped} has no {timing_type} {table} for {cell.name} to start its search from")
        (index_1, index_2), values = tables[(timing_type, table)]
        return lookup(index_1, index_2, values, data_slew, clock_slew) * 1e-9
    return predict


def kit_delay_index(shipped, cell, header):
    """The input slews and loads of the kit's own delay tables of the cell, which can differ from the template that
    they name (sg13g2_dfrbp_2 doubles the loads); the template's where the tables carry none."""
    group = kit_cell(shipped, cell.name)
    found = set()
    for pin in (one for one in group.groups if one.group_name == "pin"):
        for timing in (one for one in pin.groups if one.group_name == "timing"):
            for table in (one for one in timing.groups if one.group_name in DELAY_TABLE_NAMES):
                try:
                    found.add(tuple(tuple(float(value) for value in str(table[name][0]).strip('"').split(","))
                                    for name in ("index_1", "index_2")))
                except (KeyError, IndexError):
                    found.add(tuple(tuple(values) for values in template_index(header, str(table.args[0]).strip('"'))))
    if len(found) != 1:
        raise PlanError(f"{shipped}: the delay tables of {cell.name} lie on {len(found)} indices, not one")
    slews, loads = found.pop()
    return list(slews), list(loads)


def constraint_index(header, cell):
    """The base grid that every constraint table is searched on first, and the fitted values that each written index
    adds, in ns."""
    kit_index, _ = template_index(header, cell.constraint["template"])
    base = sorted(set(kit_index) | set(cell.constraint.get("added", [])))
    return base, sorted(set(cell.constraint.get("fitted", [])))


def ramp(start, duration, low, high):
    return [(start, low), (start + duration, high)]


def wave(points, digits=6):
    """A PWL list in seconds and volts, held from time 0, with times to the given significant digits."""
    points = sorted(points)
    if points[0][0] > 0:
        points.insert(0, (0.0, points[0][1]))
    return " ".join(f"{time:.{digits}g} {volts:.6g}" for time, volts in points)


def window(load_pf, vdd):
    """Time after a clock ramp for the output to settle, generous at low supply and large load."""
    return 1.5e-9 + 20e-9 * load_pf * (1.2 / vdd) ** 2


def storing(cell, vdd, fast, by, side, stored):
    """Sources of the storage, data and clear pins that leave the value stored (0 or 1) by time by, in the side
    state (storage pin level, data pin level) of a clear or preset arc."""
    sources = {}
    clear = cell.clear_pin
    if clear:
        sources[clear] = wave([(0.2e-9, 0.0), (0.2e-9 + fast, vdd)])
    clock_level, data_level = side
    settle = by - fast - 0.3e-9
    if cell.storage == "ff":
        data = cell.clock_to_output["data"]
        clock = ramp(0.5e-9, fast, 0.0, vdd) + (ramp(settle, fast, vdd, 0.0) if clock_level == 0 else [])
        sources[cell.clock_pin] = wave(clock)
    else:
        data = cell.latch["data_in"]
        opened, closed = gate_levels(cell, vdd)
        level = vdd * clock_level
        if level == opened and data_level != stored:
            raise PlanError(f"{cell.name}: a side state with the latch open and the data at {data_level} stores "
                            f"no {stored}")
        sources[cell.clock_pin] = wave([(0.0, opened), (settle, opened), (settle + fast, level)])
    # the data pin moves once the storage pin has closed the cell
    moved = settle + fast + 0.1e-9
    sources[data] = wave([(0.0, vdd * stored), (moved, vdd * stored), (moved + fast, vdd * data_level)])
    return sources


def gate_levels(cell, vdd):
    """The enable pin's levels that open and close the latch."""
    _, open_high = enable_pin(cell.latch["enable"])
    return (vdd, 0.0) if open_high else (0.0, vdd)


def arc_stimulus(cell, arc, vdd, ramp_time, tail, fast, side=None):
    """Sources and the measured output edges, (start of the input ramp, end of its window, sense), of one transient."""
    sources = {}
    if cell.clear_pin and arc.kind != "clear":
        sources[cell.clear_pin] = wave([(0.2e-9, 0.0), (0.2e-9 + fast, vdd)])
    if arc.kind == "clock":
        data = cell.clock_to_output["data"]
        if arc.condition is not None:
            # the condition's data pin moves, and the held and side pins keep their levels throughout
            data = cell.conditions[arc.condition]["data"]
            sources.update({pin: wave([(0.0, vdd * level)]) for pin, level in side.items()})
        first_start = 1.0e-9
        first_end = first_start + ramp_time + tail
        data_fall = first_start + ramp_time + tail / 2
        second_start = first_end + ramp_time + 1.0e-9
        sources[data] = wave([(0.0, vdd), (data_fall, vdd), (data_fall + fast, 0.0)])
        sources[arc.related_pin] = wave(ramp(first_start, ramp_time, 0.0, vdd) + ramp(first_end, ramp_time, vdd, 0.0)
                                        + ramp(second_start, ramp_time, 0.0, vdd))
    elif arc.kind == "enable":
        # closed while D moves, then opened at the table's slew
        data = cell.delay["enable_to_output"]["data"]
        opened, closed = gate_levels(cell, vdd)
        first_start = 1.5e-9
        first_end = first_start + ramp_time + tail
        close = first_end
        data_fall = close + fast + 0.5e-9
        second_start = data_fall + fast + 0.5e-9
        sources[data] = wave([(0.0, 0.0), (1.0e-9, 0.0), (1.0e-9 + fast, vdd), (data_fall, vdd), (data_fall + fast, 0.0)])
        sources[arc.related_pin] = wave([(0.0, opened), (0.5e-9, opened), (0.5e-9 + fast, closed)]
                                        + ramp(first_start, ramp_time, closed, opened) + ramp(close, fast, opened, closed)
                                        + ramp(second_start, ramp_time, closed, opened))
    elif arc.kind == "gated":
        # the enable held high, so the gated output follows both edges of the clock
        first_start = 1.0e-9
        first_end = first_start + ramp_time + tail
        second_start = first_end + 1.0e-9
        sources[cell.delay["gate_to_output"]["enable"]] = wave([(0.0, vdd)])
        sources[arc.related_pin] = wave(ramp(first_start, ramp_time, 0.0, vdd) + ramp(second_start, ramp_time, vdd, 0.0))
    elif arc.kind == "through":
        opened, _ = gate_levels(cell, vdd)
        first_start = 1.0e-9
        first_end = first_start + ramp_time + tail
        second_start = first_end + 1.0e-9
        sources[cell.clock_pin] = wave([(0.0, opened)])
        sources[arc.related_pin] = wave(ramp(first_start, ramp_time, 0.0, vdd) + ramp(second_start, ramp_time, vdd, 0.0))
    else:
        # the stored value needs the output's whole window to settle at a large load
        first_start = 1.5e-9 + tail
        first_end = first_start + ramp_time + tail
        if arc.kind == "clear":
            sources.update(storing(cell, vdd, fast, first_start, side, 1))
            sources[arc.related_pin] = wave([(0.0, 0.0), (0.2e-9, 0.0), (0.2e-9 + fast, vdd)]
                                            + ramp(first_start, ramp_time, vdd, 0.0))
        else:
            # the preset pin rests high until it falls
            sources.update(storing(cell, vdd, fast, first_start, side, 0))
            sources[arc.related_pin] = wave([(0.0, vdd)] + ramp(first_start, ramp_time, vdd, 0.0))
        return sources, [(first_start, first_end, arc.senses[0])]
    second_end = second_start + ramp_time + tail
    return sources, [(first_start, first_end, arc.senses[0]), (second_start, second_end, arc.senses[1])]


def side_label(arc, number):
    """The arc name of one side state's transients in a deck; assemble keeps the slowest."""
    return f"{arc.name}#side{number}"


def numbered_sides(cell, arc):
    """(number, side state) of each of an arc's side states, or (None, None) for an arc run once."""
    sides = arc_sides(cell, arc)
    return [(None, None)] if sides == [None] else list(enumerate(sides))


def run_names(cell, arc):
    """The arc names of the transients whose largest value each table of the arc holds: its own, one for each
    side state, or those of every conditional arc that an arc without a condition stands over."""
    if arc.over:
        return [name for one in arc.over for name in run_names(cell, one)]
    return [arc.name if number is None else side_label(arc, number) for number, _ in numbered_sides(cell, arc)]


def delay_blocks(cell, corner, slews, loads):
    vdd = corner.vdd
    fast = slews[0] * 1e-9 / 0.6
    rest = {pin: wave([(0.0, vdd * level)]) for pin, level in cell.rest_levels().items()}
    blocks = []
    for arc in delay_arcs(cell):
        if arc.over:
            continue
        for number, side in numbered_sides(cell, arc):
            for i1, slew in enumerate(slews):
                for i2, load in enumerate(loads):
                    ramp_time = slew * 1e-9 / 0.6
                    arc_sources, spans = arc_stimulus(cell, arc, vdd, ramp_time, window(load, vdd), fast, side)
                    sources = dict(rest) | arc_sources
                    sources["CREF"] = wave([(0.0, 0.0)])
                    loads_now = {pin: SIDE_LOAD for pin in cell.outputs}
                    loads_now[arc.output] = load * 1e-12
                    edges = []
                    for start, end, edge_sense in spans:
                        rising = edge_sense == "rise"
                        edges.append({
                            "sense": edge_sense, "start": f"{start:.6g}", "window_end": f"{end:.6g}",
                            "fifty": f"{start + ramp_time / 2:.6g}", "mid": f"{0.5 * vdd:.6g}",
                            "first": f"{(0.2 if rising else 0.8) * vdd:.6g}",
                            "second": f"{(0.8 if rising else 0.2) * vdd:.6g}",
                            "rail": f"{vdd if rising else 0.0:.6g}", "tolerance": f"{SETTLE_TOLERANCE * vdd:.6g}",
                            "delay_table": "cell_rise" if rising else "cell_fall",
                            "slew_table": "rise_transition" if rising else "fall_transition"})
                    name = arc.name if number is None else side_label(arc, number)
                    blocks.append({"arc": name, "signal": f"v({arc.output.lower()})", "i1": i1, "i2": i2,
                                   "slew": slew, "load": load, "sources": sources,
                                   "loads": {p: f"{v:.6g}" for p, v in loads_now.items()},
                                   "stop": f"{spans[-1][1]:.6g}", "edges": edges})
    return blocks


def charge_sources(cell, pin, state, vdd, fast, measured, digits=6):
    """Sources of the cell's inputs while pin follows the measured points in the static state of the others: a clock
    pin pulses twice first, and the clear and preset pins are released to their levels, so that the cell holds a
    defined value. The pin's times are written to the given significant digits."""
    clock, clear, preset = cell.clock_pin, cell.clear_pin, cell.preset_pin
    sources = {}
    for other in cell.inputs:
        if other == pin:
            points = list(measured)
            if other == clock:
                points = ramp(0.5e-9, fast, 0.0, vdd) + ramp(1.5e-9, fast, vdd, 0.0) + points
            sources[other] = wave(points, digits)
        elif pin == "CREF":
            sources[other] = wave([(0.0, vdd * cell.idle.get(other, 0))])
        elif other == clear:
            sources[other] = wave([(0.2e-9, 0.0), (0.2e-9 + fast, vdd * state[other])])
        elif other == preset:
            sources[other] = wave([(PRESET_RELEASE, 0.0), (PRESET_RELEASE + fast, vdd * state[other])])
        else:
            sources[other] = wave([(0.0, vdd * state[other])])
    return sources


def charge_blocks(cell, corner, slew):
    vdd = corner.vdd
    ramp_time = slew * 1e-9 / 0.6
    fast = ramp_time
    rise_start = CHARGE_START
    fall_start = rise_start + CHARGE_PHASE
    stop = fall_start + CHARGE_PHASE
    measured = ramp(rise_start, ramp_time, 0.0, vdd) + ramp(fall_start, ramp_time, vdd, 0.0)
    blocks = []
    jobs = [(pin, index, state) for pin, states in cell.charge_states.items() for index, state in enumerate(states)]
    jobs.append(("CREF", 0, {}))
    for pin, index, state in jobs:
        sources = charge_sources(cell, pin, state, vdd, fast, measured)
        sources["CREF"] = wave(measured if pin == "CREF" else [(0.0, 0.0)])
        blocks.append({"pin": pin, "state": index, "state_text": " ".join(f"{k}={v}" for k, v in state.items()) or "alone",
                       "sources": sources, "branch": f"i(v_{pin.lower()})", "stop": f"{stop:.6g}",
                       "rise_start": f"{rise_start:.6g}", "rise_end": f"{rise_start + ramp_time:.6g}", "rise_window": f"{fall_start:.6g}",
                       "fall_start": f"{fall_start:.6g}", "fall_end": f"{fall_start + ramp_time:.6g}", "fall_window": f"{stop:.6g}"})
    return blocks


def expected_results(delay, charge):
    keys = []
    for block in delay:
        for edge in block["edges"]:
            keys += [[block["arc"], edge["delay_table"], block["i1"], block["i2"]],
                     [block["arc"], edge["slew_table"], block["i1"], block["i2"]]]
    for block in charge:
        keys += [[block["pin"], "rise_capacitance", block["state"], 0], [block["pin"], "fall_capacitance", block["state"], 0]]
    return keys


def position(value, index):
    """Which interval of the index holds the value, and how far into it in log terms (None beyond the ends)."""
    for number, (low, high) in enumerate(zip(index, index[1:])):
        if low <= value <= high:
            return number, math.log(value / low) / math.log(high / low)
    return None, None


def check_unseen(cell, slews, loads):
    """Unseen points lie well inside the grid's intervals, and every interval of both axes holds one."""
    covered = {"slew": set(), "load": set()}
    for slew, load in cell.verify_delay:
        for axis, value, index in (("slew", slew, slews), ("load", load, loads)):
            interval, share = position(value, index)
            if interval is None:
                raise PlanError(f"{cell.name}: verify point ({slew} ns, {load} pF) lies beyond the {axis} index")
            if not UNSEEN_MARGIN <= share <= 1 - UNSEEN_MARGIN:
                raise PlanError(f"{cell.name}: verify point ({slew} ns, {load} pF) lies within {UNSEEN_MARGIN:.0%} of its "
                                f"{axis} interval of a grid value; the characteriser does not simulate unseen points")
            covered[axis].add(interval)
    for axis, index in (("slew", slews), ("load", loads)):
        bare = [f"{low:g} to {high:g}" for number, (low, high) in enumerate(zip(index, index[1:])) if number not in covered[axis]]
        if bare:
            raise PlanError(f"{cell.name}: no verify point in the {axis} intervals {', '.join(bare)}")


def followed_output(cell):
    """The output that follows the data pin, on which every search is judged."""
    section = {"ff": cell.clock_to_output, "latch": cell.delay.get("enable_to_output"),
               "statetable": cell.delay.get("gate_to_output")}[cell.storage]
    for pin, sense in section["outputs"].items():
        if sense == "follows":
            return pin
    raise PlanError(f"{cell.name}: no output follows the data pin")


def parse_arcs(text):
    """--arcs D:setup_rising:rise,D:hold_rising:fall as (pin, timing_type, table) triples."""
    chosen = set()
    for item in str(text).split(","):
        words = item.strip().split(":")
        if len(words) != 3 or words[1] not in constraints.ARCS or words[2] not in ("rise", "fall"):
            raise PlanError(f"--arcs item {item!r} is not PIN:setup_rising|hold_rising:rise|fall")
        chosen.add((words[0], words[1], f"{words[2]}_constraint"))
    return chosen


def parse_tables(text):
    """--tables CELL:PIN:TIMING_TYPE:rise|fall,... as the constraint tables that each named cell keeps; CELL:none
    keeps none of them."""
    chosen = {}
    for item in str(text).split(","):
        words = item.strip().split(":")
        if len(words) == 2 and words[0] and words[1] == "none":
            if chosen.get(words[0]):
                raise PlanError(f"--tables names tables of {words[0]} and also {item!r}")
            chosen[words[0]] = set()
            continue
        if len(words) != 4 or not words[0] or words[2] not in constraints.ARCS or words[3] not in ("rise", "fall"):
            raise PlanError(f"--tables item {item!r} is not CELL:PIN:TIMING_TYPE:rise|fall or CELL:none")
        if words[0] in chosen and not chosen[words[0]]:
            raise PlanError(f"--tables names {words[0]}:none and also {item!r}")
        chosen.setdefault(words[0], set()).add((words[1], words[2], f"{words[3]}_constraint"))
    return chosen


def non_sequential(timing_type):
    return timing_type.startswith("non_seq_")


def table_tag(pin, timing_type, table, pushout):
    """The name of a table's sessions; a non-sequential table has no pushout, so its name carries no criterion."""
    if non_sequential(timing_type):
        return f"{pin}_{timing_type}_{table.split('_')[0]}"
    return f"{pin}_{timing_type}_{table.split('_')[0]}_{constraints.criterion_tag(pushout)}"


TAG_LENGTH = 120  # a folder name's share of the 255 bytes that a file name may hold


def arcs_tag(chosen, pushout):
    """The name of the library of some tables alone: their tags joined, or where that is too long for a folder, the
    count and a digest of the joined tags."""
    joined = "_".join(table_tag(*arc, pushout) for arc in sorted(chosen))
    if len(joined) <= TAG_LENGTH:
        return joined
    return f"{len(chosen)}_tables_{hashlib.sha256(joined.encode()).hexdigest()[:16]}"


def cell_tables(cell, arcs=None):
    """The (pin, timing_type, table) triples of the cell's constraint tables, the non-sequential ones last, or
    those of arcs."""
    if not cell.constraint:
        if arcs:
            raise PlanError(f"{cell.name}: the cell has no constraint tables, so --arcs cannot pick any")
        return []
    tables = [(pin, *arc) for pin in cell.constraint_pins for arc in cell.constraint["arcs"]]
    tables += [(cell.non_seq["data"], *arc) for arc in cell.non_seq.get("arcs", [])]
    if arcs is None:
        return tables
    unknown = sorted(set(arcs) - set(tables))
    if unknown:
        raise PlanError(f"{cell.name}: no constraint table {', '.join(':'.join(arc) for arc in unknown)} is searched "
                        f"for this cell; it has {', '.join(':'.join(arc) for arc in tables)}")
    return sorted(arcs)


def kept_tables(tables, name):
    """The constraint tables that --tables keeps for the cell, or None for all of them."""
    return None if not tables or name not in tables else tables[name]


def planned_cache(build, cache, folder):
    """The cache a plan names: relative to the run folder when it lies in the build, so that a copied build uses its
    own copy, and absolute otherwise, so that a shared cache is found from any working directory."""
    cache = Path(cache).resolve() if cache else (Path(build) / "cache").resolve()
    if cache.is_relative_to(Path(build).resolve()):
        return os.path.relpath(cache, folder)
    return str(cache)


def write_folder(folder, deck, plan, kit):
    # A plan again without the earlier --cache would run every session afresh, so the switch is named
    try:
        earlier = json.loads((folder / "plan.json").read_text()).get("cache")
    except (OSError, ValueError):
        earlier = None
    if earlier and plan.get("cache") and earlier != plan["cache"]:
        print(f"jotchar: {folder} was planned with the cache {earlier} and now names {plan['cache']}", file=sys.stderr)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        shutil.copyfile(spiceinit(kit), folder / ".spiceinit")
        (folder / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    except OSError as error:
        raise PlanError(f"the run folder {folder} cannot be written ({error.strerror or error})") from None
    return folder


def cell_ports(cell, kit="ihp-sg13g2"):
    """The kit subcircuit's ports in order, once every pin of the description is one of them and the reverse."""
    order = ports(kit_netlist(kit).read_text(), cell.name)
    described = set(cell.inputs + cell.outputs) | {"VDD", "VSS"}
    extra = sorted(described - set(order))
    if extra:
        raise PlanError(f"{cell.source or cell.name}: pin {', '.join(extra)} of the description is not a port of the kit "
                        f"subcircuit {cell.name} (ports {' '.join(order)})")
    bare = sorted(set(order) - described)
    if bare:
        raise PlanError(f"{cell.source or cell.name}: port {', '.join(bare)} of the kit subcircuit {cell.name} has no pin "
                        "in the description")
    return order


def corner_plan(cell, corner):
    return {"cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}


def plan_delay(name, corner, build, kit="ihp-sg13g2", parts=("delay", "charge"), points=None, tag=None, cache=None):
    """The delay and pin-charge deck of the cell and corner; parts, points and tag render a smaller deck."""
    cell = load_cell(name)
    build = Path(build).resolve()
    netlist = copy_cell(name, build, kit)
    shipped = corner.shipped or nearest_shipped(corner, kit).shipped
    kit_slews, kit_loads = kit_delay_index(shipped, cell, read_header(shipped))
    slews, loads = refine(kit_slews), refine(kit_loads)
    check_unseen(cell, slews, loads)
    order = cell_ports(cell, kit)

    delay = delay_blocks(cell, corner, slews, loads) if "delay" in parts else []
    if points is not None:
        delay = [block for block in delay if (block["i1"], block["i2"]) in set(map(tuple, points))]
    charge = charge_blocks(cell, corner, slews[0]) if "charge" in parts else []
    folder = build / "runs" / corner.name / name
    if tag:
        folder = folder / tag
    deck = environment().get_template("delay.sp").render(
        cell=name, corner=corner.name, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        netlist=os.path.relpath(netlist, folder), inputs=cell.inputs, outputs=cell.outputs,
        ports=[port.lower() for port in order], side_load=f"{SIDE_LOAD:g}",
        reference_capacitance=f"{REFERENCE_CAPACITANCE:g}", step=step_text(STEP), delay_blocks=delay,
        charge_blocks=charge)
    transients = len(delay) + len(charge)
    plan = dict(corner_plan(cell, corner), part="delay", slews=slews, loads=loads, kit_slews=kit_slews,
                kit_loads=kit_loads, reference_capacitance=REFERENCE_CAPACITANCE, expected=expected_results(delay, charge),
                transients=transients, seconds=transients * TRANSIENT_SECONDS["delay"],
                cache=planned_cache(build, cache, folder))
    return write_folder(folder, deck, plan, kit)


def table_folder(build, corner, name, arc, pushout, number=0, side=None):
    """The run folder of a table's round: round 0 searches the base grid, and round k the values that the
    refinement rule added after round k - 1. A table searched in more than one side state has a folder for each."""
    folder = Path(build) / "runs" / corner.name / name / table_tag(*arc, pushout)
    if side is not None:
        folder = folder.with_name(f"{folder.name}_side{side}")
    return folder if number == 0 else folder.with_name(f"{folder.name}_round{number}")


def table_sides(cell, pin):
    """The side states of a table's searches, numbered where there is more than one, as (number, levels) pairs;
    a table with one side state has the number None."""
    sides = cell.constraint_sides(pin)
    return [(None, sides[0])] if len(sides) == 1 else list(enumerate(sides))


def side_levels(cell, side):
    return {name: int(level) for name, level in cell.idle.items()} | dict(side or {})


def refined(arc, pushout):
    """Whether a table gains values by the index rule: one under a pushout criterion, and a non-sequential one,
    which has no criterion and is always written."""
    return pushout is not None or non_sequential(arc[1])


def table_deck(cell, corner, build, folder, arc, pushout, relaxed, found, kit, cold=False, side=None):
    pin, timing_type, table = arc
    nonseq = non_sequential(timing_type)
    title = f"{pin}:{timing_type} {table}, " + ("no criterion" if nonseq else constraints.criterion_tag(pushout))
    if side:
        title += ", " + " ".join(f"{name}={level}" for name, level in side.items())
    related = cell.non_seq["related_pin"] if nonseq else cell.constraint["related_pin"]
    return constraints.render(
        cell.name, title, corner.name, corner.process,
        corner.temp, corner.vdd, os.path.relpath(copy_cell(cell.name, build, kit), folder), cell.inputs, cell.outputs,
        [port.lower() for port in cell_ports(cell, kit)], related, pin, cell.clear_pin,
        followed_output(cell), relaxed, found, None if nonseq else pushout, cold=cold, latch=cell.storage == "latch",
        gate=cell.storage == "statetable", nonseq=nonseq, levels=side_levels(cell, side))


def table_plan(cell, corner, build, folder, arc, pushout, relaxed, found, cache, cold=False, **fields):
    pin, timing_type, table = arc
    latch = cell.storage == "latch" or non_sequential(timing_type)
    transients = len(relaxed) + constraints.expected_transients(found, pushout, latch, cold)
    return dict(corner_plan(cell, corner), part="constraint", arc=f"{pin}:{timing_type}", table=table, pushout=pushout,
                **fields, fitted=cell.constraint.get("fitted", []), expected=constraints.expected(found),
                transients=transients, seconds=transients * TRANSIENT_SECONDS["latch" if latch else "flip-flop"],
                build=os.path.relpath(Path(build).resolve(), folder), cache=planned_cache(build, cache, folder))


def plan_table(name, corner, build, arc, pushout, kit="ihp-sg13g2", at=None, cold=False, cache=None, side=None):
    """The deck of one constraint table on the base grid, (pin, timing_type, table), under the criterion, in the
    side state numbered side (None for a table with one); at=(data, clock) in ns searches that one entry alone, and
    cold makes every search the benchmark's cold bisection. A table under a pushout criterion, and a
    non-sequential one, is refined in later rounds (plan_rounds)."""
    cell = load_cell(name)
    build = Path(build).resolve()
    header = read_header(corner.shipped or nearest_shipped(corner, kit).shipped)
    base, _ = constraint_index(header, cell)

    pin, timing_type, table = arc
    levels = dict(table_sides(cell, pin))[side]
    data_slews = clock_slews = base
    folder = table_folder(build, corner, name, arc, pushout, side=side)
    if at is not None:
        data_slews, clock_slews = [at[0]], [at[1]]
        folder = folder.with_name(folder.name + f"_at_{at[0]:g}_{at[1]:g}")
    if cold:
        folder = folder.with_name(folder.name + "_cold")
    relaxed, found = table_searches(cell, corner, arc, pushout, data_slews, clock_slews, base, kit, side=levels)
    deck = table_deck(cell, corner, build, folder, arc, pushout, relaxed, found, kit, cold, levels)
    fields = {} if side is None else {"side": side, "levels": levels}
    plan = table_plan(cell, corner, build, folder, arc, pushout, relaxed, found, cache, cold, round=0,
                      refine=refined(arc, pushout) and at is None and not cold, data_slews=data_slews,
                      clock_slews=clock_slews, base=base, **fields)
    return write_folder(folder, deck, plan, kit)


def table_searches(cell, corner, arc, pushout, data_slews, clock_slews, base, kit, entries=None, side=None):
    """The relaxed trials and searches of a table's deck: the whole grid, or the entries of a refinement round, in
    the side state side (the levels of other pins)."""
    pin, timing_type, table = arc
    predict = kit_predictor(corner, cell, kit, pin)
    kit_value = lambda data, clock: predict(timing_type, table, data, clock)  # noqa: E731
    if non_sequential(timing_type):
        if entries is not None:
            return constraints.refined_nonseq_searches(pin, timing_type, table, data_slews, clock_slews, corner.vdd,
                                                       kit_value, entries)
        return constraints.nonseq_searches(pin, timing_type, table, data_slews, clock_slews, corner.vdd, kit_value)
    if cell.storage == "latch":
        opened, closed = gate_levels(cell, corner.vdd)
        if entries is not None:
            return constraints.refined_latch_searches(pin, timing_type, table, data_slews, clock_slews, corner.vdd,
                                                      kit_value, opened, closed, entries)
        return constraints.latch_searches(pin, timing_type, table, data_slews, clock_slews, corner.vdd, kit_value,
                                          opened, closed)
    gate = cell.storage == "statetable"
    inverted = not gate and not cell.stored_sense(pin, side or {})
    if entries is not None:
        return constraints.refined_searches(pin, timing_type, table, data_slews, clock_slews, corner.vdd, kit_value,
                                            pushout, base[0], entries, gate, inverted)
    if gate:
        return constraints.gate_searches(pin, timing_type, table, data_slews, clock_slews, corner.vdd, kit_value,
                                         pushout, base[0])
    return constraints.searches(pin, timing_type, table, data_slews, clock_slews, corner.vdd, kit_value, pushout,
                                base[0], inverted)


# REFINEMENT ROUNDS

def cached_results(folder):
    """The results of a run folder's session as {(i1, i2): seconds}, or None when the cache has none that can be
    used."""
    try:
        plan = json.loads((Path(folder) / "plan.json").read_text())
        data = results_cache.load(results_cache.cache_of(folder, plan), results_cache.cache_key(folder),
                                  plan["expected"])
    except (OSError, ValueError, KeyError, results_cache.CacheError):
        return None
    if data is None:
        return None
    return plan, {(result.i1, result.i2): result.value for result in data["results"]}


def prediction_terms(terms):
    """A deck expression for a sum of weight times value, where a value is a number in seconds or the name of a
    value searched earlier in the same deck."""
    number = sum(weight * value for weight, value in terms if not isinstance(value, str))
    text = [f"{number:.9g}"] + [f"{weight:.9g} * {value}" for weight, value in terms if isinstance(value, str)]
    return " + ".join(text)


def round_entries(old_data, old_clock, data, clock, step, known):
    """The searches of a round in order, each predicted by the cubic in slew through the ends of the interval that
    holds it and a neighbour on each side (a quadratic at an end of the axis), along the row for a new column and
    down the column for a new row. New columns go first, down each over the earlier rows; then each new row along
    every column, where a new column's terms are the values that the same session found before."""
    entries = []
    for value in step.clock:
        i2 = clock.index(value)
        points = rule.around(old_clock, position(value, old_clock)[0])
        weights = rule.weights(old_clock, points, value)
        for old in old_data:
            entries.append({"i1": data.index(old), "i2": i2, "slope_column": i2,
                            "predict": prediction_terms([(w, known[(old, old_clock[p])]) for w, p in zip(weights, points)])})
    for value in step.data:
        i1 = data.index(value)
        points = rule.around(old_data, position(value, old_data)[0])
        weights = rule.weights(old_data, points, value)
        for i2, one in enumerate(clock):
            if one in old_clock:
                terms = [known[(old_data[p], one)] for p in points]
            else:
                terms = [f"m_v_{data.index(old_data[p])}_{i2}" for p in points]
            entries.append({"i1": i1, "i2": i2, "slope_column": i2 - 1 if i2 >= 1 else 0,
                            "predict": prediction_terms(list(zip(weights, terms)))})
    return entries


@dataclass
class TableRounds:
    """A table's rounds so far: their folders, the searched grid, its values in seconds by (data, clock) slew, what
    each round added, and whether the rule has stopped."""
    folders: list
    data: list
    clock: list
    known: dict
    added: list
    done: bool

    def values(self):
        return [[self.known[(data, clock)] for clock in self.clock] for data in self.data]


class RoundMissing(PlanError):
    pass


def planned_round(folder, **fields):
    """The plan of a round planned earlier, refused where it is missing or was planned from other results."""
    try:
        plan = json.loads((Path(folder) / "plan.json").read_text())
    except (OSError, ValueError):
        raise RoundMissing(f"{folder}: not planned; `jotchar plan` or `jotchar characterise` plans it") from None
    for name, value in fields.items():
        if plan.get(name) != value:
            raise PlanError(f"{folder}: planned with {name} {plan.get(name)}, where the rounds before it now give "
                            f"{value}; plan the table again")
    return folder


def worse_of(values):
    """The value written where a table is searched in several side states: the largest, since a larger setup or hold
    asks more of the data in either direction."""
    if not values:
        raise PlanError("no side state's value to write")
    return max(values)


def plan_rounds(name, corner, build, arc, pushout, kit="ihp-sg13g2", cache=None, write=True):
    """The rounds of one table: round 0 on the base grid, and each later round that the rule asks for once the one
    before it is in the cache. A table under capture alone has round 0 alone. A table with several side states has
    a session for each in every round; the rule runs on the worse of them at each entry, and each side state's
    new entries are predicted from its own values. write=False plans nothing and reads the rounds planned before,
    as assemble does."""
    cell = load_cell(name)
    build = Path(build).resolve()
    sides = table_sides(cell, arc[0])
    if write:
        current = [plan_table(name, corner, build, arc, pushout, kit, cache=cache, side=side) for side, _ in sides]
    else:
        current = [planned_round(table_folder(build, corner, name, arc, pushout, side=side), round=0)
                   for side, _ in sides]
    folders = list(current)
    base = json.loads((current[0] / "plan.json").read_text())["base"]
    data, clock, added = list(base), list(base), []
    own = [{} for _ in sides]
    known = {}
    for number in range(rule.ROUNDS + 1):
        for place, folder in enumerate(current):
            found = cached_results(folder)
            if found is None:
                return TableRounds(folders, data, clock, known, added, False)
            plan, results = found
            for (i1, i2), value in results.items():
                own[place][(plan["data_slews"][i1], plan["clock_slews"][i2])] = value
        try:
            known = {point: worse_of([values[point] for values in own]) for point in own[0]}
        except KeyError as missing:
            raise PlanError(f"{current[-1]}: a side state of {':'.join(arc)} has no value at {missing}") from None
        if not refined(arc, pushout):
            break
        try:
            step = rule.next_step(base, data, clock, [[known[(d, c)] * 1e9 for c in clock] for d in data], number)
        except (KeyError, rule.RefineError) as error:
            raise PlanError(f"{current[-1]}: the refinement rule cannot run on the table searched so far ({error})") \
                from None
        if step.done:
            break
        old_data, old_clock = data, clock
        data, clock = sorted(data + step.data), sorted(clock + step.clock)
        added.append({"data": step.data, "clock": step.clock})
        current = []
        for place, (side, levels) in enumerate(sides):
            folder = table_folder(build, corner, name, arc, pushout, number + 1, side)
            if not write:
                current.append(planned_round(folder, round=number + 1, data_slews=data, clock_slews=clock))
                continue
            entries = round_entries(old_data, old_clock, data, clock, step, own[place])
            relaxed, found = table_searches(cell, corner, arc, pushout, data, clock, base, kit, entries, levels)
            deck = table_deck(cell, corner, build, folder, arc, pushout, relaxed, found, kit, side=levels)
            fields = {} if side is None else {"side": side, "levels": levels}
            current.append(write_folder(folder, deck, table_plan(
                cell, corner, build, folder, arc, pushout, relaxed, found, cache, round=number + 1, refine=True,
                data_slews=data, clock_slews=clock, base=base, added_data=step.data, added_clock=step.clock,
                **fields), kit))
        folders += current
    return TableRounds(folders, data, clock, known, added, True)


def follow_rounds(folder):
    """The rounds that a finished session of folder leads to, planned from its plan alone: none for a table that
    is not refined, or one whose rule has stopped."""
    plan = json.loads((Path(folder) / "plan.json").read_text())
    if plan.get("part") != "constraint" or not plan.get("refine"):
        return []
    build = (Path(folder) / plan["build"]).resolve()
    cache = results_cache.cache_of(folder, plan) if plan.get("cache") else None
    pin, timing_type = plan["arc"].split(":")
    rounds = plan_rounds(plan["cell"], find_corner(plan["corner"]), build, (pin, timing_type, plan["table"]),
                         plan["pushout"], cache=cache)
    return [one for one in rounds.folders if cached_results(one) is None]


def plan_cell(name, corner, build, kit="ihp-sg13g2", arcs=None, pushout=constraints.DEFAULT_PUSHOUT, cache=None,
              tables=None):
    """Every deck of the cell and corner, or only the constraint tables that arcs names; tables (from --tables)
    keeps the delay deck and limits the constraint tables."""
    cell = load_cell(name)
    folders = [] if arcs is not None else [plan_delay(name, corner, build, kit, cache=cache)]
    for arc in cell_tables(cell, arcs if arcs is not None else kept_tables(tables, name)):
        folders += plan_rounds(name, corner, build, arc, pushout, kit, cache=cache).folders
    return folders
