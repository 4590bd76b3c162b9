import json
import time
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from jotchar import verify_constraint
from jotchar.cells import CELLS, CellError, load_cell
from jotchar.corners import find_corner
from jotchar.ngspice import SessionError, read_output
from jotchar.verify_constraint import (ConstraintError, all_passed, capture_verdict, constraint_points,
                                       constraint_tables, observation_window, record, relaxed_delay, run_all,
                                       table_verdicts, verify_constraints, write_relaxed, write_trial)

CELL = "sg13g2_dfrbp_1"
CORNER = "typ_1p20V_25C"
POINTS = [[0.05, 0.05], [0.3, 0.7]]

# Made-up 2x2 tables, ns against data slew (ns) and clock slew (ns)
TABLE = """
        {name} (demo_2x2) {{
          index_1 ("0.01, 1.0");
          index_2 ("0.01, 1.0");
          values ("{low}, {low}", "{high}, {high}");
        }}"""


def library_text(tables):
    timings = ""
    for arc in ("setup_rising", "hold_rising"):
        groups = "".join(TABLE.format(name=name, low=low, high=high) for (kind, name), (low, high) in tables.items()
                         if kind == arc)
        timings += f"""
      timing () {{
        related_pin : "CLK";
        timing_type : {arc};{groups}
      }}"""
    return f"""
library (demo) {{
  cell ({CELL}) {{
    pin (D) {{
      direction : input;{timings}
    }}
  }}
}}
"""


EVERY_TABLE = {("setup_rising", "rise_constraint"): (0.1, 0.3), ("setup_rising", "fall_constraint"): (0.1, 0.3),
               ("hold_rising", "rise_constraint"): (-0.1, -0.2), ("hold_rising", "fall_constraint"): (-0.1, -0.2)}


def one(point, minus_passes, plus_passes):
    return record(CELL, "D:setup_rising", "rise_constraint", point, 0.05, 0.05, 93.0, minus_passes, plus_passes)


# DECISION

def test_point_passes_when_minus_fails_and_plus_passes():
    assert one(0, False, True).passed


def test_point_where_minus_passes_misses():
    miss = one(0, True, True)
    assert not miss.passed
    assert "passes at the value less 3 ps" in miss.miss_text


def test_point_where_plus_fails_misses():
    miss = one(0, False, False)
    assert not miss.passed
    assert "fails at the value plus 3 ps" in miss.miss_text


def test_point_without_a_verdict_misses():
    assert not one(0, None, True).passed
    assert not one(0, False, None).passed
    assert not record(CELL, "D:setup_rising", "rise_constraint", 0, 0.05, 0.05, 93.0, False, True, "no run").passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_miss_at_either_point_fails_the_table(order):
    records = [one(0, False, True), one(1, True, True)]
    records = [records[index] for index in order]
    assert not all_passed(records)
    assert table_verdicts(records) == {(CELL, "D:setup_rising", "rise_constraint"): False}


def test_nothing_checked_fails():
    assert not all_passed([])


# RESULT LINES

def session_result(line):
    return read_output([line, "SESSION DONE"], expected=[["D:setup_rising", "rise_constraint", 0, 1]]).results[0]


def test_capture_verdict_is_read():
    line = "RESULT arc=D:setup_rising table=rise_constraint i1=0 i2=1 criterion=capture value={} transients=1"
    assert capture_verdict(session_result(line.format(1))) is True
    assert capture_verdict(session_result(line.format(0))) is False


@pytest.mark.parametrize("line", [
    "RESULT arc=D:setup_rising table=rise_constraint i1=0 i2=1 criterion=capture value=0.5 transients=1",
    "RESULT arc=D:setup_rising table=rise_constraint i1=0 i2=1 criterion=delay value=1 transients=1",
    "RESULT arc=D:setup_rising table=rise_constraint i1=0 i2=1 criterion=capture value=1 transients=2",
])
def test_result_that_is_not_a_verdict_fails(line):
    with pytest.raises(ConstraintError):
        capture_verdict(session_result(line))


def test_session_text_is_never_a_verdict():
    with pytest.raises(ConstraintError, match="RESULT lines missing"):
        capture_verdict("deck: 1 RESULT lines missing")
    with pytest.raises(ConstraintError):
        relaxed_delay("deck: the session ended before its last line")


# CELL POINTS

def description(tmp_path, extra):
    text = (CELLS / f"{CELL}.toml").read_text()
    start = text.find("[verify]")
    text = text[:start] + "[verify]\ndelay = [[0.25, 0.05]]\n" + extra
    (tmp_path / f"{CELL}.toml").write_text(text)
    return load_cell(CELL, tmp_path)


