import pytest

from jotchar.constraint import SCAN_STEP, TRANSIENTS, WIDENINGS, expected, render, searches
from jotchar.ngspice import SessionError, run_deck
from jotchar.plan import spiceinit

from conftest import CASES

TABLES = [("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
          ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint")]
DATA_SLEWS = [0.0186, 0.1]
CLOCK_SLEWS = [0.1, 0.3]
# The stand-in's ideal switches change state within one time step, so it runs at 0.25 ps.
STEP = "0.25p"
TOLERANCE_PS = 0.6
# The master switch's 1 mV hysteresis opens it that much further up the clock edge
HYSTERESIS = 1e-3 / 1.2


def boundary_ps(cell, timing_type, clock_slew):
    """(open - 0.5) / 0.6 of the clock's 20% to 80% slew, for setup; hold is its negative."""
    opening = {"standin_late": 0.8, "standin_early": 0.2}[cell] + HYSTERESIS
    setup = (opening - 0.5) / 0.6 * clock_slew * 1e3
    return -setup if timing_type == "setup_rising" else setup


def session(tmp_path, cell, timing_type, table, data_slews=DATA_SLEWS, clock_slews=CLOCK_SLEWS, centre=0.0,
            pushout=0.2, name=None, off=None):
    """The searches of a stand-in table; off moves the prediction of every entry after the first by that many
    seconds."""
    relaxed, found = searches("D", timing_type, table, data_slews, clock_slews, 1.2, lambda data, clock: centre, pushout,
                              0.0186)
    if off is not None:
        found = found[:1] + [dict(one, predict=f"{one['predict']} + {off:g}") for one in found[1:]]
    deck = render(cell, "stand-in", "standin", "tt", 25, 1.2, CASES / "standin_ff.sp", ["CLK", "D", "RESET_B"],
                  ["Q", "Q_N"], ["q", "q_n", "clk", "d", "reset_b", "vdd", "vss"], "CLK", "D", "RESET_B", "Q", relaxed,
                  found, pushout, models=False, step=STEP)
    folder = tmp_path / (name or f"{cell}_{timing_type}_{table}")
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit().read_text())
    return run_deck(folder, expected=expected(found))


@pytest.mark.parametrize("timing_type, table", TABLES)
@pytest.mark.parametrize("cell", ["standin_late", "standin_early"])
def test_searches_end_on_the_known_boundary(tmp_path, cell, timing_type, table):
    results = session(tmp_path, cell, timing_type, table).results
    assert len(results) == len(DATA_SLEWS) * len(CLOCK_SLEWS)
    for result in results:
        known = boundary_ps(cell, timing_type, CLOCK_SLEWS[result.i2])
        assert result.value * 1e12 == pytest.approx(known, abs=TOLERANCE_PS), (result.table, result.i1, result.i2)
        assert result.transients <= TRANSIENTS


def test_early_stand_in_has_negative_hold_and_late_one_negative_setup(tmp_path):
    early_hold = session(tmp_path, "standin_early", "hold_rising", "rise_constraint").results
    late_setup = session(tmp_path, "standin_late", "setup_rising", "fall_constraint").results
    assert all(result.value < 0 for result in early_hold)
    assert all(result.value < 0 for result in late_setup)


@pytest.mark.parametrize("off_ps", [80.0, -80.0])
@pytest.mark.parametrize("pushout", [0.2, None])
def test_scan_80_ps_off_ends_on_the_boundary(tmp_path, off_ps, pushout):
    known = boundary_ps("standin_late", "setup_rising", 0.1)
    [result] = session(tmp_path, "standin_late", "setup_rising", "rise_constraint", [0.0186], [0.1],
                       centre=(known + off_ps) * 1e-12, pushout=pushout).results
    assert result.value * 1e12 == pytest.approx(known, abs=TOLERANCE_PS)
    assert result.transients <= TRANSIENTS


@pytest.mark.parametrize("off_ps", [0.1, 1.0, 10.0, 80.0, -0.1, -1.0, -10.0, -80.0])
@pytest.mark.parametrize("pushout", [0.2, None])
def test_prediction_off_by_up_to_80_ps_ends_on_the_boundary(tmp_path, off_ps, pushout):
    # two entries at one clock slew, so that the second's prediction is its boundary moved by off_ps
    known = boundary_ps("standin_late", "setup_rising", 0.1)
    results = session(tmp_path, "standin_late", "setup_rising", "rise_constraint", [0.0186], [0.1, 0.1],
                      centre=known * 1e-12, pushout=pushout, off=off_ps * 1e-12).results
    assert [result.i2 for result in results] == [0, 1]
    for result in results:
        assert result.value * 1e12 == pytest.approx(known, abs=TOLERANCE_PS)
        assert result.transients <= TRANSIENTS


# The stand-in's relaxed clock-to-output delay
STANDIN_RELAXED = 58.5e-12


def test_search_that_never_straddles_fails_by_name(tmp_path):
    # ten widenings from a quarter of the relaxed delay reach 15 ns, short of a boundary 20 ns away
    assert SCAN_STEP * STANDIN_RELAXED * (2 ** WIDENINGS - 1) < 20e-9
    with pytest.raises(SessionError, match=f"did not straddle its boundary in {WIDENINGS} widenings"):
        session(tmp_path, "standin_late", "setup_rising", "rise_constraint", [0.0186], [0.1], centre=-20e-9)


def test_search_that_needs_a_25th_transient_fails_by_name(tmp_path):
    # 5 scan trials and 8 widenings straddle within a 1.87 ns step, and halving that to 0.25 ps takes 13 more
    assert SCAN_STEP * STANDIN_RELAXED * (2 ** 7 - 1) < 3e-9 < SCAN_STEP * STANDIN_RELAXED * (2 ** 8 - 1)
    with pytest.raises(SessionError, match=f"within {TRANSIENTS} transients"):
        session(tmp_path, "standin_late", "setup_rising", "rise_constraint", [0.0186], [0.1], centre=-3e-9)


def test_the_initial_sequence_of_a_flip_flop_trial_is_not_shortened():
    # 80 ps later, the old value's D edge moved hold of D rising at 0.972 V from -85.1 to -73.9 ps while Q sat at
    # its rail before every clock edge (doc/design_review.rst, row 20), and 1.5 ns before the searched edges left
    # the cell unsettled (row L1, tests/test_settling.py)
    from jotchar.constraint import QUIET, table_waves
    fast = 0.0186e-9 / 0.6
    waves = table_waves("hold", "rise", 0.972, fast)
    assert waves["clock_prefix"] == "0 0 5e-10 0 5.31e-10 0.972 1e-09 0.972 1.031e-09 0"
    assert waves["data_prefix"] == "0 0.972 1.1e-09 0.972 1.131e-09 0"
    assert QUIET == 2.5e-9
    assert table_waves("setup", "rise", 0.972, fast)["clock_prefix"] == "0 0"


@pytest.mark.parametrize("cell", ["standin_late", "standin_early"])
def test_refinement_round_finds_a_new_row_and_column_and_their_crossing(tmp_path, cell):
    # a round that adds data slew 0.05 and clock slew 0.2 to a 3 by 3 grid: the new column first on numbers, then the
    # new row, whose entry in the new column is predicted from values of the same deck
    from jotchar.constraint import refined_searches
    from jotchar.plan import round_entries
    from jotchar.refine import Step
    timing_type, table = "setup_rising", "rise_constraint"
    old_data, old_clock = [0.0186, 0.1, 0.3], [0.1, 0.3, 0.5]
    step = Step(data=[0.05], clock=[0.2])
    data, clock = sorted(old_data + step.data), sorted(old_clock + step.clock)
    known = {(d, c): boundary_ps(cell, timing_type, c) * 1e-12 for d in old_data for c in old_clock}
    entries = round_entries(old_data, old_clock, data, clock, step, known)
    assert any("m_v_" in entry["predict"] for entry in entries)
    relaxed, found = refined_searches("D", timing_type, table, data, clock, 1.2, lambda d, c: 0.0, 0.2, 0.0186, entries)
    deck = render(cell, "stand-in round", "standin", "tt", 25, 1.2, CASES / "standin_ff.sp", ["CLK", "D", "RESET_B"],
                  ["Q", "Q_N"], ["q", "q_n", "clk", "d", "reset_b", "vdd", "vss"], "CLK", "D", "RESET_B", "Q", relaxed,
                  found, 0.2, models=False, step=STEP)
    folder = tmp_path / "round"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit().read_text())
    results = run_deck(folder, expected=expected(found)).results
    assert sorted((result.i1, result.i2) for result in results) == sorted((e["i1"], e["i2"]) for e in entries)
    for result in results:
        assert result.value * 1e12 == pytest.approx(boundary_ps(cell, timing_type, clock[result.i2]), abs=TOLERANCE_PS)
        assert result.transients <= TRANSIENTS
