import math

import numpy
import pytest

from jotchar.fit import BUDGET, LOO_LIMIT, centre, leave_one_out, pchip, refine_axis, refine_table

# base grid of the constraint tables, ns
SLEWS = [0.0186, 0.05, 0.143, 0.267, 0.51636, 1.263, 2.5074]
LOGS = numpy.log(SLEWS)

EXACT = dict(abs=1e-12, rel=0)


def grid(function):
    return numpy.array([[function(data, clock) for clock in SLEWS] for data in SLEWS])


def bent(data, clock):
    # setup that bends only below 50 ps of data slew
    return 0.05 + 0.005 * clock - 0.02 * math.exp(-data / 0.02)


def saturating(data, clock):
    # rises in log slew up to 267 ps of data slew, then flat
    return 0.01 * min(math.log(data / SLEWS[3]), 0.0) + 0.004 * clock


def inside(value, low, high):
    return low < value < high


# PCHIP

def test_pchip_keeps_a_straight_line():
    x = [0.0, 0.3, 1.0, 1.1, 4.0]
    y = [3 * value - 1 for value in x]
    between = numpy.linspace(0.0, 4.0, 81)
    assert pchip(x, y, between) == pytest.approx(3 * between - 1, **EXACT)


def test_pchip_two_points_is_the_line():
    assert pchip([1.0, 3.0], [2.0, -2.0], 2.5) == pytest.approx(-1.0, **EXACT)


def test_pchip_passes_through_the_data():
    x = [0.0, 1.0, 2.0, 4.0, 4.5]
    y = [0.2, -0.1, 0.4, 0.4, 1.0]
    assert pchip(x, y, x) == pytest.approx(y, **EXACT)


def test_pchip_does_not_overshoot_monotone_data():
    x = [0.0, 1.0, 1.2, 3.0, 3.1, 6.0]
    y = [0.0, 0.0, 1.0, 1.05, 3.0, 3.0]
    between = numpy.linspace(0.0, 6.0, 601)
    fitted = pchip(x, y, between)
    assert numpy.all(numpy.diff(fitted) >= -1e-15)
    for low, high, start, end in zip(x, x[1:], y, y[1:]):
        part = fitted[(between >= low) & (between <= high)]
        assert numpy.all(part >= start - 1e-15) and numpy.all(part <= end + 1e-15)


def test_pchip_against_hand_values():
    # x 0, 1, 2, 4 and y 0, 2, 3, 3.5: steps 1, 1, 2 and secants 2, 1, 0.25
    # slope at 1: weights 3 and 3, 6 / (3 / 2 + 3 / 1) = 4/3
    # slope at 2: weights 5 and 4, 9 / (5 / 1 + 4 / 0.25) = 3/7
    # x = 1.5 is t = 0.5: 0.5 * 2 + 0.125 * 4/3 + 0.5 * 3 - 0.125 * 3/7 = 2.5 + 19/168
    assert pchip([0, 1, 2, 4], [0, 2, 3, 3.5], 1.5) == pytest.approx(2.5 + 19 / 168, **EXACT)

    # end slope at 0: ((2 * 1 + 1) * 2 - 1 * 1) / 2 = 2.5
    # x = 0.5: 0.125 * 2.5 + 0.5 * 2 - 0.125 * 4/3
    assert pchip([0, 1, 2, 4], [0, 2, 3, 3.5], 0.5) == pytest.approx(0.3125 + 1 - 1 / 6, **EXACT)


def test_pchip_end_slope_limits():
    # secants 1 and -10: end slope (3 + 10) / 2 = 6.5 is cut to 3 times the secant, 3
    assert pchip([0, 1, 2], [0, 1, -9], 0.5) == pytest.approx(0.125 * 3 + 0.5, **EXACT)

    # secants 1 and 5: end slope (3 - 5) / 2 = -1 turns against the secant and is zeroed
    # slope at 1: 6 / (3 / 1 + 3 / 5) = 5/3
    assert pchip([0, 1, 2], [0, 1, 6], 0.5) == pytest.approx(0.5 - 0.125 * 5 / 3, **EXACT)


@pytest.mark.parametrize("x, y, x_new", [
    ([0, 1, 2], [0, 1], 0.5),
    ([0, 1, 1, 2], [0, 1, 2, 3], 0.5),
    ([0, 2, 1], [0, 1, 2], 0.5),
    ([0, float("nan"), 2], [0, 1, 2], 0.5),
    ([0, 1, 2], [0, float("nan"), 2], 0.5),
    ([0, 1, 2], [0, 1, 2], float("nan")),
    ([1.0], [1.0], 1.0),
    ([[0, 1], [2, 3]], [0, 1], 0.5),
    ([0, 1, 2], [0, 1, 2], 2.5),
])
def test_pchip_refuses_garbled_input(x, y, x_new):
    with pytest.raises(ValueError):
        pchip(x, y, x_new)


