import json
import re
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from jotchar import verify_constraint
from jotchar.cells import CELLS, load_cell
from jotchar.constraint import criterion_text
from jotchar.corners import find_corner
from jotchar.ngspice import SessionError, read_output
from jotchar.verify_constraint import (Check, ConstraintError, all_passed, check_criterion,
                                       constraint_tables, grid_points, outcome, passes, print_summary, record,
                                       table_errors, table_verdicts,
                                       verify_constraints, worst)

CELL = "sg13g2_dfrbp_1"
CORNER = "typ_1p20V_25C"
INDEX = [0.0186, 0.0305, 0.05, 0.143, 0.267, 0.333, 0.414, 0.51636, 0.696, 0.938, 1.263, 1.78, 2.5074]
TABLES = [("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
          ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint")]


def made_up(timing_type, table):
    """A table of ns against data slew and clock slew, bilinear, so that lookups between points are exact."""
    sign = 1 if timing_type == "setup_rising" else -1
    base = 0.1 if table == "rise_constraint" else 0.12
    return lambda data, clock: sign * (base + 0.05 * data - 0.02 * clock)


def library_text(tables, pushout=0.2):
    timings = ""
    for timing_type in ("setup_rising", "hold_rising"):
        groups = ""
        for (kind, table), function in tables.items():
            if kind != timing_type:
                continue
            rows = ", ".join('"' + ", ".join(f"{function(data, clock):.9g}" for clock in INDEX) + '"' for data in INDEX)
            groups += f"""
        {table} (jotchar_constraint_9x9) {{
          index_1 ("{', '.join(map(str, INDEX))}");
          index_2 ("{', '.join(map(str, INDEX))}");
          values ({rows});
        }}"""
        if groups:
            timings += f"""
      timing () {{
        related_pin : "CLK";
        timing_type : {timing_type};{groups}
      }}"""
    return f"""/*
 setup and hold criterion: {criterion_text(pushout)}
*/
library (demo) {{
  cell ({CELL}) {{
    pin (D) {{
      direction : input;{timings}
    }}
  }}
}}
"""


EVERY_TABLE = {key: made_up(*key) for key in TABLES}


# DECISION AND WORST

def one(row, point, minus_passes, plus_passes, value_ps=100.0, boundary_ps=None, bound_ps=3.0):
    return record(CELL, "D:setup_rising", "rise_constraint", row, point, 0.05, 0.05, value_ps, bound_ps,
                  minus_passes, plus_passes, boundary_ps)


def test_point_passes_when_minus_fails_and_plus_passes():
    assert one("fitted", 0, False, True).passed
    assert not one("fitted", 0, True, True).passed
    assert not one("fitted", 0, False, False).passed
    assert not one("fitted", 0, None, True).passed
    assert not record(CELL, "D:setup_rising", "rise_constraint", "fitted", 0, 0.05, 0.05, 100.0, 3.0, False, True,
                      problem="no run").passed


def test_miss_names_the_wrong_side():
    assert "passes at the value less 3.00 ps" in one("fitted", 0, True, True).miss_text
    assert "fails at the value plus 3.00 ps" in one("fitted", 0, False, False).miss_text


def test_error_is_library_less_direct_boundary():
    picked = one("off-grid", 0, False, True, value_ps=100.0, boundary_ps=103.5, bound_ps=5.0)
    assert picked.error_ps == pytest.approx(-3.5)
    assert picked.margin_ps == pytest.approx(1.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_least_margin_in_either_order(order):
    records = [one("off-grid", 0, False, True, boundary_ps=101.0, bound_ps=5.0),
               one("off-grid", 1, False, True, boundary_ps=96.0, bound_ps=5.0)]
    records = [records[index] for index in order]
    assert worst(records).point == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_puts_a_miss_first_in_either_order(order):
    records = [one("off-grid", 0, False, True, boundary_ps=96.0, bound_ps=5.0), one("fitted", 3, True, True)]
    records = [records[index] for index in order]
    assert worst(records).row == "fitted"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_miss_at_either_point_fails_the_table(order):
    records = [one("fitted", 0, False, True), one("fitted", 1, True, True)]
    records = [records[index] for index in order]
    assert not all_passed(records)
    assert table_verdicts(records) == {(CELL, "D:setup_rising", "rise_constraint"): False}


def test_nothing_checked_fails():
    assert not all_passed([])
    with pytest.raises(ConstraintError):
        worst([])


# CRITERION

def test_pushout_judges_the_delay_against_the_relaxed_one():
    assert passes((True, 119e-12), 100e-12, 0.2)
    assert not passes((True, 121e-12), 100e-12, 0.2)
    assert not passes((False, 0.0), 100e-12, 0.2)
    assert passes((True, 500e-12), 100e-12, None)
    with pytest.raises(ConstraintError):
        passes("deck: the session ended before its last line", 100e-12, 0.2)


def test_library_of_another_criterion_is_refused():
    check_criterion(library_text(EVERY_TABLE, 0.2), 0.2, "demo.lib")
    with pytest.raises(ConstraintError, match="not 'capture alone"):
        check_criterion(library_text(EVERY_TABLE, 0.2), None, "demo.lib")
    with pytest.raises(ConstraintError, match="names no setup and hold criterion"):
        check_criterion("library (demo) { }", 0.2, "demo.lib")


# RESULT LINES

def results(*lines, serial=1):
    keys = [["D:setup_rising", "rise_constraint", serial, 0], ["D:setup_rising", "delay", serial, 0]]
    return read_output(list(lines) + ["SESSION DONE"], expected=keys).results


CAPTURE = "RESULT arc=D:setup_rising table=rise_constraint i1=1 i2=0 criterion=capture value={} transients=1"
DELAY = "RESULT arc=D:setup_rising table=delay i1=1 i2=0 criterion=delay value={} transients=1"


def test_trial_outcome_is_read():
    assert outcome(results(CAPTURE.format(1), DELAY.format("2.1e-10"))) == (True, 2.1e-10)
    assert outcome(results(CAPTURE.format(0), DELAY.format(0))) == (False, 0.0)


@pytest.mark.parametrize("lines", [
    [CAPTURE.format(0.5), DELAY.format(0)],
    [CAPTURE.format(1), DELAY.format(0)],
    [CAPTURE.format(1), DELAY.format("-1e-10")],
    [CAPTURE.format(1).replace("transients=1", "transients=2"), DELAY.format("2e-10")],
])
def test_trial_result_that_is_not_a_verdict_fails(lines):
    with pytest.raises(ConstraintError):
        outcome(results(*lines))


@pytest.mark.parametrize("lines", [
    [CAPTURE.format(1)],
    [CAPTURE.format(""), DELAY.format("2e-10")],
    [CAPTURE.format("nan"), DELAY.format("2e-10")],
])
def test_missing_or_garbled_result_line_fails(lines):
    with pytest.raises(SessionError):
        results(*lines)


# BOUNDARY SEARCH OF ONE CHECK

def settle(check, boundary_ps):
    while offsets := check.next_offsets():
        check.take(offsets, [offset >= boundary_ps for offset in offsets])
    return check.finish()


@pytest.mark.parametrize("boundary_ps", [95.2, 100.0, 104.9])
def test_check_bisects_to_half_a_ps(boundary_ps):
    done = settle(Check(CELL, "D:setup_rising", "rise_constraint", "off-grid", 0, 0.1, 0.1, 100.0, 5.0, True),
                  boundary_ps)
    assert done.passed
    assert 0 <= done.boundary_ps - boundary_ps <= 0.5
    assert done.error_ps == pytest.approx(100.0 - done.boundary_ps)


@pytest.mark.parametrize("boundary_ps", [94.0, 107.0])
def test_check_outside_its_bound_misses_and_still_finds_the_boundary(boundary_ps):
    done = settle(Check(CELL, "D:setup_rising", "rise_constraint", "off-grid", 0, 0.1, 0.1, 100.0, 5.0, True),
                  boundary_ps)
    assert not done.passed
    assert 0 <= done.boundary_ps - boundary_ps <= 0.5


def test_check_without_bisection_stops_after_two_trials():
    check = Check(CELL, "D:setup_rising", "rise_constraint", "fitted", 0, 0.0305, 0.1, 100.0, 3.0, False)
    done = settle(check, 99.0)
    assert done.passed and check.trials == 2 and done.boundary_ps is None


def test_check_passing_below_and_failing_above_is_a_problem():
    check = Check(CELL, "D:setup_rising", "rise_constraint", "fitted", 0, 0.0305, 0.1, 100.0, 3.0, True)
    check.take(check.next_offsets(), [True, False])
    assert check.next_offsets() == []
    assert "passes at the value less the bound and fails" in check.finish().problem


# CELL POINTS AND TABLES

def test_description_with_fixed_constraint_points_is_refused(tmp_path):
    from jotchar.cells import CellError
    text = (CELLS / f"{CELL}.toml").read_text().replace("[verify]\n", "[verify]\nconstraint = [[0.37, 0.81]]\n")
    (tmp_path / f"{CELL}.toml").write_text(text)
    with pytest.raises(CellError, match="generated from each table's written index"):
        load_cell(CELL, tmp_path)


def test_grid_points_are_the_25_fitted_entries_and_4_corners():
    rows = grid_points(INDEX, INDEX, [0.0305])
    fitted = [position for row, position in rows if row == "fitted"]
    assert len(fitted) == 25 and all(1 in position for position in fitted)
    assert [position for row, position in rows if row == "corner"] == [(0, 0), (0, 12), (12, 0), (12, 12)]


def test_grid_points_of_a_table_with_its_own_indices():
    data = [0.0186, 0.0305, 0.05, 0.143, 0.371, 2.5074]
    clock = [0.0186, 0.0305, 0.05, 1.263, 2.5074]
    rows = grid_points(data, clock, [0.0305])
    assert len([one for one in rows if one[0] == "fitted"]) == len(data) + len(clock) - 1
    assert [position for row, position in rows if row == "corner"] == [(0, 0), (0, 4), (5, 0), (5, 4)]


def test_tables_are_read_by_row_of_data_slew():
    tables = constraint_tables(parse_liberty(library_text(EVERY_TABLE)), CELL,
                               [("D:setup_rising", "rise_constraint"), ("D:hold_rising", "fall_constraint")])
    index_1, index_2, values = tables[("D:setup_rising", "rise_constraint")]
    assert index_1 == index_2 == INDEX
    assert values[12][0] == pytest.approx(made_up("setup_rising", "rise_constraint")(2.5074, 0.0186))
    assert values[0][12] == pytest.approx(made_up("setup_rising", "rise_constraint")(0.0186, 2.5074))


def test_library_missing_a_table_gives_a_reason():
    partial = {key: value for key, value in EVERY_TABLE.items() if key != ("hold_rising", "fall_constraint")}
    wanted = [("D:hold_rising", "fall_constraint"), ("D:hold_rising", "rise_constraint")]
    tables = constraint_tables(parse_liberty(library_text(partial)), CELL, wanted)
    assert tables[("D:hold_rising", "fall_constraint")] == "not in the library"
    assert isinstance(tables[("D:hold_rising", "rise_constraint")], tuple)


# WHOLE CORNER, WITH SESSIONS ANSWERED FROM A KNOWN BOUNDARY

TITLE = re.compile(r"^\* (?P<title>.*?) \(data slew (?P<data>\S+) ns, clock slew (?P<clock>\S+) ns\)$", re.M)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A build with a made-up library, and sessions whose cell has the library's boundaries plus shift_ps."""
    corner = find_corner(CORNER)
    build = tmp_path / "build"
    build.mkdir()
    shift = {}

    def fake_run_deck(folder, deck="deck.sp", expected=None):
        lines = []
        blocks = TITLE.findall((folder / deck).read_text())
        assert len(blocks) * 2 == len(expected)
        for (title, data, clock), key in zip(blocks, expected[::2]):
            arc, table, serial, _ = key
            captured, delay = 1, 2e-10
            if arc != "relaxed":
                offset = float(re.search(r"offset ([-+0-9.]+) ps", title)[1])
                timing_type = arc.split(":")[1]
                boundary = made_up(timing_type, table)(float(data), float(clock)) * 1e3
                boundary += shift.get((arc, table), 0.0)
                captured = int(offset >= boundary)
                delay = 2e-10 if captured else 0
            lines += [f"RESULT arc={arc} table={table} i1={serial} i2=0 criterion=capture value={captured} transients=1",
                      f"RESULT arc={arc} table=delay i1={serial} i2=0 criterion=delay value={delay} transients=1"]
        return read_output(lines + ["SESSION DONE"], expected=expected)

    monkeypatch.setattr(verify_constraint, "run_deck", fake_run_deck)

    def run(tables, pushout=0.2, previous=(), rebuild=None, arcs=None):
        path = build / "demo.lib"
        path.write_text(library_text(tables, pushout))
        return verify_constraints(corner, [CELL], build, 2, path, pushout, arcs, previous=previous, rebuild=rebuild)

    return run, shift, build, corner


def test_corner_passes_when_every_boundary_is_right(stand_in):
    run, _, build, corner = stand_in
    records, left_out, absent = run(EVERY_TABLE)
    assert left_out == {} and absent == set()
    # 25 fitted entries, 4 corners and the 10 generated off-grid points of each table
    assert len(records) == 4 * (25 + 4 + 10)
    assert sum(1 for one in records if one.row == "off-grid") == 40
    assert all(one.passed for one in records)
    # ten generated points a table
    for arc, table in {(one.arc, one.table) for one in records}:
        mine = [(one.data_slew, one.clock_slew) for one in records if one.row == "off-grid" and (one.arc, one.table) == (arc, table)]
        assert len(mine) == 10
    written = json.loads((build / "verify" / corner.name / "constraint_pushout0.2" / "records.json").read_text())
    assert len(written) == len(records)
    off_grid = [one for one in records if one.row == "off-grid"]
    assert all(abs(one.error_ps) <= 0.5 for one in off_grid)


def test_capture_table_checks_fitted_entries_alone(stand_in):
    run, _, _, _ = stand_in
    records, left_out, _ = run({("setup_rising", "rise_constraint"): EVERY_TABLE[("setup_rising", "rise_constraint")]},
                               pushout=None, arcs={("D", "setup_rising", "rise_constraint")})
    assert left_out == {}
    assert {one.row for one in records} == {"fitted"} and len(records) == 25


@pytest.mark.parametrize("shift_ps, side", [(3.5, "fails at the value plus"), (-3.5, "passes at the value less")])
def test_table_whose_boundary_moved_past_3_ps_is_left_out(stand_in, shift_ps, side):
    run, shift, _, _ = stand_in
    shift[("D:setup_rising", "fall_constraint")] = shift_ps
    records, left_out, _ = run(EVERY_TABLE)
    assert list(left_out) == [(CELL, "D:setup_rising", "fall_constraint")]
    assert side in left_out[(CELL, "D:setup_rising", "fall_constraint")]


def test_boundary_moved_just_inside_3_ps_passes(stand_in):
    run, shift, _, _ = stand_in
    shift[("D:setup_rising", "fall_constraint")] = 2.9
    _, left_out, _ = run(EVERY_TABLE)
    assert left_out == {}


def test_swapped_setup_and_hold_are_caught(stand_in):
    run, _, _, _ = stand_in
    swapped = dict(EVERY_TABLE)
    swapped[("setup_rising", "rise_constraint")] = EVERY_TABLE[("hold_rising", "rise_constraint")]
    swapped[("hold_rising", "rise_constraint")] = EVERY_TABLE[("setup_rising", "rise_constraint")]
    _, left_out, _ = run(swapped)
    assert sorted(left_out) == [(CELL, "D:hold_rising", "rise_constraint"), (CELL, "D:setup_rising", "rise_constraint")]


def test_missing_table_is_a_miss_and_a_left_out_one_is_rebuilt(stand_in):
    run, _, _, _ = stand_in
    partial = {key: value for key, value in EVERY_TABLE.items() if key != ("hold_rising", "rise_constraint")}
    records, left_out, absent = run(partial)
    assert list(left_out) == [(CELL, "D:hold_rising", "rise_constraint")]
    assert "not in the library" in left_out[(CELL, "D:hold_rising", "rise_constraint")]
    assert absent == {(CELL, "D:hold_rising", "rise_constraint")}

    function = made_up("hold_rising", "rise_constraint")
    table = (INDEX, INDEX, [[function(data, clock) for clock in INDEX] for data in INDEX])
    _, left_out, absent = run(partial, previous={(CELL, "D:hold_rising", "rise_constraint"): "earlier miss"},
                              rebuild=lambda cell, arc, name: table)
    assert left_out == {}
    assert absent == {(CELL, "D:hold_rising", "rise_constraint")}


def test_failed_relaxed_run_fails_its_checks(stand_in, monkeypatch):
    run, _, _, _ = stand_in
    answered = verify_constraint.run_deck

    def no_relaxed(folder, deck="deck.sp", expected=None):
        if expected[0][0] == "relaxed":
            raise SessionError("ngspice reported: Error: jotchar q is at 0.6 V at the clock edge, not low")
        return answered(folder, deck, expected)

    monkeypatch.setattr(verify_constraint, "run_deck", no_relaxed)
    records, left_out, _ = run(EVERY_TABLE)
    assert len(left_out) == 4
    assert all("no relaxed delay" in one.problem for one in records)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ConstraintError, match="no library"):
        verify_constraints(find_corner(CORNER), [CELL], tmp_path, 1, tmp_path / "none.lib", 0.2)


def timing_miss(arc):
    return record(CELL, arc, "rise_constraint", "corner", 1, 0.0186, 2.5074, 100.0, 3.0, True, True)


def not_run(arc):
    return record(CELL, arc, "rise_constraint", "corner", 0, 0.0186, 0.0186, 100.0, 3.0,
                  problem="no relaxed delay: ngspice reported: Simulation interrupted due to error!")


@pytest.mark.parametrize("order", [1, -1])
def test_a_check_that_could_not_run_is_an_error_and_a_timing_miss_stays_a_miss(capsys, order):
    records = [not_run("D:setup_rising"), timing_miss("D:hold_rising"), timing_miss("D:setup_rising"),
               not_run("D:hold_rising"), not_run("D:hold_falling")][::order]
    assert table_errors(records) == {(CELL, "D:hold_falling", "rise_constraint")}
    print_summary(find_corner(CORNER), records, "pushout 0.2")
    out = capsys.readouterr().out
    assert f"error {CELL} D:hold_falling rise_constraint at corner point 0" in out
    assert f"miss {CELL} D:hold_falling" not in out
    assert f"miss {CELL} D:setup_rising rise_constraint at corner point 1" in out
