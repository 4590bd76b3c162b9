import math

import pytest

from jotchar import refine
from jotchar.refine import RefineError, at_cap, next_step, split_values, table_estimates

DATA = [0.1, 0.2, 0.4, 0.8]
CLOCK = [0.1, 0.3, 0.9]


def by_data(function, data=DATA, clock=CLOCK):
    return [[function(one) for _ in clock] for one in data]


# HAND CALCULATION
# f = a x^2 along the data axis has f[x0, x1, x2] = a, so the last interval (0.4 to 0.8 ns, h = 0.4 ns) is
# estimated at h^2/4 a = 0.04 a. Its linearly interpolated value at the log-centre is about 0.359 a, far below
# 40 ps at these a, so the bound is 2 ps and a third of it is met at a = 0.002 / 3 / 0.04 = 0.016667 ns^-1.

THRESHOLD = 0.002 / 3 / 0.04


@pytest.mark.parametrize("share, split", [(1.01, True), (0.99, False)])
def test_last_interval_splits_just_past_a_third_of_its_bound(share, split):
    a = THRESHOLD * share
    estimates = table_estimates(DATA, CLOCK, by_data(lambda x: a * x * x))
    [last] = [one for one in estimates["data"] if one.interval == 2 and one.row == 0]
    assert last.error == pytest.approx(0.04 * a, rel=1e-12)
    assert last.value == pytest.approx(a * (0.16 + (math.sqrt(0.32) - 0.4) / 0.4 * 0.48), rel=1e-12)
    assert last.bound == 0.002
    step = next_step(DATA, DATA, CLOCK, by_data(lambda x: a * x * x), 0)
    assert step.data == ([0.566] if split else [])
    assert step.clock == []


def test_bound_is_five_percent_of_a_large_value():
    # 2 ns plus a x^2 has a 5% bound of about 100 ps, so the same curvature that splits near zero does not
    a = THRESHOLD * 1.5
    assert next_step(DATA, DATA, CLOCK, by_data(lambda x: a * x * x), 0).data == [0.566]
    assert next_step(DATA, DATA, CLOCK, by_data(lambda x: 2.0 + a * x * x), 0).data == []


def test_row_near_zero_splits_where_the_largest_estimate_sits_on_a_large_row():
    # the same curvature on every clock row, so the same estimate; the first row's values are large, the last's
    # near zero, and only the last row's own bound flags the interval
    a = THRESHOLD * 1.5
    values = [[offset + a * x * x for offset in (1.0, 0.5, 0.0)] for x in DATA]
    estimates = [one for one in table_estimates(DATA, CLOCK, values)["data"] if one.interval == 2]
    assert [one.error for one in estimates] == pytest.approx([0.04 * a] * 3)
    assert [one.flagged for one in estimates] == [False, False, True]
    flagged = at_cap(DATA, CLOCK, values)["data"]
    assert [(one.interval, one.row) for one in flagged] == [(2, 2)]


@pytest.mark.parametrize("mirror", [False, True])
def test_neighbour_is_the_side_with_the_larger_second_difference(mirror):
    # a kink on one side of the middle interval only; mirrored, the other side
    index = [1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 0.0, 1.0]
    if mirror:
        values = values[::-1]
    points = refine.neighbour(index, values, 1)
    assert points == ((1, 2, 3) if not mirror else (0, 1, 2))


def test_ends_of_an_axis_take_their_only_neighbour():
    index = [1.0, 2.0, 3.0, 4.0]
    assert refine.neighbour(index, [0.0, 1.0, 5.0, 2.0], 0) == (0, 1, 2)
    assert refine.neighbour(index, [0.0, 1.0, 5.0, 2.0], 2) == (1, 2, 3)


def test_first_interval_is_never_split_and_stays_listed():
    # the curvature sits in the first interval and the second; only the second is cut
    values = by_data(lambda x: 0.05 if x <= 0.1 else 0.0)
    estimates = table_estimates(DATA, CLOCK, values)
    assert any(one.interval == 0 and one.flagged for one in estimates["data"])
    new = next_step(DATA, DATA, CLOCK, values, 0).data
    assert new and all(0.2 < value < 0.4 for value in new)
    assert 0 in [one.interval for one in at_cap(DATA, CLOCK, values)["data"]]


