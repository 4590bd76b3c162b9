import os
from pathlib import Path

from .cells import parse_pin
from .netlists import copy_cell
from .ngspice import run_deck
from .plan import cell_ports, write_folder
from .templates import SIDE_LOAD, STEP, environment, step_text

SETTLE = 5e-9  # from the supplies' start, with both pins asserted throughout
NEAR = 0.1  # of the supply


class ClearPresetError(Exception):
    pass


def level(volts, vdd):
    """Liberty's level of a settled output: L or H within a tenth of the swing of a rail, X between."""
    if volts <= NEAR * vdd:
        return "L"
    if volts >= (1 - NEAR) * vdd:
        return "H"
    return "X"


def both_asserted(cell, corner, build, kit="ihp-sg13g2"):
    """clear_preset_var1 and clear_preset_var2 of a flip-flop or latch as a transient of the kit's netlist gives
    them: its clear and preset held asserted from time 0, every other input low, and each state variable read
    on the output whose function it is."""
    group = cell.storage_group
    if "clear" not in group or "preset" not in group:
        raise ClearPresetError(f"{cell.name}: the [{cell.storage}] group has no clear and preset to assert together")
    levels = {pin: 0.0 for pin in cell.inputs}
    for key in ("clear", "preset"):
        pin, active_high = parse_pin(group[key], key)
        levels[pin] = corner.vdd if active_high else 0.0
    outputs = {}
    for number, variable in enumerate(group["state"], 1):
        found = [pin for pin in cell.outputs if cell.pins[pin].get("function", "").strip() == variable]
        if not found:
            raise ClearPresetError(f"{cell.name}: no output's function is the state variable {variable}")
        outputs[f"clear_preset_var{number}"] = found[0]
    build = Path(build).resolve()
    folder = build / "runs" / corner.name / cell.name / "both_asserted"
    deck = environment().get_template("both_asserted.sp").render(
        cell=cell.name, corner=corner.name, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        netlist=os.path.relpath(copy_cell(cell.name, build, kit), folder), levels={pin: f"{volts:g}" for pin, volts in levels.items()},
        outputs=cell.outputs, load=f"{SIDE_LOAD:g}", ports=[port.lower() for port in cell_ports(cell, kit)],
        step=step_text(STEP), stop=f"{SETTLE:g}")
    expected = [[pin, "level", 0, 0] for pin in cell.outputs]
    write_folder(folder, deck, {"cell": cell.name, "corner": corner.name, "expected": expected}, kit)
    results = {result.arc: result.value for result in run_deck(folder, expected=expected).results}
    return {key: level(results[pin], corner.vdd) for key, pin in outputs.items()}
