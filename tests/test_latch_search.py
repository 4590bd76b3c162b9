import pytest

from jotchar.constraint import TRANSIENTS, expected, latch_searches, render
from jotchar.ngspice import SessionError, run_deck
from jotchar.plan import spiceinit

from conftest import CASES

DATA_SLEWS = [0.0186, 0.1]
CLOCK_SLEWS = [0.1, 0.3]
# The stand-in's ideal switch changes state within one time step, so it runs at 1 ps.
STEP = "1p"
TOLERANCE_PS = 0.6
HIGH = {"cell": "latch_high_early", "inputs": ["D", "GATE"], "ports": ["q", "d", "gate", "vdd", "vss"],
        "clock": "GATE", "clear": None, "levels": (1.2, 0.0), "close": 0.8,
        "tables": [("setup_falling", "rise_constraint"), ("setup_falling", "fall_constraint"),
                   ("hold_falling", "rise_constraint"), ("hold_falling", "fall_constraint")]}
LOW = dict(HIGH, cell="latch_low_early", inputs=["D", "GATE_N", "RESET_B"],
           ports=["q", "d", "gate_n", "reset_b", "vdd", "vss"], clock="GATE_N", clear="RESET_B", levels=(0.0, 1.2),
           tables=[("setup_rising", "rise_constraint"), ("hold_rising", "fall_constraint")])


def boundary_ps(close, timing_type, clock_slew):
    """(close - 0.5) / 0.6 of the enable's 20% to 80% slew, for setup; hold is its negative."""
    setup = (close - 0.5) / 0.6 * clock_slew * 1e3
    return setup if timing_type.startswith("setup") else -setup


def session(tmp_path, latch, timing_type, table, cell=None, data_slews=DATA_SLEWS, clock_slews=CLOCK_SLEWS, centre=0.0,
            pushout=0.2, off=None):
    """The searches of a stand-in latch table; off moves the prediction of every entry after the first by that many
    seconds."""
    cell = cell or latch["cell"]
    opened, closed = latch["levels"]
    relaxed, found = latch_searches("D", timing_type, table, data_slews, clock_slews, 1.2, lambda data, clock: centre,
                                    opened, closed)
    if off is not None:
        found = found[:1] + [dict(one, predict=f"{one['predict']} + {off:g}") for one in found[1:]]
    deck = render(cell, "stand-in", "standin", "tt", 25, 1.2, CASES / "standin_latch.sp", latch["inputs"], ["Q"],
                  latch["ports"], latch["clock"], "D", latch["clear"], "Q", relaxed, found, pushout, models=False,
                  step=STEP, latch=True)
    folder = tmp_path / f"{cell}_{timing_type}_{table}_{pushout}"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit().read_text())
    return run_deck(folder, expected=expected(found))


@pytest.mark.parametrize("timing_type, table", HIGH["tables"])
def test_latch_searches_end_on_the_known_boundary(tmp_path, timing_type, table):
    results = session(tmp_path, HIGH, timing_type, table).results
    assert len(results) == len(DATA_SLEWS) * len(CLOCK_SLEWS)
    for result in results:
        known = boundary_ps(HIGH["close"], timing_type, CLOCK_SLEWS[result.i2])
        assert result.value * 1e12 == pytest.approx(known, abs=TOLERANCE_PS), (result.table, result.i1, result.i2)
        assert result.transients <= TRANSIENTS


@pytest.mark.parametrize("timing_type, table", LOW["tables"])
def test_a_latch_open_while_its_enable_is_low_closes_on_the_rising_edge(tmp_path, timing_type, table):
    results = session(tmp_path, LOW, timing_type, table).results
    for result in results:
        assert result.value * 1e12 == pytest.approx(boundary_ps(LOW["close"], timing_type, CLOCK_SLEWS[result.i2]),
                                                    abs=TOLERANCE_PS)


def test_a_late_closing_latch_has_negative_setup_and_positive_hold(tmp_path):
    setup = session(tmp_path, HIGH, "setup_falling", "rise_constraint", cell="latch_high_late").results
    hold = session(tmp_path, HIGH, "hold_falling", "fall_constraint", cell="latch_high_late").results
    for result in setup + hold:
        kind = "setup_falling" if result.arc.endswith("setup_falling") else "hold_falling"
        assert result.value * 1e12 == pytest.approx(boundary_ps(0.2, kind, CLOCK_SLEWS[result.i2]), abs=TOLERANCE_PS)
    assert all(result.value < 0 for result in setup) and all(result.value > 0 for result in hold)


@pytest.mark.parametrize("pushout", [0.2, None])
def test_capture_alone_and_pushout_agree_when_the_delay_never_grows(tmp_path, pushout):
    [result] = session(tmp_path, HIGH, "setup_falling", "rise_constraint", data_slews=[0.0186], clock_slews=[0.3],
                       centre=60e-12, pushout=pushout).results
    assert result.value * 1e12 == pytest.approx(boundary_ps(0.8, "setup_falling", 0.3), abs=TOLERANCE_PS)


