import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .cells import load_cell
from .charge import ChargeError, check_reference, worst_over_states
from .corners import nearest_shipped, read_header
from .netlists import copy_cell, kit_netlist, subcircuit
from .ngspice import SessionError
from .plan import (CHARGE_START, REFERENCE_CAPACITANCE, PlanError, cell_ports, charge_blocks, charge_sources,
                   corner_plan, kit_delay_index, planned_cache, refine, wave, write_folder)
from .templates import SIDE_LOAD, STEP, environment, step_text

# Steps an edge, from the convergence run on dfrbp_1 CLK at 1.2 V (doc/pin_charge.rst)
STEPS = 48
STEP_RAMP_PS = 5
# Holds of 1.5 ns left dfrbp_1 RESET_B (CLK 0, D 0) unsettled at 0.325 V to 0.35 V, where 3 ns holds settle every
# step within 0.5 ns at both locked corners
SHORT_HOLD_PS = 3000
# Steps between a third and two thirds of the supply settle slowest, since the cell's inverters switch there. At
# 48 steps dfrbp_1 D (CLK 0, RESET_B 1) needs 5.22 ns at 1.2 V and 7.12 ns at 0.972 V, past the 5 ns that 12
# steps needed
LONG_HOLD_PS = 10000
SETTLE_SHARE = 1e-3  # of a step's peak current, by the end of its hold
SETTLE_MARGIN = 0.1e-9  # quiet time that every hold must end with
METER_CAPACITANCE = 1e-15
METER_RESISTANCE = 1e15
RELATIVE_BOUND = 0.02
ABSOLUTE_BOUND = 0.05e-15
PLAYBACK_BOUND = 0.02
NODE_TOLERANCE = 0.02  # V, between the end states of the two methods
# Seconds of one thread per nanosecond of stepped transient, from the session of dfrbp_1 at typ_1p20V_25C
SECONDS_PER_NANOSECOND = 0.08
EDGES = ("rise", "fall")


class StepsError(Exception):
    pass


class ModelError(StepsError):
    pass


# STEPPED SESSION

def step_schedule(vdd, count, start_ps):
    """The swing up and back down in count steps an edge, each a 5 ps ramp and a hold, in integer picoseconds."""
    steps = []
    now = start_ps
    for edge in EDGES:
        for number in range(count):
            first, last = (number, number + 1) if edge == "rise" else (count - number, count - number - 1)
            middle = (first + last) / 2 / count
            hold = LONG_HOLD_PS if 1 / 3 <= middle <= 2 / 3 else SHORT_HOLD_PS
            steps.append({"edge": edge, "number": number, "from_volts": vdd * first / count,
                          "to_volts": vdd * last / count, "start_ps": now, "end_ps": now + STEP_RAMP_PS + hold,
                          "hold_ps": hold})
            now += STEP_RAMP_PS + hold
    return steps


def seconds(picoseconds):
    return f"{picoseconds}e-12"


def step_points(steps):
    points = []
    for one in steps:
        points += [(one["start_ps"] * 1e-12, one["from_volts"]),
                   ((one["start_ps"] + STEP_RAMP_PS) * 1e-12, one["to_volts"])]
    return points


def internal_nodes(cell, kit="ihp-sg13g2"):
    """The cell's internal nets as ngspice names them under xdut, from the device lines of its subcircuit."""
    body = subcircuit(kit_netlist(kit).read_text(), cell.name)
    outside = {port.lower() for port in cell_ports(cell, kit)}
    nodes = []
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        for net in words[1:5]:
            name = net.lower()
            if name not in outside and name not in nodes:
                nodes.append(name)
    return [f"xdut.{name}" for name in sorted(nodes)]


def smallest_slew(cell, corner, kit="ihp-sg13g2"):
    """The first index value of the delay tables, the slew of the ramp method."""
    shipped = corner.shipped or nearest_shipped(corner, kit).shipped
    slews, _ = kit_delay_index(shipped, cell, read_header(shipped))
    return refine(slews)[0]


