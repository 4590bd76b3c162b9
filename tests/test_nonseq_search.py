import math

import pytest

from jotchar.constraint import TRANSIENTS, expected, nonseq_searches, render
from jotchar.ngspice import run_deck
from jotchar.plan import spiceinit

from conftest import CASES

SLEWS = [0.0186, 0.1]
STEP = "0.25p"
TOLERANCE_PS = 0.6
BOUNDARY_PS = 100 * math.log(1.2 * 100 / 101 / 0.6)  # 68.32 ps
INPUTS = ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"]


def session(tmp_path, timing_type, centre_ps):
    relaxed, found = nonseq_searches("SET_B", timing_type, "rise_constraint", SLEWS, SLEWS, 1.2,
                                     lambda data, clock: centre_ps * 1e-12)
    deck = render("standin_sr", "stand-in preset and clear", "standin", "tt", 25, 1.2, CASES / "standin_nonseq.sp", INPUTS,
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
