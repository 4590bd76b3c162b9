import pytest

import jotchar.verify_constraint as checks
from jotchar.cells import load_cell
from jotchar.constraint import QUIET
from jotchar.corners import find_corner

CELL = "sg13g2_sdfbbp_1"
CORNER = "typ_0p972V_85C"
OFFSETS_PS = (-170.0, -150.0)


def hold_rise_of_scd(tmp_path, ready, monkeypatch):
    """The relaxed delay and the delays of two hold trials of SCD rising at 18.6 ps slews, with the searched edges
    moving from ready on; the slowest settling found, SCD's select at 0.972 V after the clock pulse and the old
    value's edge."""
    monkeypatch.setattr(checks, "READY", ready)
    corner = find_corner(CORNER)
    side = load_cell(CELL).constraint_sides("SCD")[0]
    lead = checks.RELAXED_DATA_SLEW * 1e-9 / 0.6 + checks.RELAXED_LEAD
    blocks = [checks.block(CELL, corner, "hold", "rise", -lead, checks.RELAXED_DATA_SLEW, 0.0186, "relaxed",
                           "relaxed", "hold_rise", 1, side=side, pin="SCD")]
    blocks += [checks.block(CELL, corner, "hold", "rise", -offset * 1e-12, 0.0186, 0.0186, f"offset {offset}",
                            "SCD:hold_rising", "rise_constraint", number + 2, 2e-9, side=side, pin="SCD")
               for number, offset in enumerate(OFFSETS_PS)]
    results = checks.run_blocks(tmp_path / f"ready_{ready * 1e9:g}", corner, blocks, 2)
    assert all(not isinstance(result, str) and result[0] for result in results), results
    return [result[1] * 1e12 for result in results]


def test_the_search_and_verify_wait_alike():
    assert checks.READY == QUIET


def test_a_nanosecond_more_before_the_searched_edges_moves_nothing(tmp_path, monkeypatch):
    now = hold_rise_of_scd(tmp_path, QUIET, monkeypatch)
    later = hold_rise_of_scd(tmp_path, QUIET + 1e-9, monkeypatch)
    assert abs(now[0] - later[0]) < 0.5, (now, later)
    assert all(abs(one - other) < 2.0 for one, other in zip(now[1:], later[1:])), (now, later)


def test_the_former_gap_of_1p5_ns_did_not_settle(tmp_path, monkeypatch):
    # the case that the make library run at cb320dc missed on: 15.7 ps on the relaxed delay, 100 ps on a trial
    former = hold_rise_of_scd(tmp_path, 1.5e-9, monkeypatch)
    settled = hold_rise_of_scd(tmp_path, QUIET + 1e-9, monkeypatch)
    assert former[0] - settled[0] > 5.0
    assert former[1] - settled[1] > 50.0
