import pytest

from jotchar.cells import CELLS, CellError, load_cell
from jotchar.clear_preset import ClearPresetError, both_asserted, level
from jotchar.corners import find_corner
from jotchar.liberty import STORAGE_ATTRIBUTES




@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "typ_0p972V_85C"])
def test_both_asserted_levels_of_the_kit_netlist_match_the_description(tmp_path, corner):
    cell = load_cell("sg13g2_sdfbbp_1")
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
    text = (CELLS / "sg13g2_sdfbbp_1.toml").read_text()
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
    cell = load_cell("sg13g2_sdfbbp_1")
    view = CellView(cell.name, 1.0, "ff", cell.ff, [Pin("Q", "output", {"function": "IQ"}, [])])
    text = str(library_group(read_header(FIXTURES / "sg13g2_stdcell_typ_1p20V_25C.header.lib"), "jotchar_test", Point,
                             [view], "test"))
    [group] = parse_liberty(text).get_groups("cell")[0].get_groups("ff")
    assert [str(group[key]).strip('"') for key in ("clear", "preset", "clear_preset_var1", "clear_preset_var2")] == \
        ["!RESET_B", "!SET_B", "H", "L"]
    assert STORAGE_ATTRIBUTES["ff"][-2:] == ("clear_preset_var1", "clear_preset_var2")


def test_when_and_sdf_cond_are_written_and_opensta_reports_each_arc(tmp_path):
    # a small written sample: CLK to Q of the scan flip-flop under SCE, under !SCE and without a condition
    import subprocess

    from jotchar.corners import read_header
    from jotchar.liberty import Arc, CellView, Pin, Table, library_group

    from conftest import FIXTURES

    class Point:
        vdd, temp = 1.2, 25.0
    cell = load_cell("sg13g2_sdfbbp_1")

    def table(offset):
        return Table("jotchar_delay_2x2", [0.02, 0.2], [0.001, 0.01], [[0.2 + offset, 0.3 + offset],
                                                                        [0.25 + offset, 0.35 + offset]],
                     base="TIMING_DELAY_7x7ds1")
    def tables(offset):
        return {kind: table(offset) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    arcs = [Arc("CLK", "rising_edge", "non_unate", tables(0.01), "SCE", "SCE == 1'b1"),
            Arc("CLK", "rising_edge", "non_unate", tables(0.0), "!SCE", "SCE == 1'b0"),
            Arc("CLK", "rising_edge", "non_unate", tables(0.01))]
    pins = [Pin(name, "input", {"clock": True} if name == "CLK" else {}) for name in cell.inputs]
    pins += [Pin("Q", "output", {"function": "IQ"}, arcs), Pin("Q_N", "output", {"function": "IQN"})]
    text = str(library_group(read_header(FIXTURES / "sg13g2_stdcell_typ_1p20V_25C.header.lib"), "jotchar_scan", Point,
                             [CellView(cell.name, 1.0, "ff", cell.ff, pins)], "test"))
    library = tmp_path / "scan.lib"
    library.write_text(text)
    script = tmp_path / "arcs.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell jotchar_scan/sg13g2_sdfbbp_1\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr
    # OpenSTA's own list of the cell's arcs: the two conditions and the arc without one
    arcs_text = done.stdout[done.stdout.index("Timing arcs"):]
    assert arcs_text.count("CLK -> Q\n") == 3
    assert "when SCE\n" in arcs_text and "when !SCE\n" in arcs_text
    from liberty.parser import parse_liberty
    timings = [group for pin in parse_liberty(text).get_groups("cell")[0].get_groups("pin")
               if str(pin.args[0]).strip('"') == "Q" for group in pin.get_groups("timing")]
    assert [(str(one.get("when", "")).strip('"'), str(one.get("sdf_cond", "")).strip('"')) for one in timings] == \
        [("SCE", "SCE == 1'b1"), ("!SCE", "SCE == 1'b0"), ("", "")]
