import math

REFERENCE_TOLERANCE = 0.01


class ChargeError(Exception):
    pass


def worst_over_states(values):
    """The largest of a pin's per-state capacitances, and the state it came from."""
    if not values:
        raise ChargeError("no side state was measured")
    for state, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ChargeError(f"side state {state} gave capacitance {value!r}, which is not a positive number")
    state = max(values, key=lambda key: (values[key], -key if isinstance(key, int) else 0))
    return values[state], state


def pin_capacitance(rise_by_state, fall_by_state):
    """rise_capacitance and fall_capacitance, each the largest over states, and capacitance as their mean."""
    rise, _ = worst_over_states(rise_by_state)
    fall, _ = worst_over_states(fall_by_state)
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}


def check_reference(measured, known):
    """The known capacitor in every session must read back within 1%, or the charge method is broken."""
    for edge, value in measured.items():
        if not math.isfinite(value) or abs(value - known) > REFERENCE_TOLERANCE * known:
            raise ChargeError(f"the known {known * 1e15:g} fF capacitor read {value * 1e15:.4g} fF on its {edge} edge")
