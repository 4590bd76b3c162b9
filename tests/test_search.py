import json

import pytest

from jotchar.constraint import DOUBLINGS, HALF_BRACKET, expected, render, searches
from jotchar.ngspice import SessionError, run_deck
from jotchar.plan import spiceinit

from conftest import CASES

ARCS = [("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
        ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint")]
DATA_SLEWS = [0.0186, 0.1]
CLOCK_SLEWS = [0.1, 0.3]
# The stand-in's ideal switches change state within one time step, so it runs at 1 ps.
STEP = "1p"
TOLERANCE_PS = 0.6


def boundary_ps(cell, timing_type, clock_slew):
    """(open - 0.5) / 0.6 of the clock's 20% to 80% slew, for setup; hold is its negative."""
    opening = {"standin_late": 0.8, "standin_early": 0.2}[cell]
    setup = (opening - 0.5) / 0.6 * clock_slew * 1e3
    return -setup if timing_type == "setup_rising" else setup


def session(tmp_path, cell, arcs=ARCS, data_slews=DATA_SLEWS, clock_slews=CLOCK_SLEWS, predict=0.0):
    relaxed, found = searches("D", data_slews, clock_slews, arcs, 1.2, lambda *unused: predict)
    deck = render(cell, "standin", "tt", 25, 1.2, CASES / "standin_ff.sp", ["CLK", "D", "RESET_B"], ["Q", "Q_N"],
                  ["q", "q_n", "clk", "d", "reset_b", "vdd", "vss"], "CLK", "D", "RESET_B", "Q", relaxed, found,
                  models=False, step=STEP)
    folder = tmp_path / cell
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit().read_text())
    return run_deck(folder, expected=expected(found))


@pytest.mark.parametrize("cell", ["standin_late", "standin_early"])
def test_searches_end_on_the_known_boundary(tmp_path, cell):
    results = session(tmp_path, cell).results
    assert len(results) == 16
    for result in results:
        timing_type = result.arc.split(":")[1]
        known = boundary_ps(cell, timing_type, CLOCK_SLEWS[result.i2])
        assert result.value * 1e12 == pytest.approx(known, abs=TOLERANCE_PS), (result.arc, result.table, result.i1, result.i2)
        # both bracket ends and at least one halving, so the search met a failing trial
        assert result.transients >= 3


def test_early_stand_in_has_negative_hold_and_late_one_negative_setup(tmp_path):
    early = {(result.arc, result.table): result.value for result in session(tmp_path, "standin_early").results if result.i2 == 0}
    assert all(value < 0 for (arc, _), value in early.items() if arc == "D:hold_rising")
    assert all(value > 0 for (arc, _), value in early.items() if arc == "D:setup_rising")


@pytest.mark.parametrize("predict, known", [(300e-12, -50.0), (-400e-12, -50.0)])
def test_bracket_that_does_not_straddle_widens_towards_the_boundary(tmp_path, predict, known):
    # both ends pass above the boundary and both fail below it
    results = session(tmp_path, "standin_late", arcs=ARCS[:1], data_slews=[0.0186], clock_slews=[0.1], predict=predict).results
    value = results[0].value * 1e12
    assert value == pytest.approx(known, abs=TOLERANCE_PS)
    assert abs(predict * 1e12 - known) > HALF_BRACKET * 1e12
    assert results[0].transients > 2 + 7


def test_search_that_never_straddles_fails_by_name(tmp_path):
    # eight doublings of the 32 ps bracket reach about 16 ns, short of a boundary 20 ns away
    assert 2 * HALF_BRACKET * (2 ** (DOUBLINGS + 1) - 1) < 20e-9
    with pytest.raises(SessionError, match="did not straddle its boundary in 8 doublings"):
        session(tmp_path, "standin_late", arcs=ARCS[:1], data_slews=[0.0186], clock_slews=[0.1], predict=-20e-9)
