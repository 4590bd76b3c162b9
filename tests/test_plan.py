import pytest

from jotchar.plan import PlanError, refine


def test_kit_delay_index_gains_points_only_in_wide_intervals():
    assert refine([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]) == [0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert refine([0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]) == [0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def test_split_starts_just_past_the_ratio():
    assert refine([1.0, 3.0]) == [1.0, 3.0]
    assert refine([1.0, 3.01]) == [1.0, 1.73, 3.01]
    assert refine([1.0, 9.0]) == [1.0, 3.0, 9.0]
    assert refine([1.0, 9.01]) == [1.0, 2.08, 4.33, 9.01]


@pytest.mark.parametrize("index", [[1.0], [1.0, 1.0], [2.0, 1.0], [0.0, 1.0], [-1.0, 1.0]])
def test_garbled_index_fails(index):
    with pytest.raises(PlanError):
        refine(index)


class Described:
    name = "sg13g2_dfrbp_1"

    def __init__(self, points):
        self.verify_delay = points


@pytest.mark.parametrize("point", [[0.0186, 0.012], [0.05, 0.0234], [0.0424, 0.00818]])
def test_planner_refuses_a_verify_point_on_the_grid(point):
    from jotchar.plan import refuse_unseen
    slews = refine([0.0186, 0.0966, 0.174])
    loads = refine([0.001, 0.0234, 0.039])
    with pytest.raises(PlanError, match="verify point"):
        refuse_unseen(Described([[0.05, 0.012], point]), slews, loads)
    refuse_unseen(Described([[0.05, 0.012]]), slews, loads)
