import dataclasses

import pytest

from jotchar import assemble, verify
from jotchar.cells import delay_arcs, load_cell
from jotchar.corners import find_corner
from jotchar.ngspice import Result, run_deck
from jotchar.plan import side_label

# RESET_B to Q_N of dfrbp_1 at 0.972 V, 0.99 ns of RESET_B slew and 2.2 fF on Q_N, where a bench that took the slew
# from the side state of the slower delay missed by up to 42%
POINT = (0.99, 0.0022)


@pytest.fixture(scope="module")
def sides(tmp_path_factory):
    cell = dataclasses.replace(load_cell("sg13g2_dfrbp_1"), verify_delay=[POINT])
    [arc] = [one for one in delay_arcs(cell) if one.name == "RESET_B:Q_N"]
    corner = find_corner("typ_0p972V_85C")
    build = tmp_path_factory.mktemp("build")
    found = {}
    for side in range(len(cell.clear_sides)):
        folder = verify.write_deck(cell, corner, 0, arc, build, side=side)
        results = run_deck(folder, expected=verify.expected_results(arc, 0, side)).results
        found[side] = {result.table: result.value for result in results}
    return arc, found


def test_the_slower_delay_and_the_larger_slew_come_from_different_side_states_there(sides):
    _, found = sides
    slower = max(found, key=lambda side: found[side]["cell_rise"])
    wider = max(found, key=lambda side: found[side]["rise_transition"])
    assert slower != wider
    assert found[wider]["rise_transition"] > 1.05 * found[slower]["rise_transition"]


def test_each_clear_table_takes_its_own_largest_value_over_the_side_states(sides):
    arc, found = sides
    results = [Result(side_label(arc, side), table, 3, 2, "delay", value, 1) for side, tables in found.items()
               for table, value in tables.items()]
    merged = {result.table: result.value for result in assemble.slowest_side(results, arc, len(found))}
    assert merged["cell_rise"] == max(tables["cell_rise"] for tables in found.values())
    assert merged["rise_transition"] == max(tables["rise_transition"] for tables in found.values())
    checked = {result.table: result.value
               for result in verify.slowest([dataclasses.replace(one, i1=0, i2=0) for one in results], arc, len(found))}
    assert checked == merged
