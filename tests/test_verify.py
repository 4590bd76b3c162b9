import time

import pytest
from liberty.parser import parse_liberty

from jotchar.cells import DelayArc, delay_arcs, load_cell
from jotchar.corners import find_corner
from jotchar.ngspice import Result, run_deck
from jotchar.verify import (TABLES, VerifyError, compare, compare_cell, delay_bound_ps, expected_results,
                            library_tables, read_library, reference_tables, slowest, worst, write_deck)

CELL = "sg13g2_dfrbp_1"
POINTS = [[0.25, 0.05], [0.9, 0.14]]

# Made-up 2x2 tables, ns against slew (ns) and load (pF)
LIBRARY = """
library (demo) {
  cell (%s) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (demo_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.01, 0.2");
          values ("0.3, 1.1", "0.5, 1.4");
        }
        rise_transition (demo_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.01, 0.2");
          values ("0.1, 1.2", "0.2, 1.3");
        }
        fall_transition (demo_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.01, 0.2");
          values ("0.1, 0.9", "0.2, 1.0");
        }
      }
    }
  }
}
""" % CELL


def comparison(error_ps, spice_ps=400.0, point=0):
    spice = spice_ps * 1e-3
    return compare(CELL, "CLK:Q", "cell_rise", point, 0.25, 0.05, spice, spice + error_ps * 1e-3)


# BOUND

def test_bound_is_five_percent_at_large_values():
    assert delay_bound_ps(1000.0) == pytest.approx(50.0)
    assert delay_bound_ps(-1000.0) == pytest.approx(50.0)
    assert comparison(49.9, spice_ps=1000.0).passed
    assert not comparison(50.1, spice_ps=1000.0).passed
    assert not comparison(-50.1, spice_ps=1000.0).passed


def test_bound_is_two_ps_at_small_values():
    assert delay_bound_ps(20.0) == pytest.approx(2.0)
    assert comparison(1.99, spice_ps=20.0).passed
    assert not comparison(2.01, spice_ps=20.0).passed
    assert comparison(-1.99, spice_ps=20.0).passed


def test_error_is_liberty_less_spice():
    one = comparison(-8.0, spice_ps=400.0)
    assert one.error_ps == pytest.approx(-8.0)
    assert one.error_pct == pytest.approx(-2.0)
    assert one.bound_ps == pytest.approx(20.0)


# WORST

def test_worst_does_not_depend_on_order():
    small = comparison(3.0, point=0)
    large = comparison(12.0, point=1)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_takes_a_negative_error_by_size():
    positive = comparison(5.0, point=0)
    negative = comparison(-9.0, point=1)
    assert worst([positive, negative]) is negative
    assert worst([negative, positive]) is negative


def test_worst_is_by_margin_to_the_bound():
    # 30 ps on 1 ns is inside its 50 ps bound, 15 ps on 200 ps is past its 10 ps bound
    inside = comparison(30.0, spice_ps=1000.0, point=0)
    past = comparison(15.0, spice_ps=200.0, point=1)
    assert worst([inside, past]) is past
    assert worst([past, inside]) is past


def test_worst_of_nothing_fails():
    with pytest.raises(VerifyError):
        worst([])


# RESULTS TO COMPARISONS

def results_for(points, skip=None):
    results = []
    for point in range(len(points)):
        for table in TABLES:
            if (table, point) != skip:
                results.append(Result("CLK:Q", table, point, 0, "delay", 0.4e-9 + point * 0.1e-9, 1))
    return results


def demo_tables():
    table = ([0.1, 1.0], [0.01, 0.2], [[0.3, 1.1], [0.5, 1.4]])
    return {("CLK:Q", name): table for name in TABLES}


def test_every_point_and_table_is_compared():
    comparisons = compare_cell(CELL, POINTS, results_for(POINTS), demo_tables())
    assert len(comparisons) == len(POINTS) * len(TABLES)
    assert {(one.table, one.point) for one in comparisons} == {(table, point) for table in TABLES for point in range(2)}


def test_missing_result_fails():
    with pytest.raises(VerifyError, match="no RESULT for CLK:Q cell_fall at point 1"):
        compare_cell(CELL, POINTS, results_for(POINTS, skip=("cell_fall", 1)), demo_tables())


def test_repeated_result_fails():
    results = results_for(POINTS)
    with pytest.raises(VerifyError, match="twice"):
        compare_cell(CELL, POINTS, results + results[:1], demo_tables())


def test_zero_spice_value_fails():
    with pytest.raises(VerifyError, match="not a positive time"):
        compare(CELL, "CLK:Q", "cell_rise", 0, 0.25, 0.05, 0.0, 0.4)


