import math

import pytest

from jotchar.constraint import TRANSIENTS, expected, nonseq_searches, render
from jotchar.ngspice import SessionError, run_deck
from jotchar.plan import spiceinit

from conftest import CASES

SLEWS = [0.0186, 0.1]
STEP = "0.25p"
TOLERANCE_PS = 0.6
BOUNDARY_PS = 100 * math.log(1.2 * 100 / 101 / 0.6)  # 68.32 ps
INPUTS = ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"]


def session(tmp_path, timing_type, centre_ps, cell="standin_sr", slews=SLEWS):
    relaxed, found = nonseq_searches("SET_B", timing_type, "rise_constraint", slews, slews, 1.2,
                                     lambda data, clock: centre_ps * 1e-12)
    deck = render(cell, "stand-in preset and clear", "standin", "tt", 25, 1.2, CASES / "standin_nonseq.sp", INPUTS,
                  ["Q", "Q_N"], ["q", "q_n", "clk", "d", "reset_b", "scd", "sce", "set_b", "vdd", "vss"], "RESET_B",
                  "SET_B", None, "Q", relaxed, found, 0.2, models=False, step=STEP, nonseq=True)
    folder = tmp_path / timing_type
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit().read_text())
    return run_deck(folder, expected=expected(found))


@pytest.mark.parametrize("timing_type, sign", [("non_seq_setup_rising", 1), ("non_seq_hold_rising", -1)])
@pytest.mark.parametrize("off_ps", [30.0, -30.0])
def test_nonsequential_searches_end_on_the_known_boundary(tmp_path, timing_type, sign, off_ps):
    # the first search's scan starts 30 ps off on either side
    results = session(tmp_path, timing_type, sign * BOUNDARY_PS + off_ps).results
    assert len(results) == len(SLEWS) ** 2
    for result in results:
        assert result.value * 1e12 == pytest.approx(sign * BOUNDARY_PS, abs=TOLERANCE_PS), (result.i1, result.i2)
        assert result.transients <= TRANSIENTS


@pytest.mark.parametrize("timing_type, sign", [("non_seq_setup_rising", 1), ("non_seq_hold_rising", -1)])
def test_the_reported_end_lies_on_the_passing_side_of_the_boundary(tmp_path, timing_type, sign):
    # the search reports its passing end: past the known boundary on the passing side by at most its 0.25 ps
    # resolution, give or take a 0.25 ps time step at each of the two switches
    results = session(tmp_path, timing_type, sign * BOUNDARY_PS).results
    for result in results:
        past_ps = sign * result.value * 1e12 - BOUNDARY_PS if sign > 0 else result.value * 1e12 + BOUNDARY_PS
        assert -0.5 <= past_ps <= 0.25 + 0.5, (result.i1, result.i2, result.value * 1e12)


# LIMITS
# Q's cleared level and the dip of its set level, a thousandth of the swing either side of a tenth

def test_a_cleared_output_just_inside_a_tenth_of_the_swing_passes_setup(tmp_path):
    [result] = session(tmp_path, "non_seq_setup_rising", BOUNDARY_PS, "sr_lift_inside", [0.0186]).results
    assert result.value * 1e12 == pytest.approx(BOUNDARY_PS, abs=TOLERANCE_PS)


def test_a_cleared_output_just_past_a_tenth_of_the_swing_fails_setup(tmp_path):
    # no trial clears Q far enough, the relaxed one included
    with pytest.raises(SessionError, match="did not clear"):
        session(tmp_path, "non_seq_setup_rising", BOUNDARY_PS, "sr_lift_past", [0.0186])


def test_a_dip_just_inside_a_tenth_of_the_swing_passes_hold(tmp_path):
    [result] = session(tmp_path, "non_seq_hold_rising", -BOUNDARY_PS, "sr_dip_inside", [0.0186]).results
    assert result.value * 1e12 == pytest.approx(-BOUNDARY_PS, abs=TOLERANCE_PS)


def test_a_dip_just_past_a_tenth_of_the_swing_fails_hold(tmp_path):
    # the preset's own ramp makes the dip wherever it lies, so no hold trial passes
    with pytest.raises(SessionError, match="did not straddle its boundary"):
        session(tmp_path, "non_seq_hold_rising", -BOUNDARY_PS, "sr_dip_past", [0.0186])
