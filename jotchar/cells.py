import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
OUTPUT_SENSES = ("follows", "inverts")
STORAGE_GROUPS = {"ff": ("state", "clocked_on", "next_state"), "latch": ("state", "enable", "data_in"),
                  "statetable": ("inputs", "state", "table", "enable", "data_in")}
CLOCK_GATE_PINS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")
CLEAR_PRESET_LEVELS = ("L", "H", "N", "T", "X")  # Liberty's values of clear_preset_var1 and clear_preset_var2
# Delay sections of a description, and the keys each must have
DELAY_SECTIONS = {"clock_to_output": ("related_pin", "data", "outputs"), "enable_to_output": ("related_pin", "data", "outputs"),
                  "gate_to_output": ("related_pin", "enable", "outputs"),
                  "data_to_output": ("related_pin", "outputs"), "clear_to_output": ("related_pin", "outputs", "sides"),
                  "preset_to_output": ("related_pin", "outputs", "sides")}
ASYNCHRONOUS_SECTIONS = {"clear_to_output": "clear", "preset_to_output": "preset"}  # the arcs' kind and pin
CONDITION_KEYS = ("when", "sdf_cond", "data", "held", "sides")  # of each clock_to_output.when entry
SDF_TOKEN = re.compile(r"\s*(?:(?P<constant>1'b[01])|(?P<name>[A-Za-z_]\w*)|(?P<operator>==|!=|&&|\|\||[!~&|()]))")
CLEAR_ROLES = {"clear": ("clear", "positive_unate", ("fall",)), "preset": ("preset", "negative_unate", ("rise",))}