def points_of(tmp_path, text):
    path = tmp_path / f"{CELL}.toml"
    path.write_text(text)
    return constraint_points(SimpleNamespace(name=CELL, source=path))


@pytest.mark.parametrize("text", ["[verify]\ndelay = [[0.25, 0.05]]\n", "[verify]\nconstraint = []\n"])
def test_description_without_constraint_points_fails(tmp_path, text):
    with pytest.raises(ConstraintError, match="no \\[verify\\] constraint points"):
        points_of(tmp_path, text)


@pytest.mark.parametrize("points", ["[[0.05]]", "[[0.05, -0.1]]", "[0.05, 0.1]", '[["0.05", 0.1]]', "[[true, 0.1]]"])
def test_garbled_constraint_point_fails(tmp_path, points):
    with pytest.raises(ConstraintError, match="not a positive data slew and clock slew"):
        points_of(tmp_path, f"[verify]\nconstraint = {points}\n")


def test_constraint_points_are_read(tmp_path):
    assert points_of(tmp_path, f"[verify]\nconstraint = {POINTS}\n") == [(0.05, 0.05), (0.3, 0.7)]


def test_corner_with_a_description_without_points_fails(tmp_path, monkeypatch):
    corner = find_corner(CORNER)
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"{corner.library_name}.lib").write_text(library_text(EVERY_TABLE))
    monkeypatch.setattr(verify_constraint, "load_cell", lambda name: description(tmp_path, ""))
    with pytest.raises((CellError, ConstraintError), match="constraint points"):
        verify_constraints(corner, [CELL], tmp_path, jobs=1)


# LIBERTY TABLES

def test_tables_are_read_by_row_of_data_slew():
    tables = constraint_tables(parse_liberty(library_text(EVERY_TABLE)), CELL)
    assert tables[("D:setup_rising", "rise_constraint")] == ([0.01, 1.0], [0.01, 1.0], [[0.1, 0.1], [0.3, 0.3]])
    assert tables[("D:hold_rising", "fall_constraint")][2] == [[-0.1, -0.1], [-0.2, -0.2]]


def test_library_missing_a_table_gives_a_reason():
    partial = {key: value for key, value in EVERY_TABLE.items() if key != ("hold_rising", "fall_constraint")}
    tables = constraint_tables(parse_liberty(library_text(partial)), CELL)
    assert tables[("D:hold_rising", "fall_constraint")] == "not in the library"
    assert isinstance(tables[("D:hold_rising", "rise_constraint")], tuple)


def test_library_without_the_cell_has_no_table():
    tables = constraint_tables(parse_liberty(library_text(EVERY_TABLE).replace(CELL, "other")), CELL)
    assert set(tables.values()) == {"not in the library"}


