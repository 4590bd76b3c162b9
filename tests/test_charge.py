import pytest

from jotchar.charge import ChargeError, check_reference, pin_capacitance, worst_over_states


def test_worst_over_states_in_both_orders():
    assert worst_over_states({0: 1.2e-3, 1: 1.7e-3}) == (1.7e-3, 1)
    assert worst_over_states({0: 1.7e-3, 1: 1.2e-3}) == (1.7e-3, 0)
    assert worst_over_states({0: 1.2e-3, 1: 1.7e-3, 2: 1.5e-3}) == (1.7e-3, 1)


def test_pin_capacitance_takes_each_edge_worst_and_their_mean():
    values = pin_capacitance({0: 1.0e-3, 1: 1.6e-3}, {0: 1.8e-3, 1: 1.1e-3})
    assert values["rise_capacitance"] == 1.6e-3
    assert values["fall_capacitance"] == 1.8e-3
    assert values["capacitance"] == pytest.approx(1.7e-3)


@pytest.mark.parametrize("values", [{}, {0: 1e-3, 1: float("nan")}, {0: -1e-3}, {0: 0.0}, {0: "1e-3"}])
def test_missing_or_garbled_states_fail(values):
    with pytest.raises(ChargeError):
        worst_over_states(values)


def test_reference_capacitor_within_one_percent():
    known = 2e-15
    check_reference({"rise": known * 1.0099, "fall": known * 0.9901}, known)
    for bad in (known * 1.0101, known * 0.9899, float("nan")):
        with pytest.raises(ChargeError):
            check_reference({"rise": known, "fall": bad}, known)