def step_blocks(cell, corner, slew, count, pins=None, states=None):
    """The stepped transient of each pin and state, with the ramp method's transient before it for the end state."""
    vdd = corner.vdd
    fast = slew * 1e-9 / 0.6
    ramped = {(block["pin"], block["state"]): block for block in charge_blocks(cell, corner, slew)}
    steps = step_schedule(vdd, count, round(CHARGE_START * 1e12))
    stop = steps[-1]["end_ps"]
    measured = step_points(steps)
    blocks = []
    for pin, listed in cell.charge_states.items():
        if pins is not None and pin not in pins:
            continue
        for index, state in enumerate(listed):
            if states is not None and index not in states:
                continue
            sources = charge_sources(cell, pin, state, vdd, fast, measured, digits=12)
            sources["CREF"] = wave(measured, digits=12)
            ramp = ramped[(pin, index)]
            text = " ".join(f"{name}={level}" for name, level in state.items()) or "alone"
            blocks.append(stepped_block(pin, index, len(blocks), text, sources, steps, ramp))
    return blocks, stop * 1e-12


def stepped_block(pin, state, number, state_text, sources, steps, ramp=None):
    """One stepped transient of the deck: the pin's sources, its steps from step_schedule, and the ramp method's
    transient of the same pin and state (a block of charge_blocks) where the end states are to be compared."""
    rise_end = max(one["end_ps"] for one in steps if one["edge"] == "rise")
    return {
        "pin": pin, "state": state, "number": number, "state_text": state_text, "sources": sources,
        "meter": f"v(meter_{pin.lower()})", "branch": f"i(v_{pin.lower()})", "start": seconds(steps[0]["start_ps"]),
        "rise_end": seconds(rise_end), "stop": seconds(steps[-1]["end_ps"]),
        "steps": [dict(one, start=seconds(one["start_ps"]), end=seconds(one["end_ps"]),
                       from_text=f"{one['from_volts']:.6g}", to_text=f"{one['to_volts']:.6g}",
                       hold=seconds(one["hold_ps"]),
                       limit=f"{(one['end_ps'] - one['start_ps']) * 1e-12 - SETTLE_MARGIN:.6g}")
                  for one in steps],
        "ramp": {"sources": ramp["sources"], "stop": ramp["stop"], "rise_end": ramp["fall_start"]} if ramp else None}


def render_steps(title, corner, device, inputs, outputs, blocks, nodes, netlist=None):
    return environment().get_template("charge_steps.sp").render(
        title=title, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", netlist=netlist,
        inputs=inputs, outputs=outputs, side_load=f"{SIDE_LOAD:g}", reference_capacitance=f"{REFERENCE_CAPACITANCE:g}",
        meter_capacitance=f"{METER_CAPACITANCE:g}", meter_resistance=f"{METER_RESISTANCE:g}", device=device,
        step=step_text(STEP), blocks=blocks, nodes=nodes, settle_share=f"{SETTLE_SHARE:g}")


def expected_steps(blocks, count, nodes):
    keys = []
    for block in blocks:
        for edge in EDGES:
            keys += [[block["pin"], f"{kind}_{edge}", block["state"], number]
                     for kind in ("step", "settle") for number in range(count)]
            kinds = ("node", "ramp_node") if block["ramp"] else ("node",)
            keys += [[block["pin"], f"{kind}_{edge}", block["state"], number]
                     for kind in kinds for number in range(len(nodes))]
            keys.append(["CREF", f"{edge}_capacitance", block["number"], 0])
    return keys


def steps_folder(build, corner, name, tag=None):
    return Path(build) / "runs" / corner.name / name / (tag or "charge_steps")