@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_a_hold_glitch_just_inside_a_tenth_of_the_swing_passes(tmp_path, table):
    [result] = session(tmp_path, HIGH, "hold_falling", table, cell="latch_glitch_inside", data_slews=[0.0186],
                       clock_slews=[0.1]).results
    assert result.value * 1e12 == pytest.approx(boundary_ps(0.8, "hold_falling", 0.1), abs=TOLERANCE_PS)


@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_a_hold_glitch_just_past_a_tenth_of_the_swing_fails(tmp_path, table):
    # the data edge makes the glitch wherever it lies, so even the relaxed hold trial fails
    with pytest.raises(SessionError, match="did not hold"):
        session(tmp_path, HIGH, "hold_falling", table, cell="latch_glitch_past", data_slews=[0.0186], clock_slews=[0.1])


# A stand-in whose D to Q delay pushes out: 50 ps ln 2 of pass time plus a 100 ps line, the pass time
# stretched by the enable's share of its open level while it closes
TAU_PS, LINE_PS = 50.0, 100.0


def open_time_ps(start_ps, length_ps, ramp_ps):
    """The integral of the enable's share of its open level over [start, start + length], with the closing ramp
    starting at 0 and lasting ramp_ps."""
    def share_integral(time):
        if time <= 0:
            return time
        if time >= ramp_ps:
            return ramp_ps / 2
        return time - time * time / (2 * ramp_ps)
    return share_integral(start_ps + length_ps) - share_integral(start_ps)


def slow_pass_boundary_ps(clock_slew, pushout):
    """The setup offset at which the delay reaches (1 + f) times the relaxed one, or capture alone is lost."""
    import math
    ramp_ps = clock_slew * 1e3 / 0.6
    if pushout is not None:
        needed = TAU_PS * math.log(2)
        length = (1 + pushout) * (needed + LINE_PS) - LINE_PS
    else:
        # Q within 10% of its rail needs tanh(100 (held - 0.6 V)) = 0.8
        reached = 0.6 + math.atanh(0.8) / 100
        needed, length = TAU_PS * math.log(1.2 / (1.2 - reached)), 1e6
    low, high = -ramp_ps, ramp_ps
    for _ in range(200):
        middle = (low + high) / 2
        if open_time_ps(middle, length, ramp_ps) >= needed:
            low = middle
        else:
            high = middle
    # the data edge at the ramp's start plus low, against the ramp's 50% point
    return ramp_ps / 2 - low


@pytest.mark.parametrize("pushout", [0.2, None])
@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_a_latch_whose_delay_pushes_out_ends_on_the_known_boundary(tmp_path, table, pushout):
    # nearly a step of D, so that the pass time starts at the data edge's 50% point
    results = session(tmp_path, HIGH, "setup_falling", table, cell="latch_slow_pass", data_slews=[0.001],
                      clock_slews=CLOCK_SLEWS, centre=50e-12, pushout=pushout).results
    for result in results:
        known = slow_pass_boundary_ps(CLOCK_SLEWS[result.i2], pushout)
        assert result.value * 1e12 == pytest.approx(known, abs=TOLERANCE_PS), (table, pushout, result.i2)
    if pushout is not None:
        capture = [slow_pass_boundary_ps(slew, None) for slew in CLOCK_SLEWS]
        assert all(result.value * 1e12 > one + 10 for result, one in zip(results, capture))


@pytest.mark.parametrize("timing_type, table", [("setup_falling", "rise_constraint"), ("hold_falling", "fall_constraint")])
def test_the_cold_benchmark_bisects_a_latch_table_to_the_known_boundary(tmp_path, timing_type, table):
    opened, closed = HIGH["levels"]
    relaxed, found = latch_searches("D", timing_type, table, [0.0186], [0.1], 1.2, lambda data, clock: 0.0, opened,
                                    closed)
    deck = render("latch_high_early", "stand-in", "standin", "tt", 25, 1.2, CASES / "standin_latch.sp", HIGH["inputs"],
                  ["Q"], HIGH["ports"], "GATE", "D", None, "Q", relaxed, found, 0.2, models=False, step=STEP, cold=True,
                  latch=True)
    folder = tmp_path / "cold"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit().read_text())
    [result] = run_deck(folder, expected=expected(found)).results
    assert result.criterion == "cold"
    assert result.value * 1e12 == pytest.approx(boundary_ps(HIGH["close"], timing_type, 0.1), abs=TOLERANCE_PS)


# The architecture's claim for a prediction within a few tenths of a ps: two or three transients
@pytest.mark.parametrize("off_ps, most", [(0.1, 3), (-0.1, 3), (1.0, 5), (-1.0, 5)])
def test_a_prediction_near_the_boundary_of_a_latch_whose_delay_pushes_out_takes_few_transients(tmp_path, off_ps, most):
    # two entries at one slew, so that the second's prediction is its boundary moved by off_ps
    known = slow_pass_boundary_ps(0.1, 0.2)
    results = session(tmp_path, HIGH, "setup_falling", "rise_constraint", cell="latch_slow_pass", data_slews=[0.001],
                      clock_slews=[0.1, 0.1], centre=known * 1e-12, off=off_ps * 1e-12).results
    assert [result.value * 1e12 for result in results] == [pytest.approx(known, abs=TOLERANCE_PS)] * 2
    assert results[1].transients <= most