NEXTSTATE_TYPES = ("data", "preset", "clear", "load", "scan_in", "scan_enable")  # Liberty's words
FUNCTION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<constant>[01])\b|(?P<operator>[!'*&+|^()]))")


class CellError(Exception):
    pass


def function_names(text):
    """The names that a Liberty function string reads, once it parses: ' and ! invert, ^ is exclusive or, * & and
    a space are and, + and | are or, in that order of binding, with parentheses and the constants 0 and 1."""
    return parse_function(text)[0]


def function_value(text, levels):
    """The value, 0 or 1, of a Liberty function string with each name at its level in levels."""
    names, value = parse_function(text, levels)
    missing = sorted(set(names) - set(levels))
    if missing:
        raise CellError(f"function {text!r} reads {', '.join(missing)}, which has no level")
    return value


def parse_function(text, levels=None):
    """The names that a function string reads and, where levels gives each a level, its value."""
    levels = levels or {}
    tokens, position, text = [], 0, str(text)
    while position < len(text):
        if not text[position:].strip():
            break
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise CellError(f"function {text!r} has {text[position:].strip()[:1]!r} where a name or an operator "
                            "belongs")
        tokens.append(next((kind, value) for kind, value in match.groupdict().items() if value is not None))
        position = match.end()
    names = []
    place = [0]

    def peek():
        return tokens[place[0]] if place[0] < len(tokens) else (None, None)

    def take():
        place[0] += 1
        return tokens[place[0] - 1]

    def either():
        value = both()
        while peek()[1] in ("+", "|"):
            take()
            value = both() | value
        return value

    def both():
        value = exclusive()
        while peek()[1] in ("*", "&") or peek()[0] in ("name", "constant") or peek()[1] in ("!", "("):
            if peek()[1] in ("*", "&"):
                take()
            value = exclusive() & value
        return value

    def exclusive():
        value = single()
        while peek()[1] == "^":
            take()
            value ^= single()
        return value

    def single():
        if place[0] == len(tokens):
            raise CellError(f"function {text!r} ends where a name, a constant or '(' belongs")
        kind, token = take()
        if token == "!":
            return 1 - single()
        if kind == "name":
            names.append(token)
            value = int(levels.get(token, 0))
        elif token == "(":
            value = either()
            if peek()[1] != ")":
                raise CellError(f"function {text!r} leaves a parenthesis open")
            take()
        elif kind == "constant":
            value = int(token)
        else:
            raise CellError(f"function {text!r} has {token!r} where a name, a constant or '(' belongs")
        while peek()[1] == "'":
            take()
            value = 1 - value
        return value

    if not tokens:
        raise CellError("function is empty")
    value = either()
    if place[0] != len(tokens):
        raise CellError(f"function {text!r} has {tokens[place[0]][1]!r} where the expression should end")
    return names, value


@dataclass
class Cell:
    name: str
    storage: str
    delay_template: str
    pins: dict
    ff: dict
    clock_to_output: dict
    charge_states: dict
    verify_delay: list
    constraint: dict = field(default_factory=dict)
    source: Path = field(default=None)
    latch: dict = field(default_factory=dict)
    delay: dict = field(default_factory=dict)  # the delay sections other than clock_to_output, by name
    statetable: dict = field(default_factory=dict)
    clock_gating: str = None  # clock_gating_integrated_cell
    idle: dict = field(default_factory=dict)  # levels of the pins that no stimulus moves, 0 where not named
    non_seq: dict = field(default_factory=dict)

    @property
    def storage_group(self):
        return getattr(self, self.storage)

    @property
    def clock_pin(self):
        """The pin whose edge stores: the flip-flop's clock, or the enable of a latch or of a clock gate's latch."""
        if self.storage in ("latch", "statetable"):
            return enable_pin(self.storage_group["enable"])[0]
        return pin_of(self.ff["clocked_on"])

    @property
    def clear_pin(self):
        group = self.storage_group
        return pin_of(group["clear"]) if "clear" in group else None

    @property
    def preset_pin(self):
        group = self.storage_group
        return pin_of(group["preset"]) if "preset" in group else None

    @property
    def constraint_pins(self):
        """The data pins that carry setup and hold tables, in description order."""
        data = self.constraint.get("data")
        return [] if data is None else [data] if isinstance(data, str) else list(data)

    def constraint_sides(self, pin):
        """The side states of a constraint pin's searches, each the levels of other pins; one empty state where the
        description names none."""
        if pin == self.non_seq.get("data"):
            return list(self.non_seq.get("sides", [{}]))
        return list(self.constraint.get("sides", {}).get(pin, [{}]))

    def stored_sense(self, pin, side):
        """1 where the stored value follows the pin in the side state, 0 where it is the pin's inverse."""
        group = self.storage_group
        function = group.get("next_state") if self.storage == "ff" else group.get("data_in")
        stored = [name for name in function_names(function) if name in group.get("state", [])]
        if stored:
            raise CellError(f"{self.name}: the next state {function!r} reads the stored value "
                            f"{', '.join(sorted(set(stored)))}, so no side state of {pin} fixes what is stored")
        levels = {name: int(self.idle.get(name, 0)) for name in self.inputs} | dict(side)
        low, high = (function_value(function, levels | {pin: level}) for level in (0, 1))
        if low == high:
            raise CellError(f"{self.name}: in the side state {side}, {pin} does not move the stored value")
        return high

    @property
    def clear_sides(self):
        """The side states tried on each clear arc, as (storage pin level, data pin level); a table holds the slowest."""
        return self.asynchronous_sides("clear_to_output")

    @property
    def preset_sides(self):
        return self.asynchronous_sides("preset_to_output")

    def asynchronous_sides(self, section):
        data = self.clock_to_output.get("data") if self.storage == "ff" else self.latch.get("data_in")
        sides = self.delay.get(section, {}).get("sides", [])
        return [(int(side[self.clock_pin]), int(side[data])) for side in sides]

    @property
    def conditions(self):
        """The clock_to_output.when entries, each a state in which a data pin alone moves the stored value."""
        return list(self.clock_to_output.get("when", []))

    def rest_levels(self):
        """Each input's level, 0 or 1, where no stimulus moves it."""
        return {name: int(self.idle.get(name, 0)) for name in self.inputs}

    @property
    def sections(self):
        found = {"clock_to_output": self.clock_to_output} if self.clock_to_output else {}
        return found | self.delay

    @property
    def inputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "input"]

    @property
    def outputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "output"]

    @property
    def internal(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "internal"]