# WHOLE CORNER, STAND-IN SESSIONS

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A build with a demo library and a description with two points, and sessions answered from a table."""
    corner = find_corner(CORNER)
    cells = tmp_path / "cells"
    cells.mkdir()
    cell = description(cells, f"constraint = {POINTS}\n")
    monkeypatch.setattr(verify_constraint, "load_cell", lambda name: cell)
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    answers = {}

    def fake_run_deck(folder, deck="deck.sp", expected=None):
        [key] = expected
        arc, table, point, side = key
        if arc == "CLK:Q":
            line = f"RESULT arc={arc} table={table} i1={point} i2=0 criterion=delay value=2e-10 transients=1"
        else:
            line = answers.get(tuple(key), "RESULT arc={} table={} i1={} i2={} criterion=capture value={} transients=1"
                               .format(arc, table, point, side, side))
        return read_output([line, "SESSION DONE"] if line else ["SESSION DONE"], expected=expected)

    monkeypatch.setattr(verify_constraint, "run_deck", fake_run_deck)

    def write(tables):
        path = build / "lib" / f"{corner.library_name}.lib"
        path.write_text(library_text(tables))

    return corner, build, answers, write


def test_corner_passes_when_every_side_is_right(stand_in):
    corner, build, _, write = stand_in
    write(EVERY_TABLE)
    ok, records = verify_constraints(corner, [CELL], build, jobs=2)
    assert ok
    assert len(records) == 4 * len(POINTS)
    written = json.loads((build / "verify" / corner.name / "constraint.json").read_text())
    assert len(written) == len(records) and all(entry["passed"] for entry in written)
    setup = [entry for entry in written if entry["arc"] == "D:setup_rising" and entry["table"] == "rise_constraint"]
    assert setup[0]["value_ps"] == pytest.approx(100.0 + 200.0 * (0.05 - 0.01) / 0.99)
    deck = build / "verify" / corner.name / CELL / "constraint" / "p1_hold_fall_plus"
    assert (deck / "deck.sp").is_file() and (deck / ".spiceinit").is_file()


def test_corner_with_a_missing_table_fails(stand_in):
    corner, build, _, write = stand_in
    write({key: value for key, value in EVERY_TABLE.items() if key != ("setup_rising", "fall_constraint")})
    ok, records = verify_constraints(corner, [CELL], build, jobs=2)
    assert not ok
    missed = [one for one in records if not one.passed]
    assert {(one.arc, one.table) for one in missed} == {("D:setup_rising", "fall_constraint")}
    assert all(one.problem == "not in the library" for one in missed)


@pytest.mark.parametrize("line", [
    "",
    "RESULT arc=D:hold_rising table=rise_constraint i1=1 i2=1 criterion=capture value= transients=1",
    "RESULT arc=D:hold_rising table=rise_constraint i1=1 i2=1 criterion=capture value=nan transients=1",
    "RESULT arc=D:hold_rising table=rise_constraint i1=1 i2=0 criterion=capture value=1 transients=1",
])
def test_missing_or_garbled_result_fails(stand_in, line):
    corner, build, answers, write = stand_in
    write(EVERY_TABLE)
    answers[("D:hold_rising", "rise_constraint", 1, 1)] = line
    ok, records = verify_constraints(corner, [CELL], build, jobs=2)
    assert not ok
    [missed] = [one for one in records if not one.passed]
    assert (missed.arc, missed.table, missed.point) == ("D:hold_rising", "rise_constraint", 1)
    assert missed.problem


def test_side_that_misses_is_named(stand_in, capsys):
    corner, build, answers, write = stand_in
    write(EVERY_TABLE)
    answers[("D:setup_rising", "fall_constraint", 0, 0)] = (
        "RESULT arc=D:setup_rising table=fall_constraint i1=0 i2=0 criterion=capture value=1 transients=1")
    ok, records = verify_constraints(corner, [CELL], build, jobs=2)
    assert not ok
    [missed] = [one for one in records if not one.passed]
    assert (missed.minus_passes, missed.plus_passes) == (True, True)
    assert "miss sg13g2_dfrbp_1 D:setup_rising fall_constraint at point 0" in capsys.readouterr().out


def test_failed_relaxed_run_fails_its_points(stand_in, monkeypatch):
    corner, build, _, write = stand_in
    write(EVERY_TABLE)
    answered = verify_constraint.run_deck

    def no_relaxed(folder, deck="deck.sp", expected=None):
        if expected[0][0] == "CLK:Q":
            raise SessionError("ngspice reported: Error: jotchar q is at 0.6 V at the clock edge, not low")
        return answered(folder, deck, expected)

    monkeypatch.setattr(verify_constraint, "run_deck", no_relaxed)
    ok, records = verify_constraints(corner, [CELL], build, jobs=2)
    assert not ok
    assert all("no relaxed delay" in one.problem for one in records)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ConstraintError, match="no library"):
        verify_constraints(find_corner(CORNER), [CELL], tmp_path, jobs=1)


# ONE REAL RUN

def test_far_offsets_fail_and_pass_on_the_right_side(tmp_path):
    corner = find_corner(CORNER)
    data_slew, clock_slew = 0.05, 0.05
    start = time.monotonic()

    folder, key = write_relaxed(tmp_path / "relaxed", CELL, corner, 0, data_slew, clock_slew, "rise")
    [outcome] = run_all([(folder, key)], 1)
    delay = relaxed_delay(outcome)
    assert 20e-12 < delay < 1e-9
    window = observation_window(delay)

    trials = [("D:setup_rising", 0, -300e-12), ("D:setup_rising", 1, 300e-12),
              ("D:hold_rising", 0, -400e-12), ("D:hold_rising", 1, 300e-12)]
    runs = [write_trial(tmp_path / f"{arc[2:]}_{side}", CELL, corner, 0, data_slew, clock_slew, arc, "rise_constraint",
                        side, offset, window) for arc, side, offset in trials]
    verdicts = [capture_verdict(outcome) for outcome in run_all(runs, 3)]
    assert time.monotonic() - start < 40

    # setup and hold swapped, or a criterion of the wrong direction, would flip these
    assert verdicts == [False, True, False, True]
