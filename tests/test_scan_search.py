import pytest

from jotchar.constraint import TRANSIENTS, expected, render, searches
from jotchar.ngspice import run_deck
from jotchar.plan import PlanError, spiceinit, worse_of

from conftest import CASES

INPUTS = ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"]
PORTS = ["q", "q_n", "clk", "d", "reset_b", "scd", "sce", "set_b", "vdd", "vss"]
DATA_SLEW = 0.1  # ns
CLOCK_SLEWS = [0.2]
STEP = "0.25p"
TOLERANCE_PS = 0.6
HYSTERESIS = 1e-3 / 1.2
# D high and SCD low store SCE's inverse; D low and SCD high store SCE itself
SIDES = {"stores_inverse": ({"D": 1, "SCD": 0}, True), "stores_pin": ({"D": 0, "SCD": 1}, False)}


def core_setup_ps(clock_slew):
    """Setup of the stand-in core (standin_late), for a data edge as sharp as the select makes it."""
    return -(0.8 + HYSTERESIS - 0.5) / 0.6 * clock_slew * 1e3


def shift_ps(side, table):
    """How far the select's edge lags SCE's 50% point: a fifth of SCE's 0-100% ramp, late where SCE passes its
    level (70% with D high, 30% with D low) after its middle on that edge, early where before."""
    fifth = 0.2 * DATA_SLEW * 1e3 / 0.6
    late = (side == "stores_inverse") == (table == "rise_constraint")
    return fifth if late else -fifth


def session(tmp_path, side, table):
    levels, inverted = SIDES[side]
    relaxed, found = searches("SCE", "setup_rising", table, [DATA_SLEW], CLOCK_SLEWS, 1.2, lambda data, clock: 0.0,
                              0.2, 0.0186, inverted)
    deck = render("standin_scan", "stand-in scan", "standin", "tt", 25, 1.2, CASES / "standin_scan.sp", INPUTS,
                  ["Q", "Q_N"], PORTS, "CLK", "SCE", "RESET_B", "Q", relaxed, found, 0.2, models=False, step=STEP,
                  levels=levels | {"SET_B": 1})
    folder = tmp_path / f"{side}_{table}"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit().read_text())
    return {result.i2: result for result in run_deck(folder, expected=expected(found)).results}


@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_each_side_state_of_sce_ends_on_its_own_boundary_and_the_worse_is_written(tmp_path, table):
    found = {side: session(tmp_path, side, table) for side in SIDES}
    for side, results in found.items():
        for i2, clock_slew in enumerate(CLOCK_SLEWS):
            known = core_setup_ps(clock_slew) + shift_ps(side, table)
            assert results[i2].value * 1e12 == pytest.approx(known, abs=TOLERANCE_PS), (side, i2)
            assert results[i2].transients <= TRANSIENTS
    # the two side states lie 66.7 ps apart, and the later edge is written whichever side comes first
    for order in (list(SIDES), list(reversed(SIDES))):
        for i2, clock_slew in enumerate(CLOCK_SLEWS):
            written = worse_of([found[side][i2].value for side in order]) * 1e12
            worse = max(shift_ps(side, table) for side in SIDES)
            assert written == pytest.approx(core_setup_ps(clock_slew) + worse, abs=TOLERANCE_PS), (order, i2)


@pytest.mark.parametrize("values, worse", [([1.5e-10, 2.5e-10], 2.5e-10), ([2.5e-10, 1.5e-10], 2.5e-10),
                                           ([-8.7e-11, -8.1e-11, -9.0e-11], -8.1e-11)])
def test_the_worse_side_is_the_larger_value_in_any_order(values, worse):
    assert worse_of(values) == worse


def test_no_side_value_is_refused():
    with pytest.raises(PlanError, match="no side state"):
        worse_of([])
