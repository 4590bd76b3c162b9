import pytest

from jotchar.kit_tables import KitTablesError, compare, main

CELL = "sg13g2_dfrbp_1"


def library(values, name="ours", extra=""):
    rows = ", ".join(f'"{row[0]}, {row[1]}"' for row in values)
    return f"""library ({name}) {{
  cell ("{CELL}") {{
    pin (Q) {{
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (t) {{
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ({rows});
        }}
      }}
      {extra}
    }}
  }}
}}
"""


# relative errors by hand: 0.1, 0, 0 and 0.1, median 0.05; then 0.4, 0, 0 and 0.025, median 0.0125 (1.2% as
# printed). The largest error in ns is -0.4 in both, found last in the first and first in the second.
@pytest.mark.parametrize("ours, median, largest", [([[1.1, 2.0], [3.0, 3.6]], "5.0%", "10.0%"),
                                                   ([[0.6, 2.0], [3.0, 4.1]], "1.2%", "40.0%")])
def test_errors_against_a_hand_calculation_at_the_kit_points(tmp_path, capsys, ours, median, largest):
    (tmp_path / "ours.lib").write_text(library(ours))
    (tmp_path / "kit.lib").write_text(library([[1.0, 2.0], [3.0, 4.0]], "kit"))
    assert main([str(tmp_path / "ours.lib"), str(tmp_path / "kit.lib"), CELL]) == 0
    [row] = capsys.readouterr().out.splitlines()[2:]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[:5] == ["Q", "CLK", "rising_edge", "", "cell_rise"]
    assert cells[5:] == [median, largest, "-400.0"]


def test_a_table_between_the_kit_points_is_looked_up_there():
    kit = {("Q", "CLK", "rising_edge", "", "cell_rise"): ([0.1, 1.0], [0.01, 0.1], [[1.0, 2.0], [3.0, 4.0]])}
    # ours on a finer grid that holds the kit's points and a midpoint row
    ours = {("Q", "CLK", "rising_edge", "", "cell_rise"): ([0.1, 0.5, 1.0], [0.01, 0.1],
                                                           [[1.0, 2.0], [9.0, 9.0], [3.0, 4.0]])}
    [(_, median, largest, absolute)] = compare(ours, kit)
    assert (median, largest, absolute) == (0.0, 0.0, 0.0)


def test_a_missing_cell_or_garbled_table_fails(tmp_path):
    (tmp_path / "kit.lib").write_text(library([[1.0, 2.0], [3.0, 4.0]], "kit"))
    (tmp_path / "ours.lib").write_text(library([[1.0, 2.0], [3.0, 4.0]]).replace(CELL, "sg13g2_dfrbp_9"))
    assert main([str(tmp_path / "ours.lib"), str(tmp_path / "kit.lib"), CELL]) == 1
    (tmp_path / "ours.lib").write_text(library([[1.0, 2.0], [3.0, 4.0]]).replace('"0.1, 1"', '"0.1, x"'))
    assert main([str(tmp_path / "ours.lib"), str(tmp_path / "kit.lib"), CELL]) == 1
    with pytest.raises(KitTablesError, match="zero everywhere"):
        key = ("Q", "CLK", "rising_edge", "", "cell_rise")
        compare({key: ([0.1, 1.0], [0.01, 0.1], [[1.0, 1.0], [1.0, 1.0]])},
                {key: ([0.1, 1.0], [0.01, 0.1], [[0.0, 0.0], [0.0, 0.0]])})


def test_a_pulse_width_table_of_one_axis_is_passed_over_and_any_other_without_index_2_fails(tmp_path, capsys):
    pulse = """timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (m) {
          index_1 ("0.1, 1");
          values ("0.5, 0.6");
        }
      }"""
    (tmp_path / "kit.lib").write_text(library([[1.0, 2.0], [3.0, 4.0]], "kit", pulse))
    (tmp_path / "ours.lib").write_text(library([[1.0, 2.0], [3.0, 4.0]]))
    assert main([str(tmp_path / "ours.lib"), str(tmp_path / "kit.lib"), CELL]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 3
    (tmp_path / "kit.lib").write_text(library([[1.0, 2.0], [3.0, 4.0]], "kit",
                                              pulse.replace("min_pulse_width", "setup_rising")))
    assert main([str(tmp_path / "ours.lib"), str(tmp_path / "kit.lib"), CELL]) == 1
    assert "cannot be read" in capsys.readouterr().err
