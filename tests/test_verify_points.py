import math

import pytest

from jotchar import refine
from jotchar.verify_constraint import POINTS, ConstraintError, axis_picks, generated_points

SEARCHED = [0.0186, 0.05, 0.143, 0.267, 0.51636, 1.263, 1.78, 2.5074]
WRITTEN = [0.0186, 0.0305] + SEARCHED[1:]
FITTED = [0.0305]


def table(function, data=WRITTEN, clock=WRITTEN):
    return [[function(d, c) for c in clock] for d in data]


def plain(d, c):
    """Smooth and small in curvature, every corner different."""
    return 0.1 + 0.02 * d - 0.013 * c + 0.001 * d * c


def centre(low, high):
    return math.sqrt(low * high)


def test_points_are_off_the_grid_and_cover_both_ends_of_both_axes():
    points, flagged = generated_points(WRITTEN, WRITTEN, table(plain), FITTED)
    assert flagged == 0
    assert 6 <= len(points) <= POINTS
    for data, clock in points:
        on_data = any(math.isclose(data, one) for one in WRITTEN)
        on_clock = any(math.isclose(clock, one) for one in WRITTEN)
        assert not (on_data and on_clock)
    first, last = centre(WRITTEN[0], WRITTEN[1]), centre(WRITTEN[-2], WRITTEN[-1])
    assert any(math.isclose(data, first) for data, _ in points) and any(math.isclose(data, last) for data, _ in points)
    assert any(math.isclose(clock, first) for _, clock in points)
    assert any(math.isclose(clock, last) for _, clock in points)
    assert (first, first) in points and (last, last) in points


@pytest.mark.parametrize("row", [2, 6])
def test_an_axis_point_sits_on_the_row_of_the_largest_ratio(row):
    # the same curvature along the data axis on every row, which is straight in clock slew and crosses zero on one
    # row, in either place; that row's 2 ps bound gives it the largest ratio
    bend = SEARCHED[row]

    def function(d, c):
        return 3 * (c - bend) + 0.004 * (d - 0.37) ** 2
    points, flagged = generated_points(WRITTEN, WRITTEN, table(function), FITTED)
    assert flagged == 0
    middle = [centre(low, high) for low, high in zip(WRITTEN[1:-2], WRITTEN[2:-1])]
    data_points = [(data, clock) for data, clock in points if any(math.isclose(data, one) for one in middle)]
    assert len(data_points) == 2 and all(clock == bend for _, clock in data_points)


def test_flagged_interval_gets_its_point_and_is_counted():
    # a x^2 on rows straight in clock slew, near zero on the 0.05 ns row, flags the two widest data intervals
    # there (estimates 0.98 and 0.93 ps against 2 ps)
    def function(d, c):
        return 3 * (c - 0.05) + 0.002 + 0.007 * d * d
    values = table(function)
    left = refine.at_cap(SEARCHED, SEARCHED, [[values[WRITTEN.index(d)][WRITTEN.index(c)] for c in SEARCHED]
                                              for d in SEARCHED])
    assert sorted(one.interval for one in left["data"]) == [4, 6] and left["clock"] == []
    points, flagged = generated_points(WRITTEN, WRITTEN, values, FITTED)
    assert flagged == 2
    assert (centre(1.78, 2.5074), 0.05) in points and (centre(0.51636, 1.263), 0.05) in points


def test_every_flagged_interval_keeps_its_point_past_ten():
    # curvature along both axes on a row near zero flags more intervals than ten points hold
    def function(d, c):
        return 0.002 + 0.2 * (math.sqrt(d) - 0.5) ** 2 + 0.2 * (math.sqrt(c) - 0.5) ** 2
    values = table(function)
    searched = [[values[WRITTEN.index(d)][WRITTEN.index(c)] for c in SEARCHED] for d in SEARCHED]
    left = refine.at_cap(SEARCHED, SEARCHED, searched)
    points, flagged = generated_points(WRITTEN, WRITTEN, values, FITTED)
    assert len(points) > POINTS
    data_centres = {round(centre(SEARCHED[one.interval], SEARCHED[one.interval + 1]), 9) for one in left["data"]
                    if one.interval > 0}
    assert data_centres <= {round(data, 9) for data, _ in points}


def test_centred_points_give_way_to_flagged_intervals():
    # three flagged interior intervals on the data axis take 5 points there, 4 on the clock axis leave one centred
    estimates = [refine.Estimate(k, 0, (0.5 if k in (2, 4, 5) else 0.1) * 0.002, 0.0) for k in range(7)]
    picks = axis_picks(WRITTEN, SEARCHED, estimates, {SEARCHED[2], SEARCHED[4], SEARCHED[5]})
    assert [k for k, _, _ in picks] == [0, 7, 3, 5, 6]
    assert [kind for _, _, kind in picks] == ["end", "end", "flagged", "flagged", "flagged"]


