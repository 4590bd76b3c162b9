import json
import os

import pytest

from jotchar.plan import PlanError, check_unseen, refine
from jotchar.cells import load_cell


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
    assert arcs_tag(chosen, 0.2) == "D_hold_rising_fall_pushout20_D_setup_rising_rise_pushout20"
    assert arcs_tag(chosen, None) == "D_hold_rising_fall_capture_D_setup_rising_rise_capture"
    for garbled in ("D:setup_rising", "D:setup_sideways:rise", "D:setup_rising:up", ""):
        with pytest.raises(PlanError):
            parse_arcs(garbled)


def test_a_table_to_the_other_edge_of_the_storage_pin_is_refused():
    # setup_falling is a latch's (GATE closes on its falling edge), never a table of the rising-edge flip-flop
    from jotchar.plan import cell_tables, parse_arcs
    assert cell_tables(load_cell("sg13g2_dlhq_1"), parse_arcs("D:setup_falling:rise")) == [
        ("D", "setup_falling", "rise_constraint")]
    for cell, arcs in (("sg13g2_dfrbp_1", "D:setup_falling:rise"), ("sg13g2_dlhq_1", "D:setup_rising:rise"),
                       ("sg13g2_dllrq_1", "D:hold_falling:fall")):
        with pytest.raises(PlanError, match="no constraint table"):
            cell_tables(load_cell(cell), parse_arcs(arcs))


def test_tables_keep_the_named_cells_tables_and_refuse_garbled_items():
    from jotchar.plan import kept_tables, parse_tables
    tables = parse_tables("sg13g2_dlhq_1:D:setup_falling:rise, sg13g2_dlhq_1:D:hold_falling:fall")
    assert tables == {"sg13g2_dlhq_1": {("D", "setup_falling", "rise_constraint"),
                                        ("D", "hold_falling", "fall_constraint")}}
    assert kept_tables(tables, "sg13g2_dfrbp_1") is None
    assert kept_tables(None, "sg13g2_dlhq_1") is None
    for garbled in ("sg13g2_dlhq_1:D:setup_falling", ":D:setup_falling:rise", "sg13g2_dlhq_1:D:setup:rise",
                    "sg13g2_dlhq_1:D:setup_falling:up", "", "sg13g2_dlhq_1:nothing", ":none",
                    "sg13g2_dlhq_1:none,sg13g2_dlhq_1:D:setup_falling:rise",
                    "sg13g2_dlhq_1:D:setup_falling:rise,sg13g2_dlhq_1:none"):
        with pytest.raises(PlanError):
            parse_tables(garbled)


def test_tables_none_keeps_no_table_of_that_cell():
    from jotchar.plan import cell_tables, kept_tables, parse_tables
    tables = parse_tables("sg13g2_dlhq_1:none,sg13g2_dfrbp_1:D:setup_rising:rise")
    assert tables == {"sg13g2_dlhq_1": set(), "sg13g2_dfrbp_1": {("D", "setup_rising", "rise_constraint")}}
    assert cell_tables(load_cell("sg13g2_dlhq_1"), kept_tables(tables, "sg13g2_dlhq_1")) == []
    assert len(cell_tables(load_cell("sg13g2_dllrq_1"), kept_tables(tables, "sg13g2_dllrq_1"))) == 4


@pytest.fixture(scope="module")
def planned(tmp_path_factory):
    from jotchar.corners import find_corner
    from jotchar.plan import plan_cell
    build = tmp_path_factory.mktemp("build")
    return build, plan_cell("sg13g2_dfrbp_1", find_corner("typ_1p20V_25C"), build)


def test_cell_plans_its_delay_deck_and_one_deck_a_table(planned):
    build, folders = planned
    names = sorted(folder.name for folder in folders)
    assert names == ["D_hold_rising_fall_pushout20", "D_hold_rising_rise_pushout20", "D_setup_rising_fall_pushout20",
                     "D_setup_rising_rise_pushout20", "sg13g2_dfrbp_1"]
    for folder in folders:
        assert (folder / ".spiceinit").is_file()
        include = [line for line in (folder / "deck.sp").read_text().splitlines() if line.startswith(".include")]
        # named relative to the run folder, so that a copied build gives the same deck
        assert include == [f".include {os.path.relpath(build / 'netlists' / 'sg13g2_dfrbp_1.sp', folder)}"]
        assert not include[0].split()[1].startswith("/")


def test_table_deck_searches_the_8_by_8_base_grid_first(planned):
    _, folders = planned
    plan = json.loads((folders[-1] / "plan.json").read_text())
    assert plan["data_slews"] == plan["clock_slews"] == plan["base"] == [0.0186, 0.05, 0.143, 0.267, 0.51636, 1.263,
                                                                         1.78, 2.5074]
    assert plan["round"] == 0 and plan["refine"]
    assert len(plan["expected"]) == 64
    assert plan["pushout"] == 0.2