@dataclass(frozen=True)
class DelayArc:
    kind: str  # clock, enable, gated, through, clear or preset
    related_pin: str
    output: str
    timing_type: str
    timing_sense: str
    senses: tuple  # the output edges measured, in stimulus order
    condition: int = None  # the clock_to_output.when entry that the arc holds under
    when: str = None
    sdf_cond: str = None
    over: tuple = ()  # the conditional arcs whose largest value an arc without a condition holds; it has no runs

    @property
    def name(self):
        base = f"{self.related_pin}:{self.output}"
        return base if self.condition is None else f"{base}:when{self.condition}"

    @property
    def tables(self):
        kinds = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
        return tuple(table for sense in ("rise", "fall") if sense in self.senses for table in kinds[sense])


def parse_pin(expression, what="pin expression"):
    """The pin of an expression that is a pin or its inverse, and True when it is not inverted."""
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", str(expression))
    if not match:
        raise CellError(f"{what} {expression!r} is not a pin or its inverse")
    return match[2], not match[1]


def pin_of(expression):
    return parse_pin(expression)[0]


def enable_pin(enable):
    """The pin of a latch enable, and True when the latch is open while that pin is high."""
    return parse_pin(enable, "latch enable")


def enable_timing_type(enable):
    """The timing_type of a latch's enable arc to its output: the edge that opens the latch."""
    _, open_high = enable_pin(enable)
    return "rising_edge" if open_high else "falling_edge"


def closing_edge(cell):
    """The edge of the storage pin that stores: the flip-flop's active clock edge, or the edge that closes the latch
    (a clock gate's latch closes as its clock rises)."""
    if cell.storage in ("latch", "statetable"):
        _, open_high = enable_pin(cell.storage_group["enable"])
        return "falling" if open_high else "rising"
    _, rising = parse_pin(cell.ff["clocked_on"], "clocked_on")
    return "rising" if rising else "falling"


def delay_arcs(cell):
    """Every delay arc of the cell, in description order."""
    arcs = []
    for section, spec in cell.sections.items():
        for output, role in spec["outputs"].items():
            if section == "clock_to_output":
                senses = ("rise", "fall") if role == "follows" else ("fall", "rise")
                conditional = tuple(DelayArc("clock", spec["related_pin"], output, spec["timing_type"],
                                             spec["timing_sense"], senses, number, entry["when"], entry["sdf_cond"])
                                    for number, entry in enumerate(cell.conditions))
                arcs += conditional
                arcs.append(DelayArc("clock", spec["related_pin"], output, spec["timing_type"], spec["timing_sense"],
                                     senses, over=conditional))
            elif section == "enable_to_output":
                arcs.append(DelayArc("enable", spec["related_pin"], output, enable_timing_type(cell.latch["enable"]),
                                     "non_unate", ("rise", "fall") if role == "follows" else ("fall", "rise")))
            elif section == "gate_to_output":
                # the clock passes to the gated clock while the enable is held
                arcs.append(DelayArc("gated", spec["related_pin"], output, "combinational",
                                     "positive_unate" if role == "follows" else "negative_unate",
                                     ("rise", "fall") if role == "follows" else ("fall", "rise")))
            elif section == "data_to_output":
                arcs.append(DelayArc("through", spec["related_pin"], output, "combinational",
                                     "positive_unate" if role == "follows" else "negative_unate",
                                     ("rise", "fall") if role == "follows" else ("fall", "rise")))
            else:
                timing_type, sense, senses = CLEAR_ROLES[role]
                arcs.append(DelayArc(ASYNCHRONOUS_SECTIONS[section], spec["related_pin"], output, timing_type, sense,
                                     senses))
    return arcs


def arc_sides(cell, arc):
    """The side states of an arc's transients, a table holding the slowest: (storage pin level, data pin level) of
    a clear or preset arc, the levels of the held and side pins of a conditional clock arc, and None for an arc run
    once."""
    if arc.kind == "clear":
        return cell.clear_sides
    if arc.kind == "preset":
        return cell.preset_sides
    if arc.condition is not None:
        entry = cell.conditions[arc.condition]
        return [dict(entry["held"]) | dict(side) for side in entry["sides"]]
    return [None]