def test_centre_is_the_geometric_mean():
    assert centre(0.0186, 0.05) == pytest.approx(math.sqrt(0.0186 * 0.05), **EXACT)
    assert math.log(centre(0.267, 0.51636)) == pytest.approx((math.log(0.267) + math.log(0.51636)) / 2, **EXACT)
    with pytest.raises(ValueError):
        centre(0.05, 0.0186)
    with pytest.raises(ValueError):
        centre(0.0, 0.05)


# LEAVE ONE OUT

def line_with_bump(slope, bump):
    """A line in log slew with the entry at 267 ps raised by bump, and its own leave-one-out error there."""
    values = 0.01 + slope * LOGS
    values[3] += bump
    # the other six points stay on the line, which PCHIP keeps
    expected = (0.01 + slope * math.log(SLEWS[3])) - values[3]
    return values, expected


@pytest.mark.parametrize("slope", [0.003, -0.003], ids=["rising", "falling"])
@pytest.mark.parametrize("bump, missed", [(0.00101, True), (0.00099, False)], ids=["past", "inside"])
def test_leave_one_out_at_the_limit(slope, bump, missed):
    values, expected = line_with_bump(slope, bump)
    assert abs(expected) == pytest.approx(bump, abs=1e-15)

    errors = dict(leave_one_out(SLEWS, values))
    assert sorted(errors) == [1, 2, 3, 4, 5]
    assert errors[3] == pytest.approx(expected, abs=1e-15)
    assert (abs(errors[3]) > LOO_LIMIT) == missed
    assert all(abs(errors[position]) < LOO_LIMIT for position in (1, 2, 4, 5))


@pytest.mark.parametrize("slope", [0.003, -0.003], ids=["rising", "falling"])
@pytest.mark.parametrize("bump, missed", [(0.00101, True), (0.00099, False)], ids=["past", "inside"])
@pytest.mark.parametrize("axis", [1, 2])
def test_leave_one_out_limit_in_a_table(slope, bump, missed, axis):
    values, _ = line_with_bump(slope, bump)
    table = numpy.array([values + 0.001 * row for row in range(3)])  # curves along axis 2
    other = [0.0186, 0.143, 2.5074]
    if axis == 1:
        table = table.T
        refined = refine_table(SLEWS, other, table)
    else:
        refined = refine_table(other, SLEWS, table)

    assert refined.fitted == []
    if missed:
        assert [(entry.axis, entry.low, entry.high) for entry in refined.condemned] == [
            (axis, 0.143, 0.267), (axis, 0.267, 0.51636)]
        assert all(abs(entry.error) == pytest.approx(bump, abs=1e-15) for entry in refined.condemned)
    else:
        assert refined.condemned == []


def test_leave_one_out_needs_an_interior_point():
    assert leave_one_out([0.0186, 0.05], [0.1, 0.2]) == []


# REFINEMENT

def test_bend_in_the_first_interval_gains_its_centre():
    table = grid(bent)
    refined = refine_table(SLEWS, SLEWS, table)
    added = centre(0.0186, 0.05)

    assert refined.index_1 == [0.0186, added] + SLEWS[1:]
    assert refined.index_2 == SLEWS
    assert [(entry.axis, entry.value, entry.level) for entry in refined.fitted] == [(1, added, 1)]
    assert refined.fitted[0].difference > BUDGET
    assert refined.condemned == []

    # simulated rows kept, the new row fitted along axis 1
    values = numpy.array(refined.values)
    assert values.shape == (8, 7)
    assert values[[0, 2, 3, 4, 5, 6, 7]] == pytest.approx(table, **EXACT)
    for column in range(7):
        assert values[1, column] == pytest.approx(pchip(LOGS, table[:, column], math.log(added)), **EXACT)

    # the fit sits away from the straight line in slew
    weight = (added - 0.0186) / (0.05 - 0.0186)
    linear = table[0] + weight * (table[1] - table[0])
    assert numpy.max(numpy.abs(values[1] - linear)) > BUDGET
    assert numpy.all((values[1] > table[0]) & (values[1] < table[1]))


def test_strong_bend_halves_twice_at_most():
    line = [0.1 - 0.04 * math.exp(-slew / 0.025) for slew in SLEWS]
    refined = refine_axis(SLEWS, [line])
    first = centre(0.0186, 0.05)
    second = centre(first, 0.05)

    assert [(entry.value, entry.level) for entry in refined.fitted] == [
        (first, 1), (centre(0.05, 0.143), 1), (second, 2)]
    assert refined.index == sorted(SLEWS + [first, second, centre(0.05, 0.143)])
    assert refine_axis(SLEWS, [line], levels=1).index == sorted(SLEWS + [first, centre(0.05, 0.143)])


