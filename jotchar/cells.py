import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
OUTPUT_SENSES = ("follows", "inverts")
STORAGE_GROUPS = {"ff": ("state", "clocked_on", "next_state")}


class CellError(Exception):
    pass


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
    verify_constraint: list = field(default_factory=list)
    source: Path = field(default=None)

    @property
    def inputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "input"]

    @property
    def outputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "output"]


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
    try:
        cell = Cell(data["cell"], data["storage"], data["delay_template"], data["pins"], data.get("ff", {}),
                    data["clock_to_output"], data["charge"]["states"], data["verify"]["delay"],
                    data.get("constraint", {}), data["verify"].get("constraint", []), path)
    except KeyError as missing:
        raise CellError(f"{path}: missing {missing}") from None
    check_cell(cell)
    return cell


def check_cell(cell):
    where = cell.source or cell.name
    if cell.name != (cell.source.stem if cell.source else cell.name):
        raise CellError(f"{where}: cell {cell.name} is described in a file of another name")
    if cell.storage not in STORAGE_GROUPS:
        raise CellError(f"{where}: storage {cell.storage!r} is not one of {', '.join(STORAGE_GROUPS)}")
    group = getattr(cell, cell.storage)
    if not group:
        raise CellError(f"{where}: storage {cell.storage!r} needs a [{cell.storage}] group, and it is missing")
    missing = [key for key in STORAGE_GROUPS[cell.storage] if key not in group]
    if missing:
        raise CellError(f"{where}: the [{cell.storage}] group lacks {', '.join(missing)}")
    if len(group["state"]) != 2 or not all(isinstance(name, str) and name for name in group["state"]):
        raise CellError(f"{where}: [{cell.storage}] state must name the two state variables")
    for key in ("clocked_on", "next_state", "clear", "preset"):
        if key in group:
            names = re.findall(r"[A-Za-z_]\w*", str(group[key]))
            strange = [name for name in names if name not in cell.inputs]
            if not names or strange:
                raise CellError(f"{where}: [{cell.storage}] {key} = {group[key]!r} names {', '.join(strange) or 'no pin'}, "
                                f"not an input pin of the cell ({', '.join(cell.inputs)})")
    for name, pin in cell.pins.items():
        if pin.get("direction") not in ("input", "output"):
            raise CellError(f"{where}: pin {name} has no direction input or output")
    arcs = cell.clock_to_output
    for key in ("related_pin", "data", "clear"):
        if arcs.get(key) not in cell.inputs:
            raise CellError(f"{where}: clock_to_output.{key} names no input pin")
    for output, sense in arcs.get("outputs", {}).items():
        if output not in cell.outputs or sense not in OUTPUT_SENSES:
            raise CellError(f"{where}: clock_to_output output {output} = {sense!r} is not an output and one of {OUTPUT_SENSES}")
    for pin, states in cell.charge_states.items():
        if pin not in cell.inputs:
            raise CellError(f"{where}: charge states for {pin}, which is not an input")
        others = sorted(set(cell.inputs) - {pin})
        for state in states:
            if sorted(state) != others or any(value not in (0, 1) for value in state.values()):
                raise CellError(f"{where}: charge state {state} of {pin} must set each of {others} to 0 or 1")
    if cell.constraint:
        for key in ("data", "related_pin"):
            if cell.constraint.get(key) not in cell.inputs:
                raise CellError(f"{where}: constraint.{key} names no input pin")
        for timing_type, table in cell.constraint.get("arcs", []):
            if timing_type not in ("setup_rising", "hold_rising") or table not in ("rise_constraint", "fall_constraint"):
                raise CellError(f"{where}: constraint arc {timing_type} {table} is not one the deck can search")
        for key in ("added", "fitted"):
            values = cell.constraint.get(key, [])
            if not isinstance(values, list) or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                                       and value > 0 for value in values):
                raise CellError(f"{where}: constraint.{key} must be a list of positive slews in ns")
        if not cell.verify_constraint:
            raise CellError(f"{where}: constraint arcs need [verify] constraint points")
    for point in cell.verify_delay:
        if len(point) != 2 or not all(isinstance(value, (int, float)) and value > 0 for value in point):
            raise CellError(f"{where}: verify point {point} is not a positive slew and load")