def described_cells(folder=None):
    return sorted(path.stem for path in Path(folder or CELLS).glob("*.toml"))


def load_cell(name, folder=None):
    folder = folder or CELLS
    if not name or not name.strip() or "/" in name:
        raise CellError(f"cell name {name!r} is not a name; described cells: {', '.join(described_cells(folder))}")
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise CellError(f"no cell description {path} for cell {name!r}; described cells: "
                        f"{', '.join(described_cells(folder))}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None
    if "constraint" in data.get("verify", {}):
        raise CellError(f"{path}: [verify] constraint points are generated from each table's written index; "
                        "remove them from the description")
    if "split" in data.get("constraint", {}):
        raise CellError(f"{path}: constraint.split is gone, since each table gains values by the index rule; "
                        "remove it from the description")
    try:
        cell = Cell(data["cell"], data["storage"], data["delay_template"], data["pins"], data.get("ff", {}),
                    data.get("clock_to_output", {}), data["charge"]["states"], data["verify"]["delay"],
                    data.get("constraint", {}), path, data.get("latch", {}),
                    {name: data[name] for name in DELAY_SECTIONS if name != "clock_to_output" and name in data},
                    data.get("statetable", {}), data.get("clock_gating_integrated_cell"), data.get("idle", {}),
                    data.get("non_seq", {}))
    except KeyError as missing:
        raise CellError(f"{path}: missing {missing}") from None
    check_cell(cell)
    return cell


def check_functions(cell, where):
    """Every output has a function, which parses and reads only the cell's input pins and storage variables, and
    nextstate_type is one of Liberty's words."""
    group = getattr(cell, cell.storage, {}) or {}
    storage = [name for name in group.get("state", []) if isinstance(name, str)]
    for name, pin in cell.pins.items():
        if pin["direction"] == "output" and "function" not in pin and "state_function" not in pin:
            raise CellError(f"{where}: output pin {name} has no function or state_function")
        if "state_function" in pin:
            try:
                names = function_names(pin["state_function"])
            except CellError as error:
                raise CellError(f"{where}: pin {name} state_function {error}") from None
            strange = [one for one in names if one not in cell.inputs + cell.internal]
            if strange:
                raise CellError(f"{where}: pin {name} state_function {pin['state_function']!r} reads "
                                f"{', '.join(strange)}, which is neither an input pin nor an internal pin")
        if "nextstate_type" in pin and pin["nextstate_type"] not in NEXTSTATE_TYPES:
            raise CellError(f"{where}: pin {name} nextstate_type {pin['nextstate_type']!r} is none of "
                            f"{', '.join(NEXTSTATE_TYPES)}")
        if "function" in pin:
            try:
                names = function_names(pin["function"])
            except CellError as error:
                raise CellError(f"{where}: pin {name} {error}") from None
            strange = [one for one in names if one not in cell.inputs + storage]
            if strange:
                raise CellError(f"{where}: pin {name} function {pin['function']!r} reads {', '.join(strange)}, which "
                                f"is neither an input pin ({', '.join(cell.inputs)}) nor a storage variable "
                                f"({', '.join(storage)})")


STATETABLE_ROW = re.compile(r"^\s*([LH-](?:\s+[LH-])*)\s*:\s*([LH-](?:\s+[LH-])*)\s*:\s*([LHN-](?:\s+[LHN-])*)\s*$")


def check_statetable(cell, where):
    """The inputs are input pins, the state variables are internal pins, and every row of the table has a level of
    each input, of each state variable, and a next state."""
    group = cell.statetable
    if not isinstance(group["inputs"], list) or not all(name in cell.inputs for name in group["inputs"]):
        raise CellError(f"{where}: [statetable] inputs {group['inputs']!r} must be input pins of the cell")
    if not isinstance(group["state"], list) or not group["state"] or not all(name in cell.internal for name in group["state"]):
        raise CellError(f"{where}: [statetable] state {group['state']!r} must be internal pins of the cell")
    if not isinstance(group["table"], list) or not group["table"]:
        raise CellError(f"{where}: [statetable] table must be a list of rows")
    for row in group["table"]:
        match = STATETABLE_ROW.match(str(row))
        if not match or len(match[1].split()) != len(group["inputs"]) or len(match[2].split()) != len(group["state"]) \
                or len(match[3].split()) != len(group["state"]):
            raise CellError(f"{where}: statetable row {row!r} is not {len(group['inputs'])} input levels : "
                            f"{len(group['state'])} state levels : {len(group['state'])} next states")


def check_cell(cell):
    where = cell.source or cell.name
    if cell.name != (cell.source.stem if cell.source else cell.name):
        raise CellError(f"{where}: cell {cell.name} is described in a file of another name")
    for name, pin in cell.pins.items():
        if pin.get("direction") not in ("input", "output", "internal"):
            raise CellError(f"{where}: pin {name} direction {pin.get('direction')!r} is none of 'input', 'output' "
                            "and 'internal'")
        if pin["direction"] == "internal" and pin.get("internal_node") != name:
            raise CellError(f"{where}: internal pin {name} needs internal_node = {name!r}")
        for key in CLOCK_GATE_PINS:
            if key in pin and pin[key] is not True:
                raise CellError(f"{where}: pin {name} {key} must be true where it is given")
    if cell.clock_gating is not None and (cell.storage != "statetable" or cell.clock_gating != "latch_posedge"):
        raise CellError(f"{where}: clock_gating_integrated_cell {cell.clock_gating!r} is only known as "
                        "'latch_posedge', on a statetable cell")
    if cell.storage not in STORAGE_GROUPS:
        raise CellError(f"{where}: storage {cell.storage!r} is not one of {', '.join(STORAGE_GROUPS)}")
    group = getattr(cell, cell.storage)
    if not group:
        raise CellError(f"{where}: storage {cell.storage!r} needs a [{cell.storage}] group, and it is missing")
    missing = [key for key in STORAGE_GROUPS[cell.storage] if key not in group]
    if missing:
        raise CellError(f"{where}: the [{cell.storage}] group lacks {', '.join(missing)}")
    if cell.storage == "statetable":
        check_statetable(cell, where)
    elif (not isinstance(group["state"], list) or len(group["state"]) != 2
            or not all(isinstance(name, str) and re.fullmatch(r"[A-Za-z_]\w*", name) for name in group["state"])):
        raise CellError(f"{where}: [{cell.storage}] state must be a list of the two state variables' names, "
                        f"not {group['state']!r}")
    for key in ("clocked_on", "next_state", "clear", "preset", "enable", "data_in"):
        if key in group:
            # Liberty lets the next state read the stored one (a toggle or JK flip-flop)
            allowed = cell.inputs + (group["state"] if key == "next_state" else [])
            try:
                names = function_names(group[key])
            except CellError as error:
                raise CellError(f"{where}: [{cell.storage}] {key} {error}") from None
            strange = [name for name in names if name not in allowed]
            if not names or strange:
                raise CellError(f"{where}: [{cell.storage}] {key} = {group[key]!r} names {', '.join(strange) or 'no pin'}, "
                                f"not an input pin of the cell ({', '.join(cell.inputs)})")
    for key in ("clear_preset_var1", "clear_preset_var2"):
        if key in group and (group[key] not in CLEAR_PRESET_LEVELS or "clear" not in group or "preset" not in group):
            raise CellError(f"{where}: [{cell.storage}] {key} = {group[key]!r} must be one of "
                            f"{', '.join(CLEAR_PRESET_LEVELS)}, on a group with both clear and preset")
    if cell.storage in ("latch", "statetable"):
        try:
            enable_timing_type(cell.storage_group["enable"])
        except CellError as error:
            raise CellError(f"{where}: {error}") from None
    check_functions(cell, where)
    if cell.storage == "ff" and not cell.clock_to_output:
        raise CellError(f"{where}: a flip-flop needs a [clock_to_output] section")
    if cell.storage == "latch" and "enable_to_output" not in cell.delay:
        raise CellError(f"{where}: a latch needs an [enable_to_output] section")
    if cell.storage == "statetable" and "gate_to_output" not in cell.delay:
        raise CellError(f"{where}: a clock gate needs a [gate_to_output] section")
    if "gate_to_output" in cell.delay and cell.delay["gate_to_output"]["related_pin"] != cell.clock_pin:
        raise CellError(f"{where}: gate_to_output.related_pin is not the clock {cell.clock_pin}")
    for section, spec in cell.sections.items():
        if section not in DELAY_SECTIONS:
            raise CellError(f"{where}: unknown delay section [{section}]")
        missing = [key for key in DELAY_SECTIONS[section] if key not in spec]
        if missing:
            raise CellError(f"{where}: [{section}] lacks {', '.join(missing)}")
        for key in ("related_pin", "data", "clear", "enable"):
            if key in spec and spec[key] not in cell.inputs:
                raise CellError(f"{where}: {section}.{key} names no input pin")
        roles = tuple(CLEAR_ROLES) if section in ASYNCHRONOUS_SECTIONS else OUTPUT_SENSES
        if not spec["outputs"]:
            raise CellError(f"{where}: [{section}] names no output")
        for output, role in spec["outputs"].items():
            if output not in cell.outputs or role not in roles:
                raise CellError(f"{where}: {section} output {output} = {role!r} is not an output and one of {roles}")
    if "enable_to_output" in cell.delay and cell.delay["enable_to_output"]["related_pin"] != cell.clock_pin:
        raise CellError(f"{where}: enable_to_output.related_pin is not the latch enable's pin {cell.clock_pin}")
    for section, key in ASYNCHRONOUS_SECTIONS.items():
        if section not in cell.delay:
            continue
        spec = cell.delay[section]
        pin = cell.clear_pin if key == "clear" else cell.preset_pin
        if spec["related_pin"] != pin:
            raise CellError(f"{where}: {section}.related_pin is not the pin of [{cell.storage}] {key}")
        data = cell.clock_to_output.get("data") if cell.storage == "ff" else cell.latch["data_in"]
        sides = spec.get("sides")
        if not isinstance(sides, list) or not sides or any(
                not isinstance(side, dict) or sorted(side) != sorted([cell.clock_pin, data])
                or any(value not in (0, 1) for value in side.values()) for side in sides):
            raise CellError(f"{where}: {section}.sides must list side states that set {cell.clock_pin} and "
                            f"{data} to 0 or 1")
    check_asynchronous(cell, where)
    if cell.conditions or "when" in cell.clock_to_output:
        check_conditions(cell, where)
    for pin, states in cell.charge_states.items():
        if pin not in cell.inputs:
            raise CellError(f"{where}: charge states for {pin}, which is not an input")
        others = sorted(set(cell.inputs) - {pin})
        for state in states:
            if sorted(state) != others or any(value not in (0, 1) for value in state.values()):
                raise CellError(f"{where}: charge state {state} of {pin} must set each of {others} to 0 or 1")
    for name, level in cell.idle.items():
        if name not in cell.inputs or level not in (0, 1):
            raise CellError(f"{where}: idle {name} = {level!r} must set an input pin to 0 or 1")
    if cell.non_seq:
        check_non_seq(cell, where)
    if cell.constraint:
        data = cell.constraint.get("data")
        if not cell.constraint_pins or not all(isinstance(pin, str) and pin in cell.inputs for pin in cell.constraint_pins) \
                or len(set(cell.constraint_pins)) != len(cell.constraint_pins):
            raise CellError(f"{where}: constraint.data {data!r} must name an input pin, or a list of distinct ones")
        if cell.constraint.get("related_pin") not in cell.inputs:
            raise CellError(f"{where}: constraint.related_pin names no input pin")
        sides = cell.constraint.get("sides", {})
        if not isinstance(sides, dict) or sorted(set(sides) - set(cell.constraint_pins)):
            raise CellError(f"{where}: constraint.sides must be a table of the constraint pins' side states")
        for pin in cell.constraint_pins:
            check_sides(cell, where, f"constraint.sides.{pin}", cell.constraint_sides(pin), pin,
                        {pin, cell.constraint["related_pin"], cell.clear_pin, cell.preset_pin})
            stored = [name for name in function_names(cell.ff.get("next_state", "0")) if name in cell.ff.get("state", [])]
            if cell.storage == "ff" and not stored:
                for side in cell.constraint_sides(pin):
                    try:
                        cell.stored_sense(pin, side)
                    except CellError as error:
                        raise CellError(f"{where}: {error}") from None
        if cell.constraint["related_pin"] != cell.clock_pin:
            raise CellError(f"{where}: constraint.related_pin is not the storage pin {cell.clock_pin}")
        edge = closing_edge(cell)
        for timing_type, table in cell.constraint.get("arcs", []):
            if timing_type not in (f"setup_{edge}", f"hold_{edge}") or table not in ("rise_constraint", "fall_constraint"):
                raise CellError(f"{where}: constraint arc {timing_type} {table} is not a setup or hold to the {edge} "
                                f"edge of {cell.clock_pin}, which stores")
        for key in ("added", "fitted"):
            values = cell.constraint.get(key, [])
            if not isinstance(values, list) or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                                       and value > 0 for value in values):
                raise CellError(f"{where}: constraint.{key} must be a list of positive slews in ns")
    for point in cell.verify_delay:
        if len(point) != 2 or not all(isinstance(value, (int, float)) and value > 0 for value in point):
            raise CellError(f"{where}: verify point {point} is not a positive slew and load")