def test_room_goes_to_the_largest_ratio_over_the_square_of_its_parts():
    # ratios of a round-1 clock axis: 3 values to the worst interval and one each to the next three
    index = [0.0186, 0.05, 0.143, 0.267, 0.51636, 1.263, 1.78, 2.5074]
    ratios = {2: 0.38, 3: 2.42, 4: 7.36, 5: 1.18, 6: 1.33}
    estimates = [refine.Estimate(k, 0, ratio * 0.002, 0.0) for k, ratio in ratios.items()]
    assert refine.allocation(index, estimates, 6) == {3: 2, 4: 4, 5: 2, 6: 2}
    new = split_values(index, estimates, 6)
    assert [value for value in new if 0.51636 < value < 1.263] == [0.646, 0.808, 1.01]
    # with room for one, the worst interval alone is halved
    assert split_values(index, estimates, 1) == [0.808]


@pytest.mark.parametrize("order", [1, -1])
def test_ratios_equal_to_two_decimals_go_to_the_wider_interval(order):
    index = [0.1, 0.2, 0.3, 0.9, 1.0]
    ratios = [0.334, 0.3336][::order]
    estimates = [refine.Estimate(1, 0, ratios[0] * 0.002, 0.0), refine.Estimate(2, 0, ratios[1] * 0.002, 0.0)]
    assert split_values(index, estimates, 1) == [0.52]


WIDE = [0.01 * 2 ** k for k in range(10)]


@pytest.mark.parametrize("order", [1, -1])
def test_cap_takes_the_largest_ratios_and_keeps_index_order(order):
    # eight intervals past the first flag; the room of 6 takes the six largest ratios, whichever way they run
    ratios = [1 + 0.1 * k * order for k in range(8)]
    estimates = [refine.Estimate(interval, 0, ratio * 0.002, 0.0) for interval, ratio in zip(range(1, 9), ratios)]
    estimates.append(refine.Estimate(0, 0, 0.1, 0.0))  # the first interval, never split
    chosen = split_values(WIDE, estimates, 6)
    kept = range(3, 9) if order == 1 else range(1, 7)
    assert chosen == [refine.rounded(math.sqrt(WIDE[k] * WIDE[k + 1])) for k in kept]


def test_worst_row_of_an_interval_is_the_largest_ratio_in_either_order():
    rows = [refine.Estimate(1, 0, 0.001, 0.0), refine.Estimate(1, 1, 0.0015, 0.0)]
    assert refine.worst_by_interval(rows)[1].row == 1
    assert refine.worst_by_interval(rows[::-1])[1].row == 1


def test_room_counts_the_values_added_before():
    a = THRESHOLD * 4
    values = by_data(lambda x: a * x * x)
    added = [0.283, 0.566, 0.7, 0.75, 0.78, 0.79]
    data = sorted(DATA + added)
    table = [[a * x * x for _ in CLOCK] for x in data]
    assert next_step(DATA, data, CLOCK, table, 1).data == []
    assert next_step(DATA, DATA, CLOCK, values, 0).data != []


def test_no_fourth_round():
    a = THRESHOLD * 100
    values = by_data(lambda x: a * x * x)
    assert next_step(DATA, DATA, CLOCK, values, 3).done
    assert not next_step(DATA, DATA, CLOCK, values, 2).done


@pytest.mark.parametrize("values, message", [
    ([[0.0, 0.0, 0.0]] * 3, "does not fit"),
    ([[0.0, 0.0, None]] + [[0.0] * 3] * 3, "hole"),
    ([[0.0, 0.0, float("nan")]] + [[0.0] * 3] * 3, "non-finite"),
])
def test_garbled_tables_are_refused(values, message):
    with pytest.raises(RefineError, match=message):
        table_estimates(DATA, CLOCK, values)


@pytest.mark.parametrize("axis", [[0.1, 0.2], [0.1, 0.3, 0.2], [0.0, 0.1, 0.2], [0.1, float("inf"), 0.3]])
def test_bad_axes_are_refused(axis):
    with pytest.raises(RefineError):
        table_estimates(axis, CLOCK, [[0.0] * 3 for _ in axis])


def test_cubic_weights_reproduce_a_cubic_and_take_both_neighbours():
    index = [0.1, 0.2, 0.5, 1.1, 2.0]
    assert refine.around(index, 2) == (1, 2, 3, 4)
    assert refine.around(index, 3) == (2, 3, 4)
    assert refine.around(index, 0) == (0, 1, 2)

    def cubic(x):
        return 3 - 2 * x + 5 * x * x - 0.7 * x ** 3
    weights = refine.weights(index, (1, 2, 3, 4), 0.7)
    assert sum(w * cubic(index[p]) for w, p in zip(weights, (1, 2, 3, 4))) == pytest.approx(cubic(0.7))
