import json

import pytest

from jotchar.cells import load_cell
from jotchar.corners import find_corner
from jotchar.ngspice import run_deck
from jotchar.plan import plan_delay
from jotchar.verify import expected_results, write_deck

TOLERANCE = 0.01


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    """One grid point from the characterisation deck and the same point from the verify deck."""
    build = tmp_path_factory.mktemp("build")
    corner = find_corner("typ_1p20V_25C")
    folder = plan_delay("sg13g2_dfrbp_1", corner, build, parts=("delay",), points=[(2, 3)], tag="point")
    plan = json.loads((folder / "plan.json").read_text())
    characterised = {(result.arc, result.table): result.value for result in run_deck(folder, expected=plan["expected"]).results}

    cell = load_cell("sg13g2_dfrbp_1")
    cell.verify_delay = [[plan["slews"][2], plan["loads"][3]]]
    direct = {}
    for output in ("Q", "Q_N"):
        arc = f"CLK:{output}"
        results = run_deck(write_deck(cell, corner, 0, output, build), expected=expected_results(arc, 0)).results
        direct.update({(arc, result.table): result.value for result in results})
    return characterised, direct


def test_same_point_agrees_with_a_second_simulation(both):
    characterised, direct = both
    assert sorted(characterised) == sorted(direct)
    for key, value in characterised.items():
        assert value == pytest.approx(direct[key], rel=TOLERANCE), key


def test_tolerance_tells_edges_and_outputs_apart(both):
    # A swapped edge or output must fall outside the tolerance, or the comparison above proves nothing
    _, direct = both
    pairs = [(("CLK:Q", "cell_rise"), ("CLK:Q", "cell_fall")), (("CLK:Q", "cell_rise"), ("CLK:Q_N", "cell_rise")),
             (("CLK:Q", "rise_transition"), ("CLK:Q", "fall_transition"))]
    for first, second in pairs:
        assert abs(direct[first] / direct[second] - 1) > 3 * TOLERANCE, (first, second)
