import pytest

from jotchar.cells import CellError, load_cell
from jotchar.clear_preset import ClearPresetError, both_asserted, level
from jotchar.corners import find_corner
from jotchar.liberty import STORAGE_ATTRIBUTES

from conftest import CASES

SCAN = CASES / "scan_ff"


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "typ_0p972V_85C"])
def test_both_asserted_levels_of_the_kit_netlist_match_the_description(tmp_path, corner):
    cell = load_cell("sg13g2_sdfbbp_1", SCAN)
    found = both_asserted(cell, find_corner(corner), tmp_path)
    assert found == {key: cell.ff[key] for key in ("clear_preset_var1", "clear_preset_var2")}
    # Q is set and Q_N cleared, so a description that swapped them would fail here
    assert found == {"clear_preset_var1": "H", "clear_preset_var2": "L"}


@pytest.mark.parametrize("volts, expected", [(0.119, "L"), (0.121, "X"), (1.079, "X"), (1.081, "H")])
def test_a_level_is_a_rail_only_within_a_tenth_of_the_swing(volts, expected):
    assert level(volts, 1.2) == expected


def test_a_cell_without_both_clear_and_preset_is_refused(tmp_path):
    with pytest.raises(ClearPresetError, match="no clear and preset"):
        both_asserted(load_cell("sg13g2_dfrbp_1"), find_corner("typ_1p20V_25C"), tmp_path)


@pytest.mark.parametrize("old, new", [('clear_preset_var1 = "H"', 'clear_preset_var1 = "Z"'),
                                      ('preset = "!SET_B"\n', '')])
def test_a_garbled_clear_preset_var_is_refused(tmp_path, old, new):
    text = (SCAN / "sg13g2_sdfbbp_1.toml").read_text()
    assert old in text
    (tmp_path / "sg13g2_sdfbbp_1.toml").write_text(text.replace(old, new))
    with pytest.raises(CellError, match="clear_preset_var1"):
        load_cell("sg13g2_sdfbbp_1", tmp_path)


def test_the_writer_carries_both_vars_in_the_ff_group():
    from liberty.parser import parse_liberty

    from jotchar.corners import read_header
    from jotchar.liberty import CellView, Pin, library_group

    from conftest import FIXTURES

    class Point:
        vdd, temp = 1.2, 25.0
    cell = load_cell("sg13g2_sdfbbp_1", SCAN)
    view = CellView(cell.name, 1.0, "ff", cell.ff, [Pin("Q", "output", {"function": "IQ"}, [])])
    text = str(library_group(read_header(FIXTURES / "sg13g2_stdcell_typ_1p20V_25C.header.lib"), "jotchar_test", Point,
                             [view], "test"))
    [group] = parse_liberty(text).get_groups("cell")[0].get_groups("ff")
    assert [str(group[key]).strip('"') for key in ("clear", "preset", "clear_preset_var1", "clear_preset_var2")] == \
        ["!RESET_B", "!SET_B", "H", "L"]
    assert STORAGE_ATTRIBUTES["ff"][-2:] == ("clear_preset_var1", "clear_preset_var2")