@pytest.mark.parametrize("function", [
    lambda data, clock: 0.12,
    lambda data, clock: 0.1 + 0.003 * data - 0.002 * clock + 0.001 * data * clock,
], ids=["constant", "bilinear"])
def test_flat_table_gains_nothing(function):
    table = grid(function)
    refined = refine_table(SLEWS, SLEWS, table)
    assert refined.index_1 == SLEWS and refined.index_2 == SLEWS
    assert refined.fitted == [] and refined.condemned == []
    assert numpy.array(refined.values) == pytest.approx(table, **EXACT)


def test_kink_condemns_its_intervals():
    table = grid(saturating)
    refined = refine_table(SLEWS, SLEWS, table)
    condemned = [(entry.axis, entry.low, entry.high) for entry in refined.condemned]

    # both intervals next to the kink at 267 ps
    assert (1, 0.143, 0.267) in condemned
    assert (1, 0.267, 0.51636) in condemned
    assert all(entry.axis == 1 and abs(entry.error) > LOO_LIMIT for entry in refined.condemned)

    # no fitted point inside, though the fit asked for one
    assert any(entry.difference > BUDGET for entry in refined.condemned)
    for entry in refined.condemned:
        assert not any(inside(value, entry.low, entry.high) for value in refined.index_1)
        assert not any(point.axis == 1 and inside(point.value, entry.low, entry.high) for point in refined.fitted)

    # the first interval, away from the kink, is still fitted
    assert centre(0.0186, 0.05) in refined.index_1


@pytest.mark.parametrize("function", [bent, saturating], ids=["bent", "kink"])
@pytest.mark.parametrize("shift, sign", [(-0.7, 1.0), (-0.1, -1.0)], ids=["shifted", "negated"])
def test_negative_tables_behave_alike(function, shift, sign):
    table = grid(function)
    hold = sign * table + shift
    assert numpy.all(hold < 0)

    refined = refine_table(SLEWS, SLEWS, table)
    negative = refine_table(SLEWS, SLEWS, hold)
    assert negative.index_1 == refined.index_1
    assert negative.index_2 == refined.index_2
    assert [entry.value for entry in negative.fitted] == [entry.value for entry in refined.fitted]
    assert [(entry.low, entry.high) for entry in negative.condemned] == [
        (entry.low, entry.high) for entry in refined.condemned]
    assert numpy.array(negative.values) == pytest.approx(sign * numpy.array(refined.values) + shift, abs=1e-12)


def test_new_row_and_column_cross():
    # bends along both axes
    table = grid(lambda data, clock: 0.05 - 0.02 * math.exp(-data / 0.02) + 0.02 * math.exp(-clock / 0.02))
    refined = refine_table(SLEWS, SLEWS, table)
    added = centre(0.0186, 0.05)
    assert refined.index_1 == [0.0186, added] + SLEWS[1:]
    assert refined.index_2 == [0.0186, added] + SLEWS[1:]

    values = numpy.array(refined.values)
    new_row = [pchip(LOGS, table[:, column], math.log(added)) for column in range(7)]
    assert values[1, [0, 2, 3, 4, 5, 6, 7]] == pytest.approx(new_row, **EXACT)
    assert values[1, 1] == pytest.approx(pchip(LOGS, new_row, math.log(added)), **EXACT)


# GARBLED INPUT

@pytest.mark.parametrize("index_1, index_2, values", [
    (SLEWS, SLEWS, numpy.full((7, 6), 0.1)),
    (SLEWS, SLEWS, numpy.full(7, 0.1)),
    (SLEWS, SLEWS, numpy.where(numpy.eye(7) > 0, numpy.nan, 0.1)),
    (SLEWS[::-1], SLEWS, numpy.full((7, 7), 0.1)),
    (SLEWS, [0.0186, 0.05, 0.05, 0.267, 0.51636, 1.263, 2.5074], numpy.full((7, 7), 0.1)),
    ([0.0, 0.05, 0.143, 0.267, 0.51636, 1.263, 2.5074], SLEWS, numpy.full((7, 7), 0.1)),
    (SLEWS[:1], SLEWS, numpy.full((1, 7), 0.1)),
])
def test_refine_table_refuses_garbled_input(index_1, index_2, values):
    with pytest.raises(ValueError):
        refine_table(index_1, index_2, values)


def test_leave_one_out_refuses_garbled_input():
    with pytest.raises(ValueError):
        leave_one_out(SLEWS, [0.1] * 6)
    with pytest.raises(ValueError):
        leave_one_out(SLEWS[::-1], [0.1] * 7)
    with pytest.raises(ValueError):
        leave_one_out(SLEWS, [0.1, 0.1, float("nan"), 0.1, 0.1, 0.1, 0.1])
