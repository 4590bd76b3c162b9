import json
from pathlib import Path

from . import cache as results_cache
from .cells import load_cell
from .charge import check_reference, pin_capacitance
from .corners import nearest_shipped, read_header
from .liberty import Arc, CellView, Pin, Table, write_library
from .netlists import cell_area

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SECONDS_PER_UNIT = 1e-9  # time_unit 1ns
FARADS_PER_UNIT = 1e-12  # capacitive_load_unit 1 pf


class AssembleError(Exception):
    pass


def cached_session(folder, cache):
    key = results_cache.cache_key(folder)
    data = results_cache.load(cache, key)
    if data is None:
        raise AssembleError(f"{folder}: no finished session in the cache (run it first)")
    return json.loads((Path(folder) / "plan.json").read_text()), data


def delay_table(results, arc, table, slews, loads, template):
    values = [[None] * len(loads) for _ in slews]
    for result in results:
        if result.arc == arc and result.table == table:
            values[result.i1][result.i2] = result.value / SECONDS_PER_UNIT
    holes = [(i1, i2) for i1, row in enumerate(values) for i2, value in enumerate(row) if value is None]
    if holes:
        raise AssembleError(f"{arc} {table} has holes at {holes[:3]}; no table is written with a hole")
    return Table(template, slews, loads, values)


def capacitances(results, pin):
    by_table = {"rise_capacitance": {}, "fall_capacitance": {}}
    for result in results:
        if result.arc == pin and result.table in by_table:
            by_table[result.table][result.i1] = result.value / FARADS_PER_UNIT
    return pin_capacitance(by_table["rise_capacitance"], by_table["fall_capacitance"])


def cell_view(cell, plan, results, left_out, kit="ihp-sg13g2"):
    check_reference({result.table: result.value for result in results if result.arc == "CREF"}, plan["reference_capacitance"])
    arcs = cell.clock_to_output
    pins = []
    for name in cell.inputs:
        attributes = {}
        if cell.pins[name].get("clock"):
            attributes["clock"] = True
        if "nextstate_type" in cell.pins[name]:
            attributes["nextstate_type"] = cell.pins[name]["nextstate_type"]
        attributes.update(capacitances(results, name))
        attributes["max_transition"] = max(plan["slews"])
        pins.append(Pin(name, "input", attributes))
    for name in cell.outputs:
        attributes = {"function": cell.pins[name]["function"], "min_capacitance": min(plan["loads"]),
                      "max_capacitance": max(plan["loads"])}
        pin = Pin(name, "output", attributes)
        arc = f"{arcs['related_pin']}:{name}"
        template = cell.delay_template
        if (plan["slews"], plan["loads"]) != (plan["kit_slews"], plan["kit_loads"]):
            template = f"jotchar_delay_{len(plan['slews'])}x{len(plan['loads'])}"
        tables = {kind: delay_table(results, arc, kind, plan["slews"], plan["loads"], template)
                  for kind in DELAY_TABLES if (cell.name, arc, kind) not in left_out}
        for table in tables.values():
            table.base = cell.delay_template
        if tables:
            pin.arcs.append(Arc(arcs["related_pin"], arcs["timing_type"], arcs["timing_sense"], tables))
        pins.append(pin)
    return CellView(cell.name, cell_area(cell.name, kit), cell.ff, pins)


def library_path(build, corner):
    return Path(build) / "lib" / f"{corner.library_name}.lib"


def assemble(corner, cells, build, cache, left_out=None, kit="ihp-sg13g2"):
    """One Liberty file for the corner from cached sessions; left_out maps (cell, arc, table) to its miss."""
    left_out = left_out or {}
    views, plans = [], []
    for name in cells:
        folder = Path(build) / "runs" / corner.name / name
        plan, data = cached_session(folder, cache)
        plans.append(plan)
        views.append(cell_view(load_cell(name), plan, data["results"], left_out, kit))
    header = read_header(corner.shipped or nearest_shipped(corner, kit).shipped)
    added = sorted({(name, value) for plan in plans for name, kit_name in (("slews", "kit_slews"), ("loads", "kit_loads"))
                    for value in plan[name] if value not in plan[kit_name]})
    lines = [f"jotchar library at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)",
             "delays 50% to 50%, output slews 20% to 80%, straight-ramp inputs, 1 fF on the output not measured",
             "pin capacitance from charge, the largest over the other pins' static states",
             "delay index: the kit's values, with each interval wider than a factor of 3 split in equal ratios; added:",
             "  input slew (ns) " + (", ".join(f"{value:g}" for name, value in added if name == "slews") or "none")
             + ", load (pF) " + (", ".join(f"{value:g}" for name, value in added if name == "loads") or "none"),
             "not characterised yet: setup and hold, RESET_B clear and preset arcs, recovery, removal and",
             "minimum pulse width (each is a row of signoff/pending)"]
    if left_out:
        lines.append("left out after missing their bound at unseen points:")
        lines += [f"  {cell} {arc} {table}: {miss}" for (cell, arc, table), miss in sorted(left_out.items())]
    else:
        lines.append("left out: nothing")
    path = library_path(build, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = write_library(path, header, corner.library_name, corner, views, "jotchar " + corner.name)
    path.write_text("/*\n" + "\n".join(f" {line}" for line in lines) + "\n*/\n" + text)
    return path