def test_first_last_and_flagged_intervals_keep_their_points_before_the_others(monkeypatch):
    # five flagged clock intervals: 4 ends and 5 flagged leave room for one more point, a data-axis other
    from jotchar import verify_constraint
    flags = {"data": [], "clock": [refine.Estimate(k, 0, 0.001, 0.0) for k in (1, 2, 3, 4, 5)]}
    monkeypatch.setattr(verify_constraint.refine, "at_cap", lambda *arguments: flags)
    points, flagged = generated_points(WRITTEN, WRITTEN, table(plain), FITTED)
    assert flagged == 5 and len(points) == POINTS
    clock_centres = {round(centre(low, high), 9) for low, high in zip(SEARCHED[1:6], SEARCHED[2:7])}
    assert clock_centres <= {round(clock, 9) for _, clock in points}
    first, last = centre(WRITTEN[0], WRITTEN[1]), centre(WRITTEN[-2], WRITTEN[-1])
    assert (first, first) not in points and (last, last) not in points


def test_table_whose_flagged_intervals_need_eleven_points_gets_eleven(monkeypatch):
    from jotchar import verify_constraint
    flags = {"data": [refine.Estimate(k, 0, 0.001, 0.0) for k in (1, 2, 3)],
             "clock": [refine.Estimate(k, 0, 0.001, 0.0) for k in (1, 2, 3, 4)]}
    monkeypatch.setattr(verify_constraint.refine, "at_cap", lambda *arguments: flags)
    points, flagged = generated_points(WRITTEN, WRITTEN, table(plain), FITTED)
    assert flagged == 7 and len(points) == 11


def fabricated(ratios_data, ratios_clock, rows_data, rows_clock):
    """Estimates with the given ratio and row for each searched interval of each axis (bound 2 ps, value 0)."""
    return {"data": [refine.Estimate(k, row, ratio * 0.002, 0.0) for k, (ratio, row) in enumerate(zip(ratios_data, rows_data))],
            "clock": [refine.Estimate(k, row, ratio * 0.002, 0.0) for k, (ratio, row) in enumerate(zip(ratios_clock, rows_clock))]}


# Seven searched intervals an axis; a written interval takes the estimate of the searched one that holds it, so the
# written intervals 1 to 6 (0.0305 to 1.78 ns) are ranked by the searched intervals 0 to 5.
RATIOS = [0.05, 0.2, 0.1, 0.3, 0.25, 0.15, 0.05]
ROWS = [0, 1, 2, 3, 4, 5, 6]


@pytest.mark.parametrize("order", [1, -1])
def test_generated_points_against_a_list_worked_by_hand(monkeypatch, order):
    from jotchar import verify_constraint
    # the other order swaps the two largest ratios
    data_ratios = RATIOS if order == 1 else [0.05, 0.2, 0.1, 0.25, 0.3, 0.15, 0.05]
    estimates = fabricated(data_ratios, RATIOS, ROWS, ROWS[::-1])
    monkeypatch.setattr(verify_constraint.refine, "table_estimates", lambda *arguments: estimates)
    monkeypatch.setattr(verify_constraint.refine, "at_cap", lambda *arguments: {"data": [], "clock": []})
    points, flagged = generated_points(WRITTEN, WRITTEN, table(plain), FITTED)
    c = centre
    if order == 1:
        # data: the ends, then written 4 (searched 3, ratio 0.3) and written 5 (searched 4, 0.25), each on its row
        data_points = [(c(0.0186, 0.0305), SEARCHED[0]), (c(1.78, 2.5074), SEARCHED[6]),
                       (c(0.267, 0.51636), SEARCHED[3]), (c(0.51636, 1.263), SEARCHED[4])]
    else:
        # 0.3 now on searched 4 (written 5) and 0.25 on searched 3 (written 4), taken in that order
        data_points = [(c(0.0186, 0.0305), SEARCHED[0]), (c(1.78, 2.5074), SEARCHED[6]),
                       (c(0.51636, 1.263), SEARCHED[4]), (c(0.267, 0.51636), SEARCHED[3])]
    clock_points = [(SEARCHED[6], c(0.0186, 0.0305)), (SEARCHED[0], c(1.78, 2.5074)),
                    (SEARCHED[3], c(0.267, 0.51636)), (SEARCHED[2], c(0.51636, 1.263))]
    centred = [(c(0.0186, 0.0305), c(0.0186, 0.0305)), (c(1.78, 2.5074), c(1.78, 2.5074))]
    assert flagged == 0
    expected = data_points[:2] + clock_points[:2] + data_points[2:] + clock_points[2:] + centred
    assert len(points) == len(expected) == 10
    assert [value for point in points for value in point] == \
        pytest.approx([value for point in expected for value in point], rel=1e-12)
