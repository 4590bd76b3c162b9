import pytest

from jotchar.constraint import TRANSIENTS, expected, gate_searches, render
from jotchar.ngspice import SessionError, run_deck
from jotchar.plan import spiceinit

from conftest import CASES

DATA_SLEWS = [0.0186, 0.1]
CLOCK_SLEWS = [0.1, 0.3]
# The stand-in's ideal switch changes state within one time step, so it runs at 0.25 ps.
STEP = "0.25p"
TOLERANCE_PS = 0.6
TABLES = [("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
          ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint")]
# The switch's 1 mV hysteresis opens it that much further up the clock edge
HYSTERESIS = 1e-3 / 1.2


def boundary_ps(close, timing_type, table, clock_slew):
    """(0.5 - close) / 0.6 of the clock's 20% to 80% slew, for setup, and its negative for hold. A stored 0 under
    setup also needs the enable to fall before CLK reaches a tenth of the swing, since GCLK follows CLK until
    then, so its setup is at least (0.5 - 0.1) / 0.6 of the slew."""
    setup = (0.5 - close - HYSTERESIS) / 0.6 * clock_slew * 1e3
    if timing_type.startswith("setup") and table == "fall_constraint":
        return max(setup, (0.5 - 0.1) / 0.6 * clock_slew * 1e3)
    return setup if timing_type.startswith("setup") else -setup


def session(tmp_path, timing_type, table, cell="gate_early", data_slews=DATA_SLEWS, clock_slews=CLOCK_SLEWS,
            pushout=0.2, centre=0.0):
    relaxed, found = gate_searches("GATE", timing_type, table, data_slews, clock_slews, 1.2,
                                   lambda data, clock: centre, pushout, 0.0186)
    deck = render(cell, "stand-in gate", "standin", "tt", 25, 1.2, CASES / "standin_gate.sp", ["CLK", "GATE"],
                  ["GCLK"], ["gclk", "clk", "gate", "vdd", "vss"], "CLK", "GATE", None, "GCLK", relaxed, found, pushout,
                  models=False, step=STEP, gate=True)
    folder = tmp_path / f"{cell}_{timing_type}_{table}_{pushout}"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit().read_text())
    return run_deck(folder, expected=expected(found))


@pytest.mark.parametrize("pushout", [0.2, None])
@pytest.mark.parametrize("timing_type, table", TABLES)
def test_gate_searches_end_on_the_known_boundary(tmp_path, timing_type, table, pushout):
    results = session(tmp_path, timing_type, table, pushout=pushout).results
    assert len(results) == len(DATA_SLEWS) * len(CLOCK_SLEWS)
    for result in results:
        known = boundary_ps(0.2, timing_type, table, CLOCK_SLEWS[result.i2])
        assert result.value * 1e12 == pytest.approx(known, abs=TOLERANCE_PS), (result.table, result.i1, result.i2)
        assert result.transients <= TRANSIENTS


def test_a_stored_zero_with_a_glitch_just_inside_a_tenth_of_the_swing_passes(tmp_path):
    [result] = session(tmp_path, "hold_rising", "rise_constraint", cell="gate_glitch_inside", data_slews=[0.0186],
                       clock_slews=[0.1]).results
    assert result.value * 1e12 == pytest.approx(boundary_ps(0.2, "hold_rising", "rise_constraint", 0.1),
                                                abs=TOLERANCE_PS)


def test_a_stored_zero_with_a_glitch_just_past_a_tenth_of_the_swing_fails(tmp_path):
    # the enable's edge after the clock makes the glitch wherever it lies, so the search finds no boundary
    with pytest.raises(SessionError, match="search GATE:hold_rising rise_constraint 0 0 did not"):
        session(tmp_path, "hold_rising", "rise_constraint", cell="gate_glitch_past", data_slews=[0.0186],
                clock_slews=[0.1])