def plan_steps(name, corner, build, kit="ihp-sg13g2", count=STEPS, cache=None, tag=None, pins=None, states=None):
    """The stepped session of the cell and corner; tag, pins and states plan a smaller one apart, as the step count's
    convergence run does."""
    cell = load_cell(name)
    build = Path(build).resolve()
    netlist = copy_cell(name, build, kit)
    order = cell_ports(cell, kit)
    nodes = internal_nodes(cell, kit)
    slew = smallest_slew(cell, corner, kit)
    blocks, stop = step_blocks(cell, corner, slew, count, pins, states)
    if not blocks:
        raise PlanError(f"{name}: no pin and state to step")
    folder = steps_folder(build, corner, name, tag)
    deck = render_steps(f"{name} at {corner.name}, {count} steps an edge", corner,
                        f"xdut {' '.join(port.lower() for port in order)} {name}", cell.inputs, cell.outputs, blocks,
                        nodes, os.path.relpath(netlist, folder))
    transients = len(blocks) * 2
    plan = dict(corner_plan(cell, corner), part="charge_steps", steps=count, slew=slew, nodes=nodes,
                reference_capacitance=REFERENCE_CAPACITANCE, expected=expected_steps(blocks, count, nodes),
                transients=transients, seconds=len(blocks) * stop * 1e9 * SECONDS_PER_NANOSECOND,
                cache=planned_cache(build, cache, folder))
    return write_folder(folder, deck, plan, kit)


# Q(V) FROM THE STEPS

def step_charges(results, pin, state, edge, count):
    """The charge into the pin in each step of an edge, in coulombs, in step order."""
    found = {result.i2: result.value for result in results
             if result.arc == pin and result.table == f"step_{edge}" and result.i1 == state}
    if sorted(found) != list(range(count)):
        raise StepsError(f"{pin} state {state} {edge}: {len(found)} of {count} step charges in the session")
    return [found[number] for number in range(count)]


def charge_table(vdd, charges, edge):
    """Q(V) of one edge at the step voltages, V rising from 0 and Q from 0 at 0 V, from the step charges in the
    order they were applied."""
    count = len(charges)
    if count < 1:
        raise StepsError("no step charge to build Q(V) from")
    volts = [vdd * number / count for number in range(count + 1)]
    if edge == "rise":
        charge = [0.0]
        for one in charges:
            charge.append(charge[-1] + one)
        return volts, charge
    # the fall's steps run down from the supply
    delivered = [0.0]
    for one in charges:
        delivered.append(delivered[-1] + one)
    charge = [value - delivered[-1] for value in reversed(delivered)]
    return volts, charge


def table_capacitance(volts, charge):
    """ΔQ/ΔV over the whole edge."""
    return (charge[-1] - charge[0]) / (volts[-1] - volts[0])


def stepped_capacitance(vdd, charges, edge):
    return table_capacitance(*charge_table(vdd, charges, edge))


def bound(ramp):
    return max(RELATIVE_BOUND * ramp, ABSOLUTE_BOUND)


