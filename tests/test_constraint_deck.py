import pytest

from jotchar import constraint
from jotchar.cells import load_cell
from jotchar.corners import find_corner
from jotchar.netlists import copy_cell, kit_netlist, ports
from jotchar.ngspice import run_deck
from jotchar.plan import kit_predictor, spiceinit
from jotchar.verify_constraint import (capture_verdict, observation_window, relaxed_delay, run_all, write_relaxed,
                                       write_trial)

ARCS = [("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
        ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint")]
DATA_SLEW, CLOCK_SLEW = 0.51636, 0.05
MARGIN = 3e-12


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    """One entry of each table from the characterisation deck's search."""
    build = tmp_path_factory.mktemp("build")
    corner = find_corner("typ_1p20V_25C")
    cell = load_cell("sg13g2_dfrbp_1")
    relaxed, found = constraint.searches("D", [DATA_SLEW], [CLOCK_SLEW], ARCS, corner.vdd, kit_predictor(corner, cell))
    deck = constraint.render(cell.name, corner.name, corner.process, corner.temp, corner.vdd, copy_cell(cell.name, build),
                             cell.inputs, cell.outputs, [port.lower() for port in ports(kit_netlist().read_text(), cell.name)],
                             "CLK", "D", "RESET_B", "Q", relaxed, found)
    folder = build / "search"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit().read_text())
    values = {(result.arc, result.table): result.value for result in run_deck(folder, expected=constraint.expected(found)).results}
    return build, corner, values


def test_plain_transients_fail_3_ps_short_and_pass_3_ps_over(searched):
    build, corner, values = searched
    windows = {}
    for sense in ("rise", "fall"):
        folder, _ = write_relaxed(build / f"relaxed_{sense}", "sg13g2_dfrbp_1", corner, 0, DATA_SLEW, CLOCK_SLEW, sense)
        windows[sense] = observation_window(relaxed_delay(run_all([(folder, ["CLK:Q", f"relaxed_{sense}", 0, 0])], 1)[0]))
    runs, names = [], []
    for (arc, table), value in values.items():
        for side, offset in ((0, value - MARGIN), (1, value + MARGIN)):
            sense = table.split("_")[0]
            runs.append(write_trial(build / f"{arc.split(':')[1]}_{table}_{side}", "sg13g2_dfrbp_1", corner, 0, DATA_SLEW,
                                    CLOCK_SLEW, arc, table, side, offset, windows[sense]))
            names.append((arc, table, side))
    verdicts = {name: capture_verdict(outcome) for name, outcome in zip(names, run_all(runs, 2))}
    for (arc, table, side), captured in verdicts.items():
        assert captured == (side == 1), (arc, table, "+3 ps" if side else "-3 ps", values[(arc, table)])


def test_swapped_edge_or_swapped_setup_and_hold_would_be_caught(searched):
    # The +-3 ps check can only catch a swap if the swapped values lie more than 6 ps apart
    _, _, values = searched
    for timing_type in ("D:setup_rising", "D:hold_rising"):
        assert abs(values[(timing_type, "rise_constraint")] - values[(timing_type, "fall_constraint")]) > 2 * MARGIN
    for table in ("rise_constraint", "fall_constraint"):
        assert abs(values[("D:setup_rising", table)] - values[("D:hold_rising", table)]) > 2 * MARGIN
