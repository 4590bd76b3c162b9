import json

import pytest

from jotchar.cells import delay_arcs, load_cell
from jotchar.corners import find_corner
from jotchar.ngspice import run_deck
from jotchar.plan import plan_delay
from jotchar.verify import expected_results, write_deck

TOLERANCE = 0.01
CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_lgcp_1")


@pytest.fixture(scope="module", params=CELLS)
def both(request, tmp_path_factory):
    """One grid point of every delay arc from the characterisation deck and the same point from the verify decks."""
    name = request.param
    build = tmp_path_factory.mktemp("build")
    corner = find_corner("typ_1p20V_25C")
    folder = plan_delay(name, corner, build, parts=("delay",), points=[(2, 3)], tag="point")
    plan = json.loads((folder / "plan.json").read_text())
    characterised = {(result.arc, result.table): result.value for result in run_deck(folder, expected=plan["expected"]).results}

    cell = load_cell(name)
    cell.verify_delay = [[plan["slews"][2], plan["loads"][3]]]
    direct = {}
    for arc in delay_arcs(cell):
        for side in range(len(cell.clear_sides)) if arc.kind == "clear" else [None]:
            results = run_deck(write_deck(cell, corner, 0, arc, build, side=side),
                               expected=expected_results(arc, 0, side)).results
            direct.update({(result.arc, result.table): result.value for result in results})
    return name, characterised, direct


def test_same_point_agrees_with_a_second_simulation(both):
    _, characterised, direct = both
    assert sorted(characterised) == sorted(direct)
    for key, value in characterised.items():
        assert value == pytest.approx(direct[key], rel=TOLERANCE), key


# A swapped edge, output or arc must fall outside the tolerance, or the comparison above proves nothing
PAIRS = {
    "sg13g2_dfrbp_1": [(("CLK:Q", "cell_rise"), ("CLK:Q", "cell_fall")), (("CLK:Q", "cell_rise"), ("CLK:Q_N", "cell_rise")),
                       (("CLK:Q", "rise_transition"), ("CLK:Q", "fall_transition")),
                       (("RESET_B:Q#side0", "cell_fall"), ("CLK:Q", "cell_fall")),
                       (("RESET_B:Q_N#side1", "cell_rise"), ("CLK:Q_N", "cell_rise"))],
    "sg13g2_dfrbp_2": [(("CLK:Q", "cell_rise"), ("CLK:Q", "cell_fall")), (("CLK:Q", "cell_rise"), ("CLK:Q_N", "cell_rise")),
                       (("CLK:Q", "rise_transition"), ("CLK:Q", "fall_transition")),
                       (("RESET_B:Q#side0", "cell_fall"), ("CLK:Q", "cell_fall")),
                       (("RESET_B:Q_N#side1", "cell_rise"), ("CLK:Q_N", "cell_rise"))],
    "sg13g2_dlhq_1": [(("D:Q", "cell_rise"), ("D:Q", "cell_fall")), (("D:Q", "cell_rise"), ("GATE:Q", "cell_rise")),
                      (("GATE:Q", "rise_transition"), ("GATE:Q", "fall_transition"))],
    "sg13g2_dllrq_1": [(("D:Q", "cell_rise"), ("D:Q", "cell_fall")), (("GATE_N:Q", "cell_rise"), ("GATE_N:Q", "cell_fall")),
                       (("RESET_B:Q#side1", "cell_fall"), ("GATE_N:Q", "cell_fall"))],
    "sg13g2_lgcp_1": [(("CLK:GCLK", "cell_rise"), ("CLK:GCLK", "cell_fall")),
                      (("CLK:GCLK", "rise_transition"), ("CLK:GCLK", "fall_transition"))],
}


def test_tolerance_tells_edges_outputs_and_arcs_apart(both):
    name, _, direct = both
    for first, second in PAIRS[name]:
        assert abs(direct[first] / direct[second] - 1) > 3 * TOLERANCE, (first, second)