def check_sides(cell, where, key, sides, pin, moved):
    """Side states set pins other than those the trial moves, each to 0 or 1."""
    if not isinstance(sides, list) or not sides:
        raise CellError(f"{where}: {key} must be a list of side states")
    for side in sides:
        if not isinstance(side, dict) or any(name not in cell.inputs or name in moved or value not in (0, 1)
                                             for name, value in side.items()):
            raise CellError(f"{where}: {key} side state {side!r} must set input pins other than "
                            f"{', '.join(sorted(name for name in moved if name))} to 0 or 1")


def check_non_seq(cell, where):
    """The non-sequential checks: the preset pin searched against the clear pin, both asserted before."""
    spec = cell.non_seq
    missing = [key for key in ("data", "related_pin", "arcs", "sides") if key not in spec]
    if missing:
        raise CellError(f"{where}: [non_seq] lacks {', '.join(missing)}")
    if cell.storage != "ff" or spec["data"] != cell.preset_pin or spec["related_pin"] != cell.clear_pin:
        raise CellError(f"{where}: [non_seq] searches the preset pin {cell.preset_pin} against the clear pin "
                        f"{cell.clear_pin} of a flip-flop with both")
    for arc in spec["arcs"]:
        if list(arc) not in (["non_seq_setup_rising", "rise_constraint"], ["non_seq_hold_rising", "rise_constraint"]):
            raise CellError(f"{where}: [non_seq] arc {arc} is not non_seq_setup_rising or non_seq_hold_rising "
                            "rise_constraint")
    check_sides(cell, where, "non_seq.sides", spec["sides"], spec["data"], {spec["data"], spec["related_pin"]})


