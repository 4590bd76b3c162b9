import pytest

from jotchar.report import ReportError, kit_median, worst_by_table


def entry(table, error_ps, bound_ps=2.0, slew=0.05):
    """A record as verify writes it to delay.json."""
    return {"cell": "sg13g2_dfrbp_1", "arc": "CLK:Q", "table": table, "point": 0, "slew": slew, "load": 0.012,
            "spice_ns": 0.2, "liberty_ns": 0.2 + error_ps * 1e-3, "error_ps": error_ps, "error_pct": error_ps / 2,
            "bound_ps": bound_ps, "passed": abs(error_ps) <= bound_ps}


def test_worst_by_table_in_both_orders():
    small, large = entry("cell_rise", 0.5, slew=0.05), entry("cell_rise", -1.5, slew=1.9)
    assert worst_by_table([small, large]) == [large]
    assert worst_by_table([large, small]) == [large]


def test_worst_by_table_weighs_the_bound():
    # 3 ps against a 20 ps bound is further inside than 1.5 ps against 2 ps
    far, near = entry("cell_fall", 3.0, bound_ps=20.0), entry("cell_fall", 1.5, bound_ps=2.0)
    assert worst_by_table([far, near]) == [near]
    assert worst_by_table([near, far]) == [near]


def test_worst_by_table_keeps_tables_apart():
    rise, fall = entry("cell_rise", 0.1), entry("cell_fall", 1.0)
    assert worst_by_table([rise, fall]) == [fall, rise]


def test_kit_median_needs_the_figure(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"figures": {"kit_median_error_tt_1p20v_25c_plain_pct": 1.73}}')
    assert kit_median(path) == {"kit_median_error_tt_1p20v_25c_plain_pct": 1.73}
    path.write_text('{"figures": {}}')
    with pytest.raises(ReportError):
        kit_median(path)
    with pytest.raises(ReportError):
        kit_median(tmp_path / "missing.json")
