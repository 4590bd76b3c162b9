import math
import re

import pytest
from liberty.parser import parse_liberty

from jotchar.assemble import AssembleError, assemble, cached_constraint, delay_pins, library_path, slowest_side
from jotchar.cells import DelayArc, delay_arcs, load_cell
from jotchar.constraint import criterion_text
from jotchar.corners import find_corner
from jotchar.fit import pchip
from jotchar.ngspice import Result
from jotchar.plan import parse_arcs, plan_cell, side_label

from conftest import stored_setup_table

CORNER = "typ_1p20V_25C"


def setup_ns(data, clock):
    return 0.1 + 0.08 * math.sqrt(data) - 0.05 * clock


@pytest.fixture
def cached(tmp_path):
    """The planned deck of D setup_rising rise_constraint, with a made-up finished session in the cache."""
    _, rounds = stored_setup_table(tmp_path, setup_ns)
    return find_corner(CORNER), parse_arcs("D:setup_rising:rise"), tmp_path, tmp_path / "cache", rounds


def test_part_library_holds_the_table_on_the_written_index(cached):
    corner, arcs, build, cache, rounds = cached
    path = assemble(corner, ["sg13g2_dfrbp_1"], build, cache, pushout=0.2, arcs=arcs)
    assert path == library_path(build, corner, arcs, 0.2)
    assert path.parent.name == "D_setup_rising_rise_pushout20"
    text = path.read_text()
    assert f"setup and hold criterion: {criterion_text(0.2)}" in text
    listed = re.search(r"^\s+sg13g2_dfrbp_1 D:setup_rising rise_constraint: (.*)$", text, re.M)[1]
    data, clock = sorted(rounds.data + [0.0305]), sorted(rounds.clock + [0.0305])
    assert listed.count("(") == len(data) + len(clock) - 1
    assert "(0.0305, 0.0186)" in listed and "(2.5074, 0.0305)" in listed

    library = parse_liberty(text[text.index("*/") + 2:])
    pin = library.get_groups("cell")[0].get_groups("pin")
    [data_pin] = [one for one in pin if str(one.args[0]).strip('"') == "D"]
    [timing] = data_pin.get_groups("timing")
    assert str(timing["timing_type"]) == "setup_rising"
    table = timing.get_groups("rise_constraint")[0]
    values = table.get_array("values")
    assert len(values) == len(data) and all(len(row) == len(clock) for row in values)
    # a searched entry as it was found, and a fitted one as PCHIP in log slew down its column
    assert values[-1][0] == pytest.approx(setup_ns(2.5074, 0.0186), abs=1e-6)
    column = [setup_ns(one, 0.0186) for one in rounds.data]
    fitted = pchip([math.log(value) for value in rounds.data], column, math.log(0.0305))
    assert values[1][0] == pytest.approx(fitted, abs=1e-6)


def test_capture_library_stands_apart_and_needs_its_own_session(cached):
    corner, arcs, build, cache, _ = cached
    plan_cell("sg13g2_dfrbp_1", corner, build, arcs=arcs, pushout=None)
    with pytest.raises(AssembleError, match="no finished session"):
        assemble(corner, ["sg13g2_dfrbp_1"], build, cache, pushout=None, arcs=arcs)


def test_left_out_table_is_named_and_not_written(cached):
    corner, arcs, build, cache, _ = cached
    miss = {("sg13g2_dfrbp_1", "D:setup_rising", "rise_constraint"): "off-grid point 4: error -9.03 ps"}
    text = assemble(corner, ["sg13g2_dfrbp_1"], build, cache, miss, pushout=0.2, arcs=arcs).read_text()
    assert "rise_constraint (" not in text
    assert "sg13g2_dfrbp_1 D:setup_rising rise_constraint: off-grid point 4: error -9.03 ps" in text


def test_left_out_table_can_be_rebuilt_from_the_cache(cached):
    corner, _, build, cache, rounds = cached
    rebuild = cached_constraint(corner, build, cache, 0.2)
    index_1, index_2, values = rebuild("sg13g2_dfrbp_1", "D:setup_rising", "rise_constraint")
    assert index_1 == sorted(rounds.data + [0.0305]) and index_2 == sorted(rounds.clock + [0.0305])
    assert isinstance(rebuild("sg13g2_dfrbp_1", "D:hold_rising", "rise_constraint"), str)


# CLEAR ARCS

CLEAR = DelayArc("clear", "RESET_B", "Q", "clear", "positive_unate", ("fall",))


def side_results(first, second):
    return [Result(f"RESET_B:Q#side{number}", table, 0, 0, "delay", value * (1 if table == "cell_fall" else 0.1), 1)
            for number, value in ((0, first), (1, second)) for table in ("cell_fall", "fall_transition")]


@pytest.mark.parametrize("first, second, picked", [(3e-10, 4e-10, 4e-10), (4e-10, 3e-10, 4e-10)])
def test_clear_arc_keeps_the_slower_side_in_either_order(first, second, picked):
    merged = {result.table: result for result in slowest_side(side_results(first, second), CLEAR, 2)}
    assert merged["cell_fall"].value == picked and merged["cell_fall"].arc == "RESET_B:Q"
    assert merged["fall_transition"].value == pytest.approx(picked * 0.1)


def test_clear_arc_takes_each_table_from_its_own_slowest_side():
    results = side_results(3e-10, 4e-10)
    results[1] = Result("RESET_B:Q#side0", "fall_transition", 0, 0, "slew", 9e-11, 1)
    merged = {result.table: result.value for result in slowest_side(results, CLEAR, 2)}
    assert merged == {"cell_fall": 4e-10, "fall_transition": 9e-11}


def test_clear_arc_missing_a_side_fails():
    with pytest.raises(AssembleError, match="lacks a side state"):
        slowest_side(side_results(3e-10, 4e-10)[:3], CLEAR, 2)


def test_a_missed_slew_table_leaves_its_whole_arc_out():
    cell = load_cell("sg13g2_dfrbp_1")
    plan = {"slews": [0.02, 0.2], "loads": [0.001, 0.01], "kit_slews": [0.02, 0.2], "kit_loads": [0.001, 0.01],
            "reference_capacitance": 2e-15}
    results = [Result("CREF", table, 0, 0, "charge", 2e-15, 1) for table in ("rise_capacitance", "fall_capacitance")]
    results += [Result(pin, table, 0, 0, "charge", 1e-15, 1) for pin in cell.inputs
                for table in ("rise_capacitance", "fall_capacitance")]
    for arc in delay_arcs(cell):
        names = [side_label(arc, number) for number in range(len(cell.clear_sides))] if arc.kind == "clear" else [arc.name]
        results += [Result(name, table, i1, i2, "delay", 1e-10 * (1 + i1 + 2 * i2), 1) for name in names
                    for table in arc.tables for i1 in range(2) for i2 in range(2)]
    left_out = {("sg13g2_dfrbp_1", "RESET_B:Q_N", "rise_transition"): "p6: error -6.88 ps"}
    pins = {pin.name: pin for pin in delay_pins(cell, plan, results, left_out)}
    assert [arc.related_pin for arc in pins["Q_N"].arcs] == ["CLK"]
    assert [(arc.related_pin, sorted(arc.tables)) for arc in pins["Q"].arcs] == [
        ("CLK", ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]),
        ("RESET_B", ["cell_fall", "fall_transition"])]