# LIBRARY TABLES

ARCS = [DelayArc("clock", "CLK", "Q", "rising_edge", "non_unate", ("rise", "fall")),
        DelayArc("clock", "CLK", "Q_N", "rising_edge", "non_unate", ("fall", "rise"))]

def test_library_tables_are_read_by_row_of_slew():
    found = library_tables(parse_liberty(LIBRARY), CELL, ARCS[:1])
    index_1, index_2, values = found[("CLK:Q", "cell_rise")]
    assert index_1 == [0.1, 1.0]
    assert index_2 == [0.01, 0.2]
    assert values == [[0.3, 1.1], [0.5, 1.4]]


def test_library_missing_a_table_fails():
    found = library_tables(parse_liberty(LIBRARY), CELL, ARCS[:1])
    assert ("CLK:Q", "cell_fall") not in found

    def rebuild(arc, table):
        raise AssertionError("nothing is rebuilt for a table that is not left out")

    with pytest.raises(VerifyError, match="no cell_fall for sg13g2_dfrbp_1 CLK:Q"):
        reference_tables(CELL, ARCS[:1], found, {}, rebuild)


def test_left_out_table_is_compared_from_the_cache():
    found = library_tables(parse_liberty(LIBRARY), CELL, ARCS[:1])
    cached = ([0.1, 1.0], [0.01, 0.2], [[0.2, 0.9], [0.4, 1.2]])
    tables = reference_tables(CELL, ARCS[:1], found, {(CELL, "CLK:Q", "cell_fall"): "+9 ps"}, lambda arc, table: cached)
    assert tables[("CLK:Q", "cell_fall")] == (cached, False)
    assert tables[("CLK:Q", "cell_rise")][1] is True


def test_missing_library_file_fails(tmp_path):
    with pytest.raises(VerifyError, match="no library"):
        read_library(tmp_path / "absent.lib")


def test_library_without_the_pin_fails():
    with pytest.raises(VerifyError, match="no pin Q_N"):
        library_tables(parse_liberty(LIBRARY), CELL, ARCS)


# ONE REAL DECK

def test_real_deck_at_an_unseen_point(tmp_path):
    cell = load_cell(CELL)
    point = 1
    slew, load = cell.verify_delay[point]
    assert (slew, load) == (0.25, 0.05)
    arc = delay_arcs(cell)[0]
    assert arc.name == "CLK:Q"
    folder = write_deck(cell, find_corner("typ_1p20V_25C"), point, arc, tmp_path)

    start = time.monotonic()
    session = run_deck(folder, expected=expected_results(arc, point))
    assert time.monotonic() - start < 30

    values = {result.table: result.value for result in session.results}
    assert all(value > 0 for value in values.values())
    # a swapped edge would measure the same transition twice
    assert abs(values["cell_rise"] - values["cell_fall"]) > 1e-12
    assert 10e-12 < values["rise_transition"] < 3e-9


CLEAR = DelayArc("clear", "RESET_B", "Q_N", "preset", "negative_unate", ("rise",))


@pytest.mark.parametrize("values, picked", [((2e-10, 5e-10), 1), ((5e-10, 2e-10), 0)])
def test_verify_keeps_the_slower_clear_side_in_either_order(values, picked):
    results = [Result(f"RESET_B:Q_N#side{number}", table, 3, 0, "delay", value * scale, 1)
               for number, value in enumerate(values) for table, scale in (("cell_rise", 1), ("rise_transition", 0.5))]
    merged = {result.table: result for result in slowest(results, CLEAR, 2)}
    assert merged["cell_rise"].value == max(values) and merged["cell_rise"].arc == "RESET_B:Q_N"
    assert merged["rise_transition"].value == values[picked] * 0.5


def test_verify_takes_each_clear_table_from_its_own_slowest_side():
    results = [Result("RESET_B:Q_N#side0", "cell_rise", 3, 0, "delay", 5e-10, 1),
               Result("RESET_B:Q_N#side0", "rise_transition", 3, 0, "slew", 1e-10, 1),
               Result("RESET_B:Q_N#side1", "cell_rise", 3, 0, "delay", 4e-10, 1),
               Result("RESET_B:Q_N#side1", "rise_transition", 3, 0, "slew", 2e-10, 1)]
    merged = {result.table: result.value for result in slowest(results, CLEAR, 2)}
    assert merged == {"cell_rise": 5e-10, "rise_transition": 2e-10}


def test_verify_clear_side_missing_fails():
    results = [Result("RESET_B:Q_N#side0", "cell_rise", 3, 0, "delay", 1e-10, 1)]
    with pytest.raises(VerifyError, match="side state"):
        slowest(results, CLEAR, 2)