def check_asynchronous(cell, where):
    """The stimuli release the clear pin at the start of every transient and leave the preset pin at rest, so both
    must be active low and the preset pin must rest high."""
    group = cell.storage_group
    for key in ("clear", "preset"):
        if key in group and cell.sections:
            pin, active_high = parse_pin(group[key], f"[{cell.storage}] {key}")
            if active_high:
                raise CellError(f"{where}: [{cell.storage}] {key} {group[key]!r} is active high, and the delay "
                                f"stimuli drive an active-low {key} pin alone")
    preset = cell.preset_pin
    if preset and cell.sections and cell.idle.get(preset) != 1:
        raise CellError(f"{where}: the preset pin {preset} must rest high, so that it does not hold the cell set "
                        f"in every other arc; add {preset} = 1 to [idle]")


def check_conditions(cell, where):
    """Each clock_to_output.when entry moves an input data pin, holds and sides the other pins that no stimulus
    drives, and is the one entry whose when holds in each of its transients; in each the stored value follows
    the moved pin."""
    entries = cell.clock_to_output.get("when")
    if cell.storage != "ff" or not isinstance(entries, list) or not entries \
            or not all(isinstance(entry, dict) for entry in entries):
        raise CellError(f"{where}: clock_to_output.when must be a list of tables ([[clock_to_output.when]]) "
                        "on a flip-flop")
    driven = {cell.clock_pin, cell.clear_pin, cell.preset_pin} - {None}
    states = []
    for number, entry in enumerate(entries):
        key = f"clock_to_output.when entry {number}"
        missing = [name for name in CONDITION_KEYS if name not in entry]
        strange = sorted(set(entry) - set(CONDITION_KEYS))
        if missing or strange:
            raise CellError(f"{where}: {key} " + (f"lacks {', '.join(missing)}" if missing else
                                                  f"has unknown keys {', '.join(strange)}"))
        for name in ("when", "sdf_cond"):
            if not isinstance(entry[name], str) or not entry[name].strip():
                raise CellError(f"{where}: {key} {name} must be a non-empty string, not {entry[name]!r}")
        data = entry["data"]
        if data not in cell.inputs or data in driven:
            raise CellError(f"{where}: {key} data {data!r} must be an input pin other than "
                            f"{', '.join(sorted(driven))}")
        moved = driven | {data}
        held = entry["held"]
        if not isinstance(held, dict):
            raise CellError(f"{where}: {key} held must be a table of pin levels, not {held!r}")
        check_sides(cell, where, f"{key} held", [held] if held else [{}], data, moved)
        check_sides(cell, where, f"{key} sides", entry["sides"], data, moved)
        for side in entry["sides"]:
            if set(side) & set(held):
                raise CellError(f"{where}: {key} side state {side} sets a pin that held sets")
        try:
            names = function_names(entry["when"])
        except CellError as error:
            raise CellError(f"{where}: {key} when {error}") from None
        if not names or any(name not in cell.inputs for name in names):
            raise CellError(f"{where}: {key} when {entry['when']!r} must read input pins of the cell")
        check_sdf_condition(cell, where, key, entry["sdf_cond"])
        for side in entry["sides"]:
            levels = cell.rest_levels() | dict(held) | dict(side)
            states.append((number, key, side, levels))
            for level in (0, 1):
                if function_value(entry["when"], levels | {data: level}) != 1:
                    raise CellError(f"{where}: {key} when {entry['when']!r} does not hold with {data} = {level} in "
                                    f"its side state {dict(held) | dict(side)}")
            try:
                follows = cell.stored_sense(data, dict(held) | dict(side))
            except CellError as error:
                raise CellError(f"{where}: {key}: {error}") from None
            if follows != 1:
                raise CellError(f"{where}: {key}: the stored value is the inverse of {data} in the side state "
                                f"{dict(held) | dict(side)}, and the stimulus captures {data} as it is")
    for number, key, side, levels in states:
        for other, entry in enumerate(entries):
            if other != number and any(function_value(entry["when"], levels | {entries[number]["data"]: level})
                                       for level in (0, 1)):
                raise CellError(f"{where}: {key} side state {side} also meets the when {entry['when']!r} of "
                                f"entry {other}; the conditions must exclude each other")


def check_sdf_condition(cell, where, key, text):
    """An sdf_cond reads input pins and the constants 1'b0 and 1'b1 with SDF's operators, and its parentheses
    close."""
    position, depth, names = 0, 0, []
    while position < len(text) and text[position:].strip():
        match = SDF_TOKEN.match(text, position)
        if not match:
            raise CellError(f"{where}: {key} sdf_cond {text!r} has {text[position:].strip()[:1]!r} where a pin, "
                            "a constant or an operator belongs")
        depth += {"(": 1, ")": -1}.get(match["operator"], 0)
        if depth < 0:
            break
        if match["name"]:
            names.append(match["name"])
        position = match.end()
    strange = [name for name in names if name not in cell.inputs]
    if depth != 0 or not names or strange:
        raise CellError(f"{where}: {key} sdf_cond {text!r} must read input pins of the cell, with its "
                        f"parentheses closed" + (f"; {', '.join(strange)} is not one" if strange else ""))
