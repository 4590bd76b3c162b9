import dataclasses
import json
from pathlib import Path

from . import cache as results_cache
from .cells import CLOCK_GATE_PINS, delay_arcs, load_cell
from .charge import ChargeError, check_reference, pin_capacitance
from .charge_steps import STEPS, StepsError, compare_cell, missed_pins, row_text, steps_folder
from .constraint import criterion_text
from .corners import nearest_shipped, read_header
from .fit import written_table
from .liberty import Arc, CellView, Pin, Table, write_library
from .netlists import cell_area
from .plan import (PlanError, RoundMissing, arcs_tag, cell_tables, kept_tables, plan_rounds, run_names, side_label,
                   table_tag)
from .refine import at_cap

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
LOGIC_ATTRIBUTES = ("function", "state_function", "internal_node")
SECONDS_PER_UNIT = 1e-9  # time_unit 1ns
FARADS_PER_UNIT = 1e-12  # capacitive_load_unit 1 pf


class AssembleError(Exception):
    pass


class NoSession(AssembleError):
    pass


def cached_session(folder, cache=None):
    """The plan of a run folder and its cached session, from the cache that the plan names unless cache is given."""
    folder = Path(folder)
    try:
        plan = json.loads((folder / "plan.json").read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AssembleError(f"{folder}: its plan cannot be read ({error}); plan it first") from None
    if cache and plan.get("cache") and results_cache.cache_of(folder, plan).resolve() != Path(cache).resolve():
        raise AssembleError(f"--cache {cache} is not the cache {results_cache.cache_of(folder, plan)} that the plan of "
                            f"{folder} names, where `jotchar run` stores its sessions; plan it again with --cache {cache}")
    try:
        cache = cache or results_cache.cache_of(folder, plan)
        data = results_cache.load(cache, results_cache.cache_key(folder), plan.get("expected"))
    except results_cache.CacheDamage as damage:
        raise AssembleError(f"{damage}, for {folder}; `jotchar run {folder}` sets it aside and runs the session again") \
            from None
    if data is None:
        raise NoSession(f"{folder}: no finished session in the cache {cache}; `jotchar run {folder}` makes it")
    return plan, data


def delay_table(results, arc, table, slews, loads, template):
    values = [[None] * len(loads) for _ in slews]
    for result in results:
        if result.arc == arc and result.table == table:
            values[result.i1][result.i2] = result.value / SECONDS_PER_UNIT
    holes = [(i1, i2) for i1, row in enumerate(values) for i2, value in enumerate(row) if value is None]
    if holes:
        raise AssembleError(f"{arc} {table} has holes at {holes[:3]}; no table is written with a hole")
    return Table(template, slews, loads, values)


def constraint_table(rounds, fitted, arc, table):
    """A table's searched grid over all its rounds, with its fitted rows and columns on its own written index."""
    values = [[value / SECONDS_PER_UNIT for value in row] for row in rounds.values()]
    written_data = sorted(set(rounds.data) | set(fitted))
    written_clock = sorted(set(rounds.clock) | set(fitted))
    written, entries = written_table(rounds.data, rounds.clock, values, written_data, written_clock)
    built = Table(f"jotchar_constraint_{len(written_data)}x{len(written_clock)}", written_data, written_clock, written)
    return built, [(written_data[i1], written_clock[i2]) for i1, i2 in entries]


def table_rounds(cell, corner, build, arc, pushout, cache=None, kit="ihp-sg13g2"):
    """The rounds of a table with the plan and cached session of each, or NoSession naming the one to run."""
    try:
        rounds = plan_rounds(cell.name, corner, build, arc, pushout, kit, write=False)
    except RoundMissing as error:
        raise NoSession(str(error)) from None
    except PlanError as error:
        raise AssembleError(str(error)) from None
    sessions = [cached_session(folder, cache) for folder in rounds.folders]
    if not rounds.done:
        raise NoSession(f"{rounds.folders[-1]}: no finished session in the cache, and {':'.join(arc)} needs it; "
                        f"`jotchar run {rounds.folders[-1]}` makes it and the rounds after it")
    return rounds, sessions


def capacitances(results, pin):
    by_table = {"rise_capacitance": {}, "fall_capacitance": {}}
    for result in results:
        if result.arc == pin and result.table in by_table:
            by_table[result.table][result.i1] = result.value / FARADS_PER_UNIT
    try:
        return pin_capacitance(by_table["rise_capacitance"], by_table["fall_capacitance"])
    except ChargeError as error:
        raise AssembleError(f"pin {pin} has no capacitance: {error}") from None


def slowest_side(results, arc, count):
    """A clear arc's results at each grid point, each table the largest over the side states there."""
    return slowest_of(results, arc, [side_label(arc, number) for number in range(count)])


def slowest_of(results, arc, names):
    """An arc's results at each grid point, each table the largest over the transients of the given arc names
    there: the side states of a clear, preset or conditional arc, or every conditional arc's for the arc without
    a condition."""
    labels = {name: number for number, name in enumerate(names)}
    count = len(names)
    points = {}
    for result in results:
        if result.arc in labels:
            points.setdefault((result.i1, result.i2), {}).setdefault(labels[result.arc], {})[result.table] = result
    merged = []
    for point, sides in sorted(points.items()):
        if sorted(sides) != list(range(count)) or any(sorted(tables) != sorted(arc.tables) for tables in sides.values()):
            raise AssembleError(f"{arc.name} at {point} lacks a side state's results")
        for kind in arc.tables:
            slowest = max(sorted(sides), key=lambda number: sides[number][kind].value)
            merged.append(dataclasses.replace(sides[slowest][kind], arc=arc.name))
    return merged


def described_attributes(pin, keys):
    return {key: pin[key] for key in keys if key in pin}


def internal_pins(cell):
    return [Pin(name, "internal", described_attributes(cell.pins[name], LOGIC_ATTRIBUTES)) for name in cell.internal]


def stepped_rows(cell, corner, build, cache, delay_results):
    """The two capacitance methods compared for each pin, state and edge of the cell, or None where no stepped session
    of the cell and corner is in the cache."""
    folder = steps_folder(build, corner, cell.name)
    if not (folder / "plan.json").is_file():
        return None
    try:
        plan, data = cached_session(folder, cache)
    except NoSession:
        return None
    try:
        return compare_cell(cell, corner, delay_results, plan, data["results"])
    except StepsError as error:
        raise AssembleError(f"{folder}: {error}") from None


def delay_pins(cell, plan, results, left_out, capacitance_out=()):
    """The cell's pins with their delay arcs; the pins of capacitance_out are written without capacitance, since the
    two methods disagree on them."""
    check_reference({result.table: result.value for result in results if result.arc == "CREF"}, plan["reference_capacitance"])
    pins = internal_pins(cell)
    for name in cell.inputs:
        attributes = {}
        if cell.pins[name].get("clock"):
            attributes["clock"] = True
        attributes.update(described_attributes(cell.pins[name], CLOCK_GATE_PINS))
        if "nextstate_type" in cell.pins[name]:
            attributes["nextstate_type"] = cell.pins[name]["nextstate_type"]
        measured = capacitances(results, name)
        if name not in capacitance_out:
            attributes.update(measured)
        attributes["max_transition"] = max(plan["slews"])
        pins.append(Pin(name, "input", attributes))
    template = cell.delay_template
    if (plan["slews"], plan["loads"]) != (plan["kit_slews"], plan["kit_loads"]):
        template = f"jotchar_delay_{len(plan['slews'])}x{len(plan['loads'])}"
    for name in cell.outputs:
        attributes = described_attributes(cell.pins[name], LOGIC_ATTRIBUTES + CLOCK_GATE_PINS)
        attributes.update({"min_capacitance": min(plan["loads"]), "max_capacitance": max(plan["loads"])})
        pin = Pin(name, "output", attributes)
        for arc in (one for one in delay_arcs(cell) if one.output == name):
            # a miss in any table leaves the whole arc out, since OpenSTA needs a delay's slew beside it
            if any((cell.name, arc.name, kind) in left_out for kind in arc.tables):
                continue
            names = run_names(cell, arc)
            found = results if names == [arc.name] else slowest_of(results, arc, names)
            tables = {kind: delay_table(found, arc.name, kind, plan["slews"], plan["loads"], template)
                      for kind in DELAY_TABLES if kind in arc.tables}
            for table in tables.values():
                table.base = cell.delay_template
            # the gated clock arc leaves timing_type to its default, combinational, as the kit writes it
            timing_type = None if arc.kind == "gated" else arc.timing_type
            if tables:
                pin.arcs.append(Arc(arc.related_pin, timing_type, arc.timing_sense, tables, arc.when, arc.sdf_cond))
        pins.append(pin)
    return pins


def bare_pins(cell):
    """Pins with direction, logic, clock and clock-gate role alone, for a library of constraint tables only."""
    return [Pin(name, pin["direction"], described_attributes(pin, ("clock",) + LOGIC_ATTRIBUTES + CLOCK_GATE_PINS))
            for name, pin in cell.pins.items()]


def constraint_arcs(cell, tables, left_out):
    """Setup, hold and non-sequential timing groups from the tables' rounds, by constrained pin and timing type,
    with the fitted entries and the refinement of each."""
    by_type, fitted, refined = {}, {}, {}
    for (pin, timing_type, name), rounds in tables:
        arc = f"{pin}:{timing_type}"
        if (cell.name, arc, name) in left_out:
            continue
        table, entries = constraint_table(rounds, cell.constraint.get("fitted", []), arc, name)
        table.base = cell.constraint["template"]
        by_type.setdefault(pin, {}).setdefault(timing_type, {})[name] = table
        fitted[(cell.name, arc, name)] = entries
        refined[(cell.name, arc, name)] = rounds
    arcs = {}
    for pin, types in by_type.items():
        arcs[pin] = [Arc(related_pin(cell, timing_type), timing_type, None, dict(sorted(tables.items(), reverse=True)))
                     for timing_type, tables in sorted(types.items(), reverse=True)]
    return arcs, fitted, refined


def related_pin(cell, timing_type):
    return cell.non_seq["related_pin"] if timing_type.startswith("non_seq_") else cell.constraint["related_pin"]


def library_path(build, corner, arcs=None, pushout=None):
    if arcs is None:
        return Path(build) / "lib" / f"{corner.library_name}.lib"
    return Path(build) / "lib" / "arcs" / arcs_tag(arcs, pushout) / f"{corner.library_name}.lib"


def flagged_text(rounds):
    """The intervals that the rule still flags on the table as written, by axis."""
    found = at_cap(rounds.data, rounds.clock, [[value * 1e9 for value in row] for row in rounds.values()])
    parts = []
    for axis, index in (("data", rounds.data), ("clock", rounds.clock)):
        parts += [f"{axis} {index[one.interval]:g} to {index[one.interval + 1]:g}" for one in found[axis]]
    return ", ".join(parts) or "none"


def side_lines(fitted):
    """What the header says of tables searched in several side states and of non-sequential ones."""
    lines = []
    several = sorted({(cell, arc) for cell, arc, _ in fitted
                      if len(load_cell(cell).constraint_sides(arc.split(":")[0])) > 1})
    if several:
        lines.append("tables searched in several side states of other pins, each entry the larger value over them:")
        for cell, arc in several:
            states = "; ".join(" ".join(f"{pin}={level}" for pin, level in side.items())
                               for side in load_cell(cell).constraint_sides(arc.split(":")[0]))
            lines.append(f"  {cell} {arc}: {states}")
    if any(arc.split(":")[1].startswith("non_seq_") for _, arc, _ in fitted):
        lines.append("non-sequential checks of the preset against the clear, both asserted before and released on "
                     "rising ramps, 50% to 50%: setup leaves the output within 10% of the swing of its low rail to the "
                     "end of the window, hold keeps it within 10% of the swing of its high rail; no pushout applies")
    return lines


def charge_lines(corner, checked, not_run):
    """What the header says of the second capacitance method: where it was not run, and the pins it left out."""
    lines = []
    if not_run:
        lines.append(f"pin capacitance by stepped Q(V), the second method, not run for {', '.join(not_run)} at "
                     f"{corner.name}; their capacitance is the ramp method's alone")
    if checked:
        lines.append(f"pin capacitance of {', '.join(sorted(checked))} checked against stepped Q(V) ({STEPS} steps an "
                     "edge) in every state and edge, bound 2% or 0.05 fF, whichever is larger")
        missed = [row for rows in checked.values() for row in rows if not row.passed]
        if missed:
            lines.append("capacitance left out of pins on which the two methods disagree:")
            lines += ["  " + row_text(row) for row in missed]
        else:
            lines.append("  every pin within the bound")
    return lines


def header_lines(corner, plans, fitted, pushout, partial, left_out, tables=None, refined=None, charge=()):
    delay_plans = [plan for plan in plans if plan["part"] == "delay"]
    lines = [f"jotchar library at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), written by "
             "jotchar assemble (jotchar/assemble.py)"]
    if partial:
        lines.append("constraint tables of --arcs alone; the corner's library is written by a run without --arcs")
    if delay_plans:
        added = sorted({(name, value) for plan in delay_plans
                        for name, kit_name in (("slews", "kit_slews"), ("loads", "kit_loads"))
                        for value in plan[name] if value not in plan[kit_name]})
        lines += ["delays 50% to 50%, output slews 20% to 80%, straight-ramp inputs, 1 fF on the output not measured",
                  "pin capacitance from charge, the largest over the other pins' static states",
                  *charge,
                  "delay index: the kit's values, with each interval wider than a factor of 3 split in equal ratios; added:",
                  "  input slew (ns) " + (", ".join(f"{value:g}" for name, value in added if name == "slews") or "none")
                  + ", load (pF) " + (", ".join(f"{value:g}" for name, value in added if name == "loads") or "none")]
    if fitted:
        lines += [f"setup and hold criterion: {criterion_text(pushout)}",
                  "constraint offsets 50% to 50%, signed, a flip-flop's output starting at the complement of the stored "
                  "value and a latch's at the old data value, a latch's setup judged on D to Q and its hold on a glitch "
                  "under 10% of the swing, a clock gate's enable judged on GCLK (a full pulse for a stored 1, a glitch "
                  "under 10% of the swing for a stored 0)"]
        lines += side_lines(fitted)
        lines += ["fitted constraint entries, never searched, PCHIP in log slew (data slew, clock slew in ns):"]
        for (cell, arc, table), entries in sorted(fitted.items()):
            text = ", ".join(f"({data:g}, {clock:g})" for data, clock in entries)
            lines.append(f"  {cell} {arc} {table}: {text}")
    if refined and pushout is None:
        lines.append("constraint index: the base grid alone, since a table under capture alone is not refined")
    elif refined:
        lines += ["constraint index: the base grid, refined where the estimated interpolation error of a row passes a "
                  "third of its bound, at most 3 rounds and 6 added values an axis; added (data slew; clock slew, in "
                  "ns), rounds, and intervals still flagged at the cap:"]
        for (cell, arc, table), rounds in sorted(refined.items()):
            data = ", ".join(f"{value:g}" for one in rounds.added for value in one["data"]) or "none"
            clock = ", ".join(f"{value:g}" for one in rounds.added for value in one["clock"]) or "none"
            lines.append(f"  {cell} {arc} {table}: {data}; {clock}; {len(rounds.added)} rounds; "
                         f"flagged {flagged_text(rounds)}")
    for cell, kept in sorted((tables or {}).items()):
        names = ", ".join(f"{pin}:{timing_type} {table}" for pin, timing_type, table in sorted(kept)) or "none"
        lines.append(f"{cell}: constraint tables limited by --tables to {names}; the main job writes the others")
    if not partial:
        lines += ["not characterised yet: recovery, removal and minimum pulse width",
                  "(each is a row of signoff/pending)"]
    if left_out:
        lines.append("left out after missing their bound at unseen points:")
        lines += [f"  {cell} {arc} {table}: {miss}" for (cell, arc, table), miss in sorted(left_out.items())]
    else:
        lines.append("left out: nothing")
    return lines


def assemble(corner, cells, build, cache=None, left_out=None, pushout=None, arcs=None, kit="ihp-sg13g2", tables=None):
    """One Liberty file for the corner from cached sessions; left_out maps (cell, arc, table) to its miss.

    With arcs, the file holds those constraint tables alone and is written apart from the corner's library. tables
    (from --tables) limits the named cells' constraint tables in the corner's library."""
    if arcs is not None and tables:
        raise AssembleError("--arcs and --tables cannot be given together")
    left_out = left_out or {}
    views, plans, fitted, refined = [], [], {}, {}
    checked, not_run = {}, []
    for name in cells:
        cell = load_cell(name)
        folder = Path(build) / "runs" / corner.name / name
        if arcs is None:
            plan, data = cached_session(folder, cache)
            plans.append(plan)
            rows = stepped_rows(cell, corner, build, cache, data["results"])
            if rows is None:
                not_run.append(name)
            else:
                checked[name] = rows
            pins = delay_pins(cell, plan, data["results"], left_out, missed_pins(rows or []))
        else:
            pins = bare_pins(cell)
        found_tables = []
        for arc in cell_tables(cell, arcs if arcs is not None else kept_tables(tables, name)):
            rounds, sessions = table_rounds(cell, corner, build, arc, pushout, cache, kit)
            plans += [plan for plan, _ in sessions]
            found_tables.append((arc, rounds))
        found, entries, made = constraint_arcs(cell, found_tables, left_out)
        fitted.update(entries)
        refined.update(made)
        for pin in pins:
            pin.arcs += found.get(pin.name, [])
        views.append(CellView(cell.name, cell_area(cell.name, kit), cell.storage, cell.storage_group, pins,
                              cell.clock_gating))
    header = read_header(corner.shipped or nearest_shipped(corner, kit).shipped)
    lines = header_lines(corner, plans, fitted, pushout, arcs is not None, left_out, tables, refined,
                         charge_lines(corner, checked, not_run))
    for rows in checked.values():
        for row in rows:
            if not row.passed:
                print(f"capacitance left out: {row_text(row)}")
    path = library_path(build, corner, arcs, pushout)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Written beside and renamed, so that a failure leaves the last good library in place
    partial = path.with_name(path.name + ".partial")
    text = write_library(partial, header, corner.library_name, corner, views, "jotchar " + corner.name)
    partial.write_text("/*\n" + "\n".join(f" {line}" for line in lines) + "\n*/\n" + text)
    partial.replace(path)
    return path


def cached_constraint(corner, build, cache, pushout):
    """rebuild(cell, arc, table): the arrays of a constraint table from its cached sessions, or why there are none."""
    def rebuild(cell, arc, table):
        pin, timing_type = arc.split(":")
        try:
            described = load_cell(cell)
            rounds, _ = table_rounds(described, corner, build, (pin, timing_type, table), pushout, cache)
            built, _ = constraint_table(rounds, described.constraint.get("fitted", []), arc, table)
        except (AssembleError, results_cache.CacheError, ValueError, OSError) as error:
            return f"left out, and its cached session cannot be read: {error}"
        return built.index_1, built.index_2, built.values
    return rebuild