def agrees(ramp, stepped):
    """Whether the stepped value lies within 2% of the ramp value or 0.05 fF, whichever is larger."""
    for name, value in (("ramp", ramp), ("stepped", stepped)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StepsError(f"the {name} capacitance {value!r} is not a number")
    return abs(stepped - ramp) <= bound(ramp)


def levels(results, pin, state, table, count):
    found = {result.i2: result.value for result in results
             if result.arc == pin and result.table == table and result.i1 == state}
    if sorted(found) != list(range(count)):
        raise StepsError(f"{pin} state {state}: {len(found)} of {count} node levels of {table} in the session")
    return [found[number] for number in range(count)]


def end_state_cause(nodes, ramped, stepped):
    """The internal nets that end an edge more than 20 mV apart under the two methods, or None."""
    apart = [(abs(one - two), node, one, two) for node, one, two in zip(nodes, ramped, stepped)
             if abs(one - two) > NODE_TOLERANCE]
    if not apart:
        return None
    apart.sort(reverse=True)
    return "end states differ: " + ", ".join(f"{node} {one:.3f} V after the ramp, {two:.3f} V after the steps"
                                             for _, node, one, two in apart[:3])


@dataclass
class Row:
    cell: str
    corner: str
    pin: str
    state: int
    state_text: str
    edge: str
    ramp: float
    stepped: float
    cause: str = None

    @property
    def difference(self):
        return self.stepped - self.ramp

    @property
    def passed(self):
        return agrees(self.ramp, self.stepped)

    def record(self):
        return dict(vars(self), difference=self.difference, bound=bound(self.ramp), passed=self.passed)


def ramp_values(results, pin):
    """The ramp method's capacitance of the pin by edge and state, from the delay session."""
    values = {edge: {} for edge in EDGES}
    for result in results:
        if result.arc == pin and result.table in ("rise_capacitance", "fall_capacitance"):
            values[result.table.split("_")[0]][result.i1] = result.value
    return values


def compare_cell(cell, corner, delay_results, steps_plan, steps_results):
    """A row for each pin, state and edge: the ramp method's value against the stepped one, with the end-state
    difference beside a miss where the session shows one."""
    if steps_plan.get("steps") is None or steps_plan.get("nodes") is None:
        raise StepsError(f"{cell.name} at {corner.name}: the stepped session's plan lacks its steps or nodes; plan "
                         "it again")
    count, nodes, vdd = steps_plan["steps"], steps_plan["nodes"], steps_plan["vdd"]
    by_block = {}
    for result in steps_results:
        if result.arc == "CREF":
            by_block.setdefault(result.i1, {})[result.table] = result.value
    if not by_block:
        raise StepsError(f"{cell.name} at {corner.name}: the stepped session has no known capacitor")
    try:
        for values in by_block.values():
            check_reference(values, steps_plan["reference_capacitance"])
    except ChargeError as error:
        raise StepsError(f"{cell.name} at {corner.name}, stepped session: {error}") from None
    rows = []
    for pin, states in cell.charge_states.items():
        ramp = ramp_values(delay_results, pin)
        for state, levels_of in enumerate(states):
            text = " ".join(f"{name}={level}" for name, level in levels_of.items()) or "alone"
            for edge in EDGES:
                if state not in ramp[edge]:
                    raise StepsError(f"{cell.name} at {corner.name}: the delay session has no {edge} capacitance of "
                                     f"{pin} in state {state}")
                stepped = stepped_capacitance(vdd, step_charges(steps_results, pin, state, edge, count), edge)
                row = Row(cell.name, corner.name, pin, state, text, edge, ramp[edge][state], stepped)
                if not row.passed:
                    ramped = levels(steps_results, pin, state, f"ramp_node_{edge}", len(nodes))
                    row.cause = end_state_cause(nodes, ramped, levels(steps_results, pin, state, f"node_{edge}",
                                                                      len(nodes)))
                rows.append(row)
    return rows


def missed_pins(rows):
    return sorted({row.pin for row in rows if not row.passed})


def row_text(row):
    verdict = "pass" if row.passed else "MISS"
    text = (f"{row.corner} {row.cell} {row.pin} [{row.state_text}] {row.edge}: ramp {row.ramp * 1e15:.4f} fF, "
            f"stepped {row.stepped * 1e15:.4f} fF, difference {row.difference * 1e15:+.4f} fF "
            f"({row.difference / row.ramp:+.2%}), bound {bound(row.ramp) * 1e15:.4f} fF, {verdict}")
    return text + (f"; {row.cause}" if row.cause else "")


# VERILOG-A MODELS

def check_table(name, table):
    """A Q(V) table that a model can be written from: at least two points, finite, V strictly rising."""
    if table is None:
        raise ModelError(f"{name}: no Q(V) table")
    try:
        volts, charge = table
        volts, charge = [float(value) for value in volts], [float(value) for value in charge]
    except (TypeError, ValueError):
        raise ModelError(f"{name}: the Q(V) table is not two lists of numbers") from None
    if len(volts) != len(charge):
        raise ModelError(f"{name}: the Q(V) table has {len(volts)} voltages and {len(charge)} charges")
    if len(volts) < 2:
        raise ModelError(f"{name}: the Q(V) table has {len(volts)} points, fewer than 2")
    bad = [number for number, value in enumerate(volts + charge) if not math.isfinite(value)]
    if bad:
        raise ModelError(f"{name}: the Q(V) table holds a value that is not finite, at entry {bad[0] % len(volts)}")
    for number, (low, high) in enumerate(zip(volts, volts[1:])):
        if not high > low:
            raise ModelError(f"{name}: the Q(V) table's voltage does not rise from point {number} ({low:g} V) to "
                             f"{number + 1} ({high:g} V)")
    return volts, charge


def segment(volts, charge, number):
    slope = (charge[number + 1] - charge[number]) / (volts[number + 1] - volts[number])
    return f"charge = {charge[number]:.9e} + {slope:.9e} * (x - {volts[number]:.9e});"


def table_branches(volts, charge, indent):
    """Piecewise-linear Q(V) as if/else branches, each end segment carried on beyond the table. A table of two
    points is one segment with no branch, since openvaf refuses a bare else."""
    if len(volts) == 2:
        return [indent + segment(volts, charge, 0)]
    lines = []
    last = len(volts) - 2
    for number in range(last + 1):
        if number == 0:
            lines.append(f"{indent}if (x < {volts[1]:.9e}) {segment(volts, charge, 0)}")
        elif number < last:
            lines.append(f"{indent}else if (x < {volts[number + 1]:.9e}) {segment(volts, charge, number)}")
        else:
            lines.append(f"{indent}else {segment(volts, charge, number)}")
    return lines


def model_text(module, tables):
    """Verilog-A of a pin's charge, Q(V) by edge; the parameter falling picks the fall table."""
    checked = {edge: check_table(f"{module} {edge}", tables.get(edge) if tables else None) for edge in EDGES}
    lines = ['`include "disciplines.vams"', "", f"module {module}(p, n);", "    inout p, n;", "    electrical p, n;",
             "    parameter integer falling = 0 from [0:1];", "    real x, charge;", "", "    analog begin",
             "        x = V(p, n);", "        if (falling == 0) begin"]
    lines += table_branches(*checked["rise"], " " * 12)
    lines += ["        end else begin"]
    lines += table_branches(*checked["fall"], " " * 12)
    lines += ["        end", "        I(p, n) <+ ddt(charge);", "    end", "endmodule", ""]
    return "\n".join(lines)


def model_folder(build, corner):
    return Path(build) / "va" / corner.name


def module_name(cell, pin):
    return f"{cell}_{pin}"


def openvaf_binary():
    path = shutil.which("openvaf")
    if not path:
        raise ModelError("openvaf is not on PATH, so no pin charge model can be compiled")
    return path


ANSI = re.compile(r"\x1b\[[0-9;]*m")


def compile_model(path):
    """The OSDI file beside a Verilog-A file, or ModelError with openvaf's message."""
    path = Path(path)
    target = path.with_suffix(".osdi")
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run([openvaf_binary(), path.name, "-o", target.name], cwd=path.parent, capture_output=True,
                              text=True, env=dict(os.environ, NO_COLOR="1"), timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"openvaf could not run on {path} ({error})") from None
    message = ANSI.sub("", (done.stderr + done.stdout)).strip()
    if done.returncode != 0:
        raise ModelError(f"openvaf refused {path} (status {done.returncode}): {message}")
    if not target.is_file():
        raise ModelError(f"openvaf wrote no {target.name} for {path}: {message}")
    return target


def write_models(build, corner, cell, tables):
    """The Verilog-A file of each pin, {pin: {edge: (volts, charge)}}, once every table has been checked."""
    texts = {pin: model_text(module_name(cell, pin), by_edge) for pin, by_edge in tables.items()}
    folder = model_folder(build, corner)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for pin, text in texts.items():
        paths[pin] = folder / f"{module_name(cell, pin)}.va"
        paths[pin].write_text(text)
    return paths


def remove_model(path):
    Path(path).unlink(missing_ok=True)
    Path(path).with_suffix(".osdi").unlink(missing_ok=True)


def worst_states(delay_results, pin):
    """The state that sets the pin's rise_capacitance and the one that sets its fall_capacitance."""
    ramp = ramp_values(delay_results, pin)
    return {edge: worst_over_states(ramp[edge])[1] for edge in EDGES}


def pin_tables(cell, delay_results, steps_plan, steps_results):
    """Each pin's Q(V) by edge, from the stepped session in the state that sets the library's value."""
    tables, states = {}, {}
    for pin in cell.charge_states:
        states[pin] = worst_states(delay_results, pin)
        tables[pin] = {edge: charge_table(steps_plan["vdd"], step_charges(steps_results, pin, states[pin][edge], edge,
                                                                         steps_plan["steps"]), edge)
                       for edge in EDGES}
    return tables, states


# PLAYBACK

def playback_folder(build, corner, name):
    return Path(build) / "runs" / corner.name / name / "charge_playback"


def playback_blocks(cell, corner, slew, states, pins):
    blocks = []
    for block in charge_blocks(cell, corner, slew):
        pin = block["pin"]
        if pin not in pins or block["state"] not in set(states[pin].values()):
            continue
        sources = {name: wave_text for name, wave_text in block["sources"].items() if name != "CREF"}
        for other in pins:
            for edge in EDGES:
                sources[f"{other}_{edge}"] = block["sources"][pin] if other == pin else wave([(0.0, 0.0)])
        blocks.append(dict(block, sources=sources,
                           meters={"netlist": f"meter_{pin.lower()}", "rise_model": f"meter_{pin.lower()}_rise",
                                   "fall_model": f"meter_{pin.lower()}_fall"}))
    return blocks


def expected_playback(blocks):
    return [[block["pin"], f"{source}_{edge}_{part}", block["state"], 0] for block in blocks
            for source in ("netlist", "rise_model", "fall_model") for edge in EDGES for part in ("ramp", "whole")]


def plan_playback(name, corner, build, models, states, kit="ihp-sg13g2", cache=None):
    """A deck that drives each pin's model and the transistor netlist with copies of the ramp method's ramps, in the
    states that set the pin's capacitance; models maps pin to its OSDI file."""
    cell = load_cell(name)
    build = Path(build).resolve()
    netlist = copy_cell(name, build, kit)
    order = cell_ports(cell, kit)
    slew = smallest_slew(cell, corner, kit)
    pins = sorted(models)
    blocks = playback_blocks(cell, corner, slew, states, pins)
    folder = playback_folder(build, corner, name)
    meters = [pin.lower() for pin in cell.inputs] + [f"{pin.lower()}_{edge}" for pin in pins for edge in EDGES]
    deck = environment().get_template("charge_playback.sp").render(
        cell=name, corner=corner.name, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        netlist=os.path.relpath(netlist, folder), inputs=cell.inputs, outputs=cell.outputs,
        ports=[port.lower() for port in order], side_load=f"{SIDE_LOAD:g}", step=step_text(STEP),
        meter_capacitance=f"{METER_CAPACITANCE:g}", meter_resistance=f"{METER_RESISTANCE:g}", meters=meters,
        models=[{"pin": pin, "module": module_name(name, pin), "osdi": str(Path(models[pin]).resolve())}
                for pin in pins],
        blocks=blocks)
    plan = dict(corner_plan(cell, corner), part="charge_playback", slew=slew, states=states,
                models={pin: str(Path(models[pin]).resolve()) for pin in pins}, expected=expected_playback(blocks),
                transients=len(blocks), seconds=len(blocks) * 2.0, cache=planned_cache(build, cache, folder))
    return write_folder(folder, deck, plan, kit)


@dataclass
class Playback:
    cell: str
    corner: str
    pin: str
    state: int
    edge: str
    part: str
    netlist: float
    model: float

    @property
    def difference(self):
        return self.model - self.netlist

    @property
    def judged(self):
        """Only the whole edge is judged. By the ramp's end a Q(V) model has delivered all its charge, while the
        netlist's internal inverters still draw a third to an eighth of theirs, so that row is reported alone."""
        return self.part == "whole"

    @property
    def passed(self):
        return not self.judged or abs(self.difference) <= PLAYBACK_BOUND * abs(self.netlist)

    def record(self):
        return dict(vars(self), difference=self.difference, judged=self.judged, passed=self.passed)


def playback_rows(cell, corner, plan, results):
    found = {(result.arc, result.table, result.i1): result.value for result in results}
    rows = []
    for pin, states in sorted(plan["states"].items()):
        for edge in EDGES:
            for part in ("whole", "ramp"):
                try:
                    netlist = found[(pin, f"netlist_{edge}_{part}", states[edge])]
                    model = found[(pin, f"{edge}_model_{edge}_{part}", states[edge])]
                except KeyError as missing:
                    raise StepsError(f"{cell} at {corner}: the playback session lacks {missing}") from None
                rows.append(Playback(cell, corner, pin, states[edge], edge, part, netlist, model))
    return rows


def playback_text(row):
    what = "over the whole edge" if row.part == "whole" else "by the ramp's end"
    return (f"{row.corner} {row.cell} {row.pin} {row.edge} {what}: netlist {row.netlist * 1e15:.4f} fC, model "
            f"{row.model * 1e15:.4f} fC, difference {row.difference / row.netlist:+.2%}, "
            f"{('pass' if row.passed else 'MISS') if row.judged else 'reported, not judged'}")


# THE COMMAND

def records_path(build, corner):
    return Path(build) / "charge" / f"{corner.name}.json"


def sessions_failed(run, folders, cache, jobs, out):
    """The folders whose sessions failed, each named; the others are in the cache."""
    try:
        run(folders, cache, jobs)
    except SessionError as error:
        if not hasattr(error, "failed"):
            raise
        out(f"jotchar charge: {error}")
        return {Path(folder) for folder in error.failed}
    return set()


def characterise_charge(corners, cells, build, cache=None, jobs=1, kit="ihp-sg13g2", out=print):
    """Stepped sessions beside each cell's delay session, the two methods compared, and the pin charge models written,
    compiled and played back; gives whether every session ran and everything agreed."""
    from .assemble import cached_session
    from .cli import run_folders
    from .plan import plan_delay
    delay, steps = {}, {}
    for corner in corners:
        for name in cells:
            delay[(corner.name, name)] = plan_delay(name, corner, build, kit, cache=cache)
            steps[(corner.name, name)] = plan_steps(name, corner, build, kit, cache=cache)
    failed = sessions_failed(run_folders, list(delay.values()) + list(steps.values()), cache, jobs, out)

    passed = not failed
    records = {corner.name: {"comparison": [], "playback": [], "models": [], "left_out": [], "failed": []}
               for corner in corners}
    pending = {}
    for corner in corners:
        for name in cells:
            broken = [str(folder) for folder in (delay[(corner.name, name)], steps[(corner.name, name)])
                      if folder in failed]
            if broken:
                records[corner.name]["failed"] += broken
                out(f"{corner.name} {name}: not compared, since its session failed ({', '.join(broken)})")
                continue
            cell = load_cell(name)
            _, delay_data = cached_session(delay[(corner.name, name)], cache)
            steps_plan, steps_data = cached_session(steps[(corner.name, name)], cache)
            rows = compare_cell(cell, corner, delay_data["results"], steps_plan, steps_data["results"])
            records[corner.name]["comparison"] += [row.record() for row in rows]
            for row in rows:
                out(row_text(row))
            for pin in missed_pins(rows):
                passed = False
                out(f"{corner.name} {name} {pin}: capacitance left out of the library, the two methods disagree")
            tables, states = pin_tables(cell, delay_data["results"], steps_plan, steps_data["results"])
            pending[(corner.name, name)] = (corner, tables, states)

    # every table is checked before any model is written, and every model compiled before any playback
    for key, (_, tables, _) in pending.items():
        for pin, by_edge in tables.items():
            model_text(module_name(key[1], pin), by_edge)
    compiled = {}
    for key, (corner, tables, _) in pending.items():
        paths = write_models(build, corner, key[1], tables)
        compiled[key] = {pin: compile_model(path) for pin, path in paths.items()}
    playback = {key: plan_playback(key[1], corner, build, compiled[key], pending[key][2], kit, cache)
                for key, (corner, _, _) in pending.items()}
    broken = sessions_failed(run_folders, list(playback.values()), cache, jobs, out) if playback else set()
    passed &= not broken
    for key, folder in playback.items():
        if folder in broken:
            records[key[0]]["failed"].append(str(folder))
            for osdi in compiled[key].values():
                remove_model(osdi.with_suffix(".va"))
                records[key[0]]["left_out"].append(str(osdi.with_suffix(".va")))
            out(f"{key[0]} {key[1]}: its models are not written, since their playback failed")
            continue
        plan, data = cached_session(folder, cache)
        rows = playback_rows(key[1], key[0], plan, data["results"])
        records[key[0]]["playback"] += [row.record() for row in rows]
        for row in rows:
            out(playback_text(row))
        for pin, osdi in compiled[key].items():
            source = osdi.with_suffix(".va")
            if all(row.passed for row in rows if row.pin == pin):
                records[key[0]]["models"].append(str(source))
                continue
            passed = False
            remove_model(source)
            records[key[0]]["left_out"].append(str(source))
            out(f"{key[0]} {key[1]} {pin}: model {source} missed its playback and is not written")
    for corner in corners:
        path = records_path(build, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(dict(records[corner.name], steps=STEPS), indent=1) + "\n")
        out(f"records of {corner.name}: {path}")
    return passed


# STEP COUNT

CONVERGENCE_COUNTS = (6, 12, 24, 48)
CONVERGENCE_BOUND = 0.01  # of the edge's total, for the largest difference of Q(V) from the finest count's


def interpolate(volts, charge, value):
    for number in range(len(volts) - 1):
        if volts[number] <= value <= volts[number + 1]:
            share = (value - volts[number]) / (volts[number + 1] - volts[number])
            return charge[number] + share * (charge[number + 1] - charge[number])
    raise StepsError(f"{value:g} V lies outside the Q(V) table ({volts[0]:g} V to {volts[-1]:g} V)")


def curve_difference(coarse, fine):
    """The largest difference of a coarse Q(V), piecewise linear as a model plays it, from the finest one at the
    finest one's voltages, as a share of the finest one's total."""
    volts, charge = fine
    total = charge[-1] - charge[0]
    return max(abs(interpolate(*coarse, value) - one) for value, one in zip(volts, charge)) / abs(total)


def convergence_rows(tables, vdd):
    """{count: {edge: (volts, charge)}} as rows of count, edge, whole-edge capacitance, peak C(V) and the curve's
    difference from the finest count's."""
    finest = max(tables)
    rows = []
    for count in sorted(tables):
        for edge in EDGES:
            volts, charge = tables[count][edge]
            peak = max((high - low) / (volts[number + 1] - volts[number])
                       for number, (low, high) in enumerate(zip(charge, charge[1:])))
            rows.append({"steps": count, "edge": edge, "capacitance": table_capacitance(volts, charge),
                         "peak": peak, "difference": curve_difference((volts, charge), tables[finest][edge])})
    return rows


def chosen_count(rows):
    """The fewest steps whose Q(V) lies within 1% of the finest count's on both edges."""
    good = [count for count in sorted({row["steps"] for row in rows})
            if all(row["difference"] < CONVERGENCE_BOUND for row in rows if row["steps"] == count)]
    return good[0]


def step_convergence(corner, build, cache=None, jobs=1, kit="ihp-sg13g2", counts=CONVERGENCE_COUNTS,
                     name="sg13g2_dfrbp_1", pin="CLK", state=0, out=print):
    """The step-count run: one pin and state stepped at each count, and Q(V) compared with the finest count's."""
    from .assemble import cached_session
    from .cli import run_folders
    folders = {count: plan_steps(name, corner, build, kit, count, cache, tag=f"charge_steps_n{count}", pins=[pin],
                                 states=[state])
               for count in counts}
    run_folders(list(folders.values()), cache, jobs)
    tables, times = {}, {}
    for count, folder in folders.items():
        plan, data = cached_session(folder, cache)
        tables[count] = {edge: charge_table(plan["vdd"], step_charges(data["results"], pin, state, edge, count), edge)
                         for edge in EDGES}
        times[count] = data["seconds"]
    rows = convergence_rows(tables, corner.vdd)
    for row in rows:
        out(f"{corner.name} {name} {pin} state {state} N={row['steps']} {row['edge']}: whole edge "
            f"{row['capacitance'] * 1e15:.4f} fF, peak C(V) {row['peak'] * 1e15:.3f} fF, Q(V) off N={max(counts)} by "
            f"{row['difference']:.3%} of the total; session {times[row['steps']]:.1f} s")
    out(f"fewest steps within {CONVERGENCE_BOUND:.0%}: {chosen_count(rows)} (the code's count is {STEPS})")
    return rows, times
