import math

import numpy
import pytest

from jotchar.fit import pchip, written_table

# searched base grid of the constraint tables and the written index with 30.5 ps, ns
SLEWS = [0.0186, 0.05, 0.143, 0.267, 0.51636, 1.263, 1.78, 2.5074]
ADDED = 0.0305
WRITTEN = [0.0186, ADDED] + SLEWS[1:]
LOGS = numpy.log(SLEWS)

EXACT = dict(abs=1e-12, rel=0)


def grid(function):
    return numpy.array([[function(data, clock) for clock in SLEWS] for data in SLEWS])


def bent(data, clock):
    # setup that bends only below 50 ps of data slew
    return 0.05 + 0.005 * clock - 0.02 * math.exp(-data / 0.02)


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


# WRITTEN TABLE

def test_fitted_entry_against_a_hand_calculation():
    # PCHIP in log slew at 30.5 ps through the points at 18.6, 50 and 143 ps of one column, written out
    column = [0.10, 0.15, 0.17]
    x = [math.log(value) for value in (0.0186, 0.05, 0.143)]
    h0, h1 = x[1] - x[0], x[2] - x[1]
    d0, d1 = (column[1] - column[0]) / h0, (column[2] - column[1]) / h1
    # slope at 18.6 ps: the three-point end formula, kept because it has the sign of d0 and the slopes agree
    m0 = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
    # slope at 50 ps: the weighted harmonic mean of d0 and d1
    w1, w2 = 2 * h1 + h0, h1 + 2 * h0
    m1 = (w1 + w2) / (w1 / d0 + w2 / d1)
    t = (math.log(ADDED) - x[0]) / h0
    hand = ((2 * t**3 - 3 * t**2 + 1) * column[0] + (t**3 - 2 * t**2 + t) * h0 * m0
            + (-2 * t**3 + 3 * t**2) * column[1] + (t**3 - t**2) * h0 * m1)
    assert m0 > 0 and m1 > 0
    assert pchip(x, column, math.log(ADDED)) == pytest.approx(hand, **EXACT)
    # far from the straight line in slew, so that a fit in linear slew would not pass for it
    linear = column[0] + (ADDED - 0.0186) / (0.05 - 0.0186) * (column[1] - column[0])
    assert abs(hand - linear) > 1e-3

    table = numpy.array([[value] * 3 for value in column])
    values, fitted = written_table([0.0186, 0.05, 0.143], [0.0186, 0.05, 0.143], table,
                                   [0.0186, ADDED, 0.05, 0.143], [0.0186, 0.05, 0.143])
    assert [values[1][column] for column in range(3)] == pytest.approx([hand] * 3, **EXACT)
    assert fitted == [(1, 0), (1, 1), (1, 2)]


def test_written_table_keeps_searched_entries_and_fits_17():
    table = grid(lambda data, clock: 0.05 - 0.02 * math.exp(-data / 0.02) + 0.02 * math.exp(-clock / 0.02))
    values, fitted = written_table(SLEWS, SLEWS, table, WRITTEN, WRITTEN)
    values = numpy.array(values)
    assert values.shape == (9, 9)
    assert len(fitted) == 17
    assert set(fitted) == {(1, column) for column in range(9)} | {(row, 1) for row in range(9)}
    searched = [0] + list(range(2, 9))
    assert values[numpy.ix_(searched, searched)] == pytest.approx(table, **EXACT)

    # the added row down each column, then the added column along each row, crossing included
    new_row = [pchip(LOGS, table[:, column], math.log(ADDED)) for column in range(8)]
    assert values[1, searched] == pytest.approx(new_row, **EXACT)
    assert values[1, 1] == pytest.approx(pchip(LOGS, new_row, math.log(ADDED)), **EXACT)
    for row, searched_row in zip(searched, table):
        assert values[row, 1] == pytest.approx(pchip(LOGS, searched_row, math.log(ADDED)), **EXACT)


@pytest.mark.parametrize("shift, sign", [(-0.7, 1.0), (-0.1, -1.0)], ids=["shifted", "negated"])
def test_negative_tables_fit_alike(shift, sign):
    table = grid(bent)
    hold = sign * table + shift
    assert numpy.all(hold < 0)
    values, _ = written_table(SLEWS, SLEWS, table, WRITTEN, WRITTEN)
    negative, _ = written_table(SLEWS, SLEWS, hold, WRITTEN, WRITTEN)
    assert numpy.array(negative) == pytest.approx(sign * numpy.array(values) + shift, abs=1e-12)


# GARBLED INPUT

@pytest.mark.parametrize("index_1, index_2, values, written", [
    (SLEWS, SLEWS, numpy.full((8, 7), 0.1), WRITTEN),
    (SLEWS, SLEWS, numpy.full(8, 0.1), WRITTEN),
    (SLEWS, SLEWS, numpy.where(numpy.eye(8) > 0, numpy.nan, 0.1), WRITTEN),
    (SLEWS[::-1], SLEWS, numpy.full((8, 8), 0.1), WRITTEN),
    ([0.0] + SLEWS[1:], SLEWS, numpy.full((8, 8), 0.1), WRITTEN),
    (SLEWS, SLEWS, numpy.full((8, 8), 0.1), [0.0186, ADDED, 0.05]),
    (SLEWS, SLEWS, numpy.full((8, 8), 0.1), [0.01] + WRITTEN),
])
def test_written_table_refuses_garbled_input(index_1, index_2, values, written):
    with pytest.raises(ValueError):
        written_table(index_1, index_2, values, written, written)
