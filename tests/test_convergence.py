import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from jotchar import constraint
from jotchar.cells import load_cell
from jotchar.corners import find_corner
from jotchar.netlists import copy_cell, kit_netlist, ports
from jotchar.ngspice import run_deck
from jotchar.plan import kit_predictor, plan_delay, spiceinit

# Ten times tighter than every deck's own settings, with a 0.5 ps maximum step
TIGHT = {"reltol": "1e-5", "abstol": "1e-13", "chgtol": "1e-17", "step": "0.5p"}
DEFAULT = {"reltol": "1e-4", "abstol": "1e-12", "chgtol": "1e-16", "step": None}
MOVE_PS = 0.2
# Searches run to 0.01 ps so that a move is not hidden by the 0.25 ps resolution
RESOLUTION = 0.02e-12
# The smallest and the largest input slew of the refined index (18.6 ps and 2.5074 ns) at 23.4 fF
DELAY_POINTS = [(0, 3), (7, 3)]
# 18.6 ps at 1 fF, where the output edge is fastest
SMALLEST_LOAD = (0, 0)


def search_deck(folder, corner, settings, data_slew, clock_slew):
    cell = load_cell("sg13g2_dfrbp_1")
    netlist = copy_cell(cell.name, folder.parent)
    predict = kit_predictor(corner, cell)
    relaxed, found = constraint.searches("D", "setup_rising", "rise_constraint", [data_slew], [clock_slew], corner.vdd,
                                         lambda data, clock: predict("setup_rising", "rise_constraint", data, clock), 0.2,
                                         0.0186)
    deck = constraint.render(cell.name, "convergence", corner.name, corner.process, corner.temp, corner.vdd, netlist,
                             cell.inputs, cell.outputs, [port.lower() for port in ports(kit_netlist().read_text(), cell.name)],
                             "CLK", "D", "RESET_B", "Q", relaxed, found, 0.2, resolution=RESOLUTION, transients=40,
                             reltol=settings["reltol"], abstol=settings["abstol"], chgtol=settings["chgtol"],
                             step=settings["step"])
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit().read_text())
    return folder, constraint.expected(found)


def delay_deck(build, corner, settings, points, tag):
    folder = plan_delay("sg13g2_dfrbp_1", corner, build, parts=("delay",), points=points, tag=tag)
    text = (folder / "deck.sp").read_text()
    text = text.replace(".option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16",
                        f".option method=gear reltol={settings['reltol']} abstol={settings['abstol']} chgtol={settings['chgtol']}")
    if settings["step"]:
        lines = [f"tran {settings['step']} {line.split()[2]}" if line.startswith("tran ") else line
                 for line in text.splitlines()]
        text = "\n".join(lines) + "\n"
    (folder / "deck.sp").write_text(text)
    return folder, json.loads((folder / "plan.json").read_text())["expected"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    corner = find_corner("typ_0p972V_85C")
    decks = {}
    for name, settings in (("default", DEFAULT), ("tight", TIGHT)):
        decks[("search", name)] = search_deck(build / f"search_{name}", corner, settings, 0.05, 0.143)
        decks[("delay", name)] = delay_deck(build, corner, settings, DELAY_POINTS + [SMALLEST_LOAD], f"delay_{name}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        sessions = dict(zip(decks, pool.map(lambda item: run_deck(item[0], expected=item[1]), decks.values())))
    return {key: {result.key: result.value for result in session.results} for key, session in sessions.items()}


def moves_ps(runs, part, points=None):
    default, other = runs[(part, "default")], runs[(part, "tight")]
    assert sorted(default) == sorted(other)
    moves = {key: (other[key] - value) * 1e12 for key, value in default.items() if points is None or key[2:] in points}
    assert moves
    print(part, points, "largest move", max(moves.values(), key=abs), "ps")
    return moves


@pytest.mark.parametrize("part, points", [("search", None), ("delay", DELAY_POINTS)])
def test_tighter_settings_move_results_by_less_than_0p2_ps(runs, part, points):
    for key, move in moves_ps(runs, part, points).items():
        assert abs(move) < MOVE_PS, key


@pytest.mark.xfail(strict=True, reason="listed miss plan:method:convergence_small_load: CLK:Q rise_transition moved "
                                       "0.56 ps at 18.6 ps and 1 fF, 0.972 V")
def test_tighter_settings_move_results_at_the_smallest_load_by_less_than_0p2_ps(runs):
    for key, move in moves_ps(runs, "delay", [SMALLEST_LOAD]).items():
        assert abs(move) < MOVE_PS, key


def test_the_delay_points_span_the_slew_index(tmp_path):
    folder = plan_delay("sg13g2_dfrbp_1", find_corner("typ_0p972V_85C"), tmp_path, parts=("delay",), points=DELAY_POINTS)
    plan = json.loads((folder / "plan.json").read_text())
    assert [plan["slews"][i1] for i1, _ in DELAY_POINTS] == [min(plan["slews"]), max(plan["slews"])] == [0.0186, 2.5074]