def test_arcs_plan_the_same_deck_as_the_whole_cell(planned, tmp_path):
    from jotchar.corners import find_corner
    from jotchar.plan import parse_arcs, plan_cell
    build, folders = planned
    [alone] = plan_cell("sg13g2_dfrbp_1", find_corner("typ_1p20V_25C"), build, arcs=parse_arcs("D:setup_rising:rise"))
    whole = next(folder for folder in folders if folder.name == alone.name)
    assert (alone / "deck.sp").read_text() == (whole / "deck.sp").read_text()
    with pytest.raises(PlanError, match="no constraint table Q:setup_rising:rise_constraint"):
        plan_cell("sg13g2_dfrbp_1", find_corner("typ_1p20V_25C"), tmp_path, arcs=parse_arcs("Q:setup_rising:rise"))


def test_capture_deck_is_its_own_on_the_base_grid(planned):
    from jotchar.corners import find_corner
    from jotchar.plan import parse_arcs, plan_cell
    build, folders = planned
    [capture] = plan_cell("sg13g2_dfrbp_1", find_corner("typ_1p20V_25C"), build, arcs=parse_arcs("D:setup_rising:rise"),
                          pushout=None)
    assert capture.name == "D_setup_rising_rise_capture"
    assert "criterion=capture" in (capture / "deck.sp").read_text()
    assert "m_limit_" not in (capture / "deck.sp").read_text()
    plan = json.loads((capture / "plan.json").read_text())
    assert plan["data_slews"] == plan["clock_slews"] == [0.0186, 0.05, 0.143, 0.267, 0.51636, 1.263, 1.78, 2.5074]
    assert not plan["refine"]
    assert len(plan["expected"]) == 64


def test_expected_wall_time_is_transients_times_the_kinds_measured_time(planned, tmp_path):
    from jotchar.corners import find_corner
    from jotchar.plan import TRANSIENT_SECONDS, parse_arcs, plan_cell
    _, folders = planned
    plans = {folder.name: json.loads((folder / "plan.json").read_text()) for folder in folders}
    delay = plans["sg13g2_dfrbp_1"]
    assert delay["seconds"] == pytest.approx(delay["transients"] * TRANSIENT_SECONDS["delay"])
    table = plans["D_setup_rising_rise_pushout20"]
    assert table["seconds"] == pytest.approx(table["transients"] * TRANSIENT_SECONDS["flip-flop"])
    [latch] = plan_cell("sg13g2_dlhq_1", find_corner("typ_1p20V_25C"), tmp_path, arcs=parse_arcs("D:setup_falling:rise"))
    plan = json.loads((latch / "plan.json").read_text())
    assert plan["seconds"] == pytest.approx(plan["transients"] * TRANSIENT_SECONDS["latch"])


def test_every_delay_transient_takes_a_5_ps_maximum_step(planned):
    # a step that followed the input ramp moved output slews by up to 1.77 ps (doc/design_review.rst, row 16)
    _, folders = planned
    text = next(folder for folder in folders if folder.name == "sg13g2_dfrbp_1").joinpath("deck.sp").read_text()
    assert {line.split()[1] for line in text.splitlines() if line.startswith("tran ")} == {"5p"}


def test_tables_plan_the_delay_deck_and_the_named_tables_alone(tmp_path, capsys):
    from jotchar.cli import main
    arguments = ["plan", "--build", str(tmp_path), "--corner", "typ_1p20V_25C", "--cells", "sg13g2_dlhq_1"]
    assert main(arguments + ["--tables", "sg13g2_dlhq_1:D:setup_falling:rise"]) == 0
    folders = capsys.readouterr().out.split()
    assert [os.path.basename(folder) for folder in folders] == ["sg13g2_dlhq_1", "D_setup_falling_rise_pushout20"]
    for refused, text in ((["--tables", "sg13g2_dfrbp_1:D:setup_rising:rise"], "which --cells does not"),
                          (["--tables", "sg13g2_dlhq_1:D:setup_rising:rise"], "no constraint table"),
                          (["--tables", "sg13g2_dlhq_1:D:setup_falling:rise", "--arcs", "D:setup_falling:rise"],
                           "give one of them")):
        assert main(arguments + refused) == 1
        assert text in capsys.readouterr().err


def test_the_header_names_the_tables_that_tables_kept():
    from jotchar.assemble import header_lines
    from jotchar.corners import find_corner
    lines = header_lines(find_corner("typ_1p20V_25C"), [], {}, 0.2, False, {},
                         {"sg13g2_dlhq_1": {("D", "setup_falling", "rise_constraint")}, "sg13g2_dfrbp_1": set()})
    assert ("sg13g2_dlhq_1: constraint tables limited by --tables to D:setup_falling rise_constraint; the main job "
            "writes the others") in lines
    assert "sg13g2_dfrbp_1: constraint tables limited by --tables to none; the main job writes the others" in lines



def test_the_delay_index_is_the_kits_own_tables_not_the_template_they_name():
    # sg13g2_dfrbp_2's tables name TIMING_DELAY_7x7ds1 but carry loads up to 0.6 pF
    from jotchar.corners import find_corner, read_header
    from jotchar.plan import kit_delay_index, template_index
    shipped = find_corner("typ_1p20V_25C").shipped
    header = read_header(shipped)
    template = template_index(header, "TIMING_DELAY_7x7ds1")
    assert kit_delay_index(shipped, load_cell("sg13g2_dfrbp_1"), header) == template
    slews, loads = kit_delay_index(shipped, load_cell("sg13g2_dfrbp_2"), header)
    assert slews == template[0]
    assert loads == [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]
