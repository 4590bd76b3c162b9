import pytest
from liberty.parser import parse_liberty

from jotchar.corners import read_header
from jotchar.liberty import Arc, CellView, Pin, Table, library_group

from conftest import FIXTURES

HEADER = FIXTURES / "sg13g2_stdcell_typ_1p20V_25C.header.lib"


class Point:
    vdd, temp = 0.972, 85.0


def cell_with(table):
    pin = Pin("Q", "output", {"function": "IQ"}, [Arc("CLK", "rising_edge", "non_unate", {"cell_rise": table})])
    return CellView("sg13g2_dfrbp_1", 52.6176, "ff", {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"}, [pin])


def test_table_of_another_size_gets_its_own_template():
    table = Table("jotchar_delay_2x3", [0.02, 0.2], [0.001, 0.01, 0.1], [[1, 2, 3], [4, 5, 6]], base="TIMING_DELAY_7x7ds1")
    text = str(library_group(read_header(HEADER), "jotchar_test", Point, [cell_with(table)], "test"))
    library = parse_liberty(text)
    templates = {str(group.args[0]).strip('"'): group for group in library.groups if group.group_name == "lu_table_template"}
    made = templates["jotchar_delay_2x3"]
    assert str(made["index_1"][0]).strip('"') == "0.02, 0.2"
    assert str(made["index_2"][0]).strip('"') == "0.001, 0.01, 0.1"
    assert made["variable_1"] == "input_net_transition"
    assert "TIMING_DELAY_7x7ds1" in templates


def test_kit_sized_table_keeps_the_kit_template():
    table = Table("TIMING_DELAY_7x7ds1", [0.02, 0.2], [0.001, 0.01], [[1, 2], [3, 4]])
    text = str(library_group(read_header(HEADER), "jotchar_test", Point, [cell_with(table)], "test"))
    assert "jotchar_delay" not in text


def test_derived_template_needs_its_kit_template():
    table = Table("jotchar_delay_2x2", [0.02, 0.2], [0.001, 0.01], [[1, 2], [3, 4]], base="NO_SUCH_TEMPLATE")
    with pytest.raises(ValueError, match="NO_SUCH_TEMPLATE"):
        library_group(read_header(HEADER), "jotchar_test", Point, [cell_with(table)], "test")


def test_constraint_arcs_have_their_own_template_and_no_timing_sense():
    index = [0.0186, 0.0305, 0.05]
    setup = Table("jotchar_constraint_3x3", index, index, [[0.11, 0.1, 0.09], [0.12, 0.11, 0.1], [0.13, 0.12, 0.11]],
                  base="CONSTRAINT_4x4")
    hold = Table("jotchar_constraint_3x3", index, index, [[-0.05, -0.04, -0.03], [-0.06, -0.05, -0.04],
                                                           [-0.07, -0.06, -0.05]], base="CONSTRAINT_4x4")
    pin = Pin("D", "input", {}, [Arc("CLK", "setup_rising", None, {"rise_constraint": setup}),
                                 Arc("CLK", "hold_rising", None, {"rise_constraint": hold})])
    cell = CellView("sg13g2_dfrbp_1", 52.6176, "ff", {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"}, [pin])
    library = parse_liberty(str(library_group(read_header(HEADER), "jotchar_test", Point, [cell], "test")))
    templates = {str(group.args[0]).strip('"'): group for group in library.groups if group.group_name == "lu_table_template"}
    made = templates["jotchar_constraint_3x3"]
    assert made["variable_1"] == "constrained_pin_transition"
    assert made["variable_2"] == "related_pin_transition"
    timings = library.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")
    assert [str(timing["timing_type"]) for timing in timings] == ["setup_rising", "hold_rising"]
    assert all(timing.get("timing_sense") is None for timing in timings)
    values = timings[1].get_groups("rise_constraint")[0].get_array("values")
    assert values[2][0] == pytest.approx(-0.07)
