import json

import pytest

from jotchar.corners import find_corner
from jotchar.ngspice import run_deck
from jotchar.plan import REFERENCE_CAPACITANCE, plan_delay


@pytest.fixture(scope="module")
def charge_session(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    folder = plan_delay("sg13g2_dfrbp_1", find_corner("typ_1p20V_25C"), build, parts=("charge",), tag="charge")
    plan = json.loads((folder / "plan.json").read_text())
    return run_deck(folder, expected=plan["expected"])


def test_known_capacitor_reads_its_value(charge_session):
    # Q = C V for a linear capacitor, so the charge method must return C on both edges
    values = {result.table: result.value for result in charge_session.results if result.arc == "CREF"}
    assert sorted(values) == ["fall_capacitance", "rise_capacitance"]
    for value in values.values():
        assert value == pytest.approx(REFERENCE_CAPACITANCE, rel=0.01)


def test_every_pin_and_state_is_measured(charge_session):
    pins = {result.arc for result in charge_session.results}
    assert pins == {"CLK", "D", "RESET_B", "CREF"}
    assert charge_session.transients == 13
