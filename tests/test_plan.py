import pytest

from jotchar.plan import PlanError, check_unseen, refine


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


SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
COVERING = [[0.0316, 0.00316], [0.316, 0.0316]]


def test_unseen_points_covering_every_interval_pass():
    check_unseen(Described(COVERING), SLEWS, LOADS)


# A decade is one interval here: 0.0126 and 0.0079 sit 10.0% and 10.2% of it from 0.01, 0.0124 and 0.0081 only 9.3% and 9.1%
@pytest.mark.parametrize("point", [[0.0126, 0.00316], [0.0316, 0.0079], [0.079, 0.00316], [0.0316, 0.00126]])
def test_unseen_point_just_outside_a_tenth_of_a_grid_value_passes(point):
    check_unseen(Described(COVERING + [point]), SLEWS, LOADS)


@pytest.mark.parametrize("point", [[0.0124, 0.00316], [0.0316, 0.0081], [0.081, 0.00316], [0.0316, 0.00124], [0.1, 0.00316]])
def test_unseen_point_within_a_tenth_of_a_grid_value_fails(point):
    with pytest.raises(PlanError, match="within 10%"):
        check_unseen(Described(COVERING + [point]), SLEWS, LOADS)


@pytest.mark.parametrize("point", [[0.005, 0.00316], [0.0316, 0.2]])
def test_unseen_point_beyond_the_grid_fails(point):
    with pytest.raises(PlanError, match="beyond"):
        check_unseen(Described(COVERING + [point]), SLEWS, LOADS)


def test_interval_without_an_unseen_point_fails():
    with pytest.raises(PlanError, match="no verify point in the slew intervals 0.1 to 1"):
        check_unseen(Described([[0.0316, 0.00316], [0.0316, 0.0316]]), SLEWS, LOADS)
    with pytest.raises(PlanError, match="no verify point in the load intervals 0.001 to 0.01"):
        check_unseen(Described([[0.0316, 0.0316], [0.316, 0.0316]]), SLEWS, LOADS)


def test_dfrbp_1_points_cover_its_refined_grid():
    from jotchar.cells import load_cell
    check_unseen(load_cell("sg13g2_dfrbp_1"), refine([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]),
                 refine([0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]))


def test_arcs_name_pin_timing_type_and_edge():
    from jotchar.plan import arcs_tag, parse_arcs
    chosen = parse_arcs("D:setup_rising:rise,D:hold_rising:fall")
    assert chosen == {("D", "setup_rising", "rise_constraint"), ("D", "hold_rising", "fall_constraint")}
    assert arcs_tag(chosen) == "arcs_D_hold_rising_fall_D_setup_rising_rise"
    for garbled in ("D:setup_rising", "D:setup_falling:rise", "D:setup_rising:up", ""):
        with pytest.raises(PlanError):
            parse_arcs(garbled)


def test_arcs_deck_holds_only_its_searches(tmp_path):
    import json
    from jotchar.corners import find_corner
    from jotchar.plan import arcs_tag, parse_arcs, plan_cell
    chosen = parse_arcs("D:setup_rising:rise")
    folder = plan_cell("sg13g2_dfrbp_1", find_corner("typ_1p20V_25C"), tmp_path, parts=("constraint",), arcs=chosen,
                       tag=arcs_tag(chosen))
    expected = json.loads((folder / "plan.json").read_text())["expected"]
    assert len(expected) == 49
    assert {(arc, table) for arc, table, _, _ in expected} == {("D:setup_rising", "rise_constraint")}
    assert folder.name == "arcs_D_setup_rising_rise"
    with pytest.raises(PlanError):
        plan_cell("sg13g2_dfrbp_1", find_corner("typ_1p20V_25C"), tmp_path, parts=("constraint",),
                  arcs=parse_arcs("Q:setup_rising:rise"), tag="wrong")
