import pytest

from jotchar.cells import CELLS, CellError, function_value, load_cell

SCAN = "sg13g2_sdfbbp_1"


def edited(tmp_path, old, new):
    text = (CELLS / f"{SCAN}.toml").read_text()
    assert old in text
    (tmp_path / f"{SCAN}.toml").write_text(text.replace(old, new))
    return tmp_path


@pytest.mark.parametrize("levels, value", [({"SCE": 0, "SCD": 0, "D": 1}, 1), ({"SCE": 0, "SCD": 1, "D": 0}, 0),
                                           ({"SCE": 1, "SCD": 1, "D": 0}, 1), ({"SCE": 1, "SCD": 0, "D": 1}, 0)])
def test_the_next_state_selects_scd_while_sce_is_high(levels, value):
    assert function_value("(SCE*SCD)+(!SCE*D)", levels) == value


@pytest.mark.parametrize("text, value", [("A' ^ B", 0), ("!(A + B) | C", 1), ("A B + 1", 1), ("A & !B", 1)])
def test_functions_bind_inversion_then_exclusive_or_then_and_then_or(text, value):
    assert function_value(text, {"A": 1, "B": 0, "C": 1}) == value


def test_a_function_with_a_pin_left_without_a_level_is_refused():
    with pytest.raises(CellError, match="SCD, which has no level"):
        function_value("(SCE*SCD)+(!SCE*D)", {"SCE": 1, "D": 0})


def test_each_side_state_of_sce_stores_one_level_of_it():
    cell = load_cell(SCAN)
    # D high and SCD low store SCE's inverse, D low and SCD high SCE itself
    assert [cell.stored_sense("SCE", side) for side in cell.constraint_sides("SCE")] == [0, 1]
    assert [cell.stored_sense(pin, cell.constraint_sides(pin)[0]) for pin in ("D", "SCD")] == [1, 1]


def test_every_data_pin_and_the_non_sequential_pair_have_tables():
    from jotchar.plan import cell_tables
    tables = cell_tables(load_cell(SCAN))
    assert len(tables) == 14
    assert {pin for pin, _, _ in tables} == {"D", "SCD", "SCE", "SET_B"}
    assert tables[-2:] == [("SET_B", "non_seq_setup_rising", "rise_constraint"),
                           ("SET_B", "non_seq_hold_rising", "rise_constraint")]


@pytest.mark.parametrize("old, new, message", [
    # a side state in which SCE does not move the stored value
    ("SCE = [{ D = 1, SCD = 0 }, { D = 0, SCD = 1 }]", "SCE = [{ D = 1, SCD = 1 }, { D = 0, SCD = 1 }]",
     "does not move the stored value"),
    # D searched with SCE high, which selects SCD
    ("D = [{ SCE = 0, SCD = 0 }]", "D = [{ SCE = 1, SCD = 0 }]", "does not move the stored value"),
    ("D = [{ SCE = 0, SCD = 0 }]", "D = [{ SCE = 2, SCD = 0 }]", "to 0 or 1"),
    ("D = [{ SCE = 0, SCD = 0 }]", "D = [{ SCE = 0, D = 0 }]", "to 0 or 1"),
    ("D = [{ SCE = 0, SCD = 0 }]", "D = [{ SCE = 0, CLK = 0 }]", "to 0 or 1"),
    ("D = [{ SCE = 0, SCD = 0 }]", "D = [{ SCE = 0, SCAN = 0 }]", "to 0 or 1"),
    ("D = [{ SCE = 0, SCD = 0 }]", "D = []", "list of side states"),
    ('data = ["D", "SCD", "SCE"]', 'data = ["D", "SCD", "D"]', "distinct"),
    ('data = ["D", "SCD", "SCE"]', 'data = ["D", "Q"]', "must name an input pin"),
    ('data = ["D", "SCD", "SCE"]', 'data = ["D", "SCD"]', "side states"),
    ("SET_B = 1\n", "SET_B = 1\nSCE = 2\n", "idle SCE = 2"),
    ("SET_B = 1\n", "SET_B = 1\nSCAN = 1\n", "idle SCAN"),
    ("SET_B = 1\n", "SET_B = 0\n", "must rest high"),
    ('data = "SET_B"', 'data = "SCE"', "searches the preset pin"),
    ('related_pin = "RESET_B"\narcs', 'related_pin = "CLK"\narcs', "searches the preset pin"),
    ('["non_seq_hold_rising", "rise_constraint"]', '["non_seq_hold_rising", "fall_constraint"]', "is not non_seq"),
    ("    { CLK = 1, D = 0 },\n]\n\n# PIN", "    { CLK = 1, SET_B = 0 },\n]\n\n# PIN", "to 0 or 1"),
])
def test_a_garbled_side_state_or_non_sequential_section_is_refused(tmp_path, old, new, message):
    with pytest.raises(CellError, match=message):
        load_cell(SCAN, edited(tmp_path, old, new))
