import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from jotchar.interpolate import lookup, lookup_1d

LIBRARY = Path(__file__).parent / "cases" / "interp_table.lib"

# input_net_transition in ns
SLEWS = [0.02, 0.08, 0.3, 1.0]
# total_output_net_capacitance in pf
LOADS = [0.001, 0.005, 0.02, 0.08]
# cell_rise of itab, row per slew
CELL_RISE = [
    [0.030, 0.060, 0.150, 0.500],
    [0.045, 0.078, 0.172, 0.530],
    [0.090, 0.130, 0.240, 0.610],
    [0.210, 0.260, 0.400, 0.820],
]

EXACT = dict(abs=1e-12, rel=0)


def rise(x1, x2):
    return lookup(SLEWS, LOADS, CELL_RISE, x1, x2)


def test_table_is_not_a_plane():
    table = numpy.array(CELL_RISE)
    corners = [table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]]
    assert len(set(corners)) == 4
    # row differences vary by row
    assert not numpy.allclose(numpy.diff(table, axis=1), numpy.diff(table, axis=1)[0])
    assert not numpy.allclose(table, table.T)


def test_interior_cell():
    # slew 0.17: cell 0.08..0.3, weight 0.09 / 0.22 = 9/22
    # load 0.011: cell 0.005..0.02, weight 0.006 / 0.015 = 0.4
    row_008 = 0.078 + 0.4 * (0.172 - 0.078)  # 0.1156
    row_030 = 0.130 + 0.4 * (0.240 - 0.130)  # 0.174
    expected = row_008 + (9 / 22) * (row_030 - row_008)  # 0.13949090...
    assert row_008 == pytest.approx(0.1156, **EXACT)
    assert row_030 == pytest.approx(0.174, **EXACT)
    assert expected == pytest.approx(0.1394909090909, abs=1e-12)
    assert rise(0.17, 0.011) == pytest.approx(expected, **EXACT)


def test_last_interval_of_both_axes():
    # slew 0.44: cell 0.3..1.0, weight 0.14 / 0.7 = 0.2
    # load 0.065: cell 0.02..0.08, weight 0.045 / 0.06 = 0.75
    row_030 = 0.240 + 0.75 * (0.610 - 0.240)  # 0.5175
    row_100 = 0.400 + 0.75 * (0.820 - 0.400)  # 0.715
    expected = row_030 + 0.2 * (row_100 - row_030)  # 0.557
    assert expected == pytest.approx(0.557, **EXACT)
    assert rise(0.44, 0.065) == pytest.approx(expected, **EXACT)


def test_slew_below_table():
    # slew 0.005: first cell 0.02..0.08, weight -0.015 / 0.06 = -0.25
    # load 0.011: weight 0.4
    row_002 = 0.060 + 0.4 * (0.150 - 0.060)  # 0.096
    row_008 = 0.078 + 0.4 * (0.172 - 0.078)  # 0.1156
    expected = row_002 + (-0.25) * (row_008 - row_002)  # 0.0911
    assert expected == pytest.approx(0.0911, **EXACT)
    assert rise(0.005, 0.011) == pytest.approx(expected, **EXACT)


def test_slew_above_table():
    # slew 1.35: last cell 0.3..1.0, weight 1.05 / 0.7 = 1.5
    # load 0.011: weight 0.4
    row_030 = 0.130 + 0.4 * (0.240 - 0.130)  # 0.174
    row_100 = 0.260 + 0.4 * (0.400 - 0.260)  # 0.316
    expected = row_030 + 1.5 * (row_100 - row_030)  # 0.387
    assert expected == pytest.approx(0.387, **EXACT)
    assert rise(1.35, 0.011) == pytest.approx(expected, **EXACT)


def test_load_below_table():
    # slew 0.135: cell 0.08..0.3, weight 0.055 / 0.22 = 0.25
    # load 0.0002: first cell 0.001..0.005, weight -0.0008 / 0.004 = -0.2
    row_008 = 0.045 + (-0.2) * (0.078 - 0.045)  # 0.0384
    row_030 = 0.090 + (-0.2) * (0.130 - 0.090)  # 0.082
    expected = row_008 + 0.25 * (row_030 - row_008)  # 0.0493
    assert expected == pytest.approx(0.0493, **EXACT)
    assert rise(0.135, 0.0002) == pytest.approx(expected, **EXACT)


def test_load_above_table():
    # slew 0.135: weight 0.25
    # load 0.11: last cell 0.02..0.08, weight 0.09 / 0.06 = 1.5
    row_008 = 0.172 + 1.5 * (0.530 - 0.172)  # 0.709
    row_030 = 0.240 + 1.5 * (0.610 - 0.240)  # 0.795
    expected = row_008 + 0.25 * (row_030 - row_008)  # 0.7305
    assert expected == pytest.approx(0.7305, **EXACT)
    assert rise(0.135, 0.11) == pytest.approx(expected, **EXACT)


def test_both_axes_above_table():
    # slew 1.4: weight 1.1 / 0.7 = 11/7
    # load 0.1: weight 0.08 / 0.06 = 4/3
    row_030 = 0.240 + (4 / 3) * (0.610 - 0.240)  # 0.733333...
    row_100 = 0.400 + (4 / 3) * (0.820 - 0.400)  # 0.96
    expected = row_030 + (11 / 7) * (row_100 - row_030)  # 1.0895238...
    assert expected == pytest.approx(1.0895238095238, abs=1e-12)
    assert rise(1.4, 0.1) == pytest.approx(expected, **EXACT)


def test_both_axes_below_table():
    # slew 0.005: weight -0.25
    # load 0.0002: weight -0.2
    row_002 = 0.030 + (-0.2) * (0.060 - 0.030)  # 0.024
    row_008 = 0.045 + (-0.2) * (0.078 - 0.045)  # 0.0384
    expected = row_002 + (-0.25) * (row_008 - row_002)  # 0.0204
    assert expected == pytest.approx(0.0204, **EXACT)
    assert rise(0.005, 0.0002) == pytest.approx(expected, **EXACT)


@pytest.mark.parametrize("row", range(4))
@pytest.mark.parametrize("column", range(4))
def test_grid_points_exact(row, column):
    assert rise(SLEWS[row], LOADS[column]) == CELL_RISE[row][column]


def test_swapped_query_differs():
    # same index on both axes
    index = [0.0, 1.0, 2.0, 4.0]
    # x1 0.5: cell 0..1, weight 0.5; x2 2.5: cell 2..4, weight 0.25
    row_0 = 0.150 + 0.25 * (0.500 - 0.150)  # 0.2375
    row_1 = 0.172 + 0.25 * (0.530 - 0.172)  # 0.2615
    forward = row_0 + 0.5 * (row_1 - row_0)  # 0.2495
    # x1 2.5: cell 2..4, weight 0.25; x2 0.5: cell 0..1, weight 0.5
    row_2 = 0.090 + 0.5 * (0.130 - 0.090)  # 0.11
    row_4 = 0.210 + 0.5 * (0.260 - 0.210)  # 0.235
    backward = row_2 + 0.25 * (row_4 - row_2)  # 0.14125
    assert forward == pytest.approx(0.2495, **EXACT)
    assert backward == pytest.approx(0.14125, **EXACT)
    assert lookup(index, index, CELL_RISE, 0.5, 2.5) == pytest.approx(forward, **EXACT)
    assert lookup(index, index, CELL_RISE, 2.5, 0.5) == pytest.approx(backward, **EXACT)
    assert rise(0.17, 0.011) != pytest.approx(rise(0.011, 0.17), abs=1e-6)


def replaced_row(table, row, new_row):
    return [new_row if number == row else list(old) for number, old in enumerate(table)]


GARBLED_2D = {
    "index_1 out of order": (
        [0.02, 0.3, 0.08, 1.0], LOADS, CELL_RISE, 0.17, 0.011, "index_1 is not strictly increasing"
    ),
    "index_1 repeated entry": (
        [0.02, 0.08, 0.08, 1.0], LOADS, CELL_RISE, 0.17, 0.011, "index_1 is not strictly increasing"
    ),
    "index_2 decreasing": (
        SLEWS, LOADS[::-1], CELL_RISE, 0.17, 0.011, "index_2 is not strictly increasing"
    ),
    "index_1 single entry": (
        [0.02], LOADS, [CELL_RISE[0]], 0.17, 0.011, "index_1 needs at least 2 entries"
    ),
    "index_2 single entry": (
        SLEWS, [0.001], [[row[0]] for row in CELL_RISE], 0.17, 0.011,
        "index_2 needs at least 2 entries",
    ),
    "index_1 empty": ([], LOADS, [], 0.17, 0.011, "index_1 needs at least 2 entries"),
    "index_1 nested": ([SLEWS], LOADS, CELL_RISE, 0.17, 0.011, "index_1 must be one-dimensional"),
    "missing row": (SLEWS, LOADS, CELL_RISE[:3], 0.17, 0.011, "values has shape"),
    "short rows": (SLEWS, LOADS, [row[:3] for row in CELL_RISE], 0.17, 0.011, "values has shape"),
    "transposed values": (
        SLEWS[:3], LOADS, [row[:3] for row in CELL_RISE], 0.17, 0.011, "values has shape"
    ),
    "ragged rows": (
        SLEWS, LOADS, replaced_row(CELL_RISE, 2, [0.090, 0.130, 0.240]), 0.17, 0.011,
        "values is not a table of numbers",
    ),
    "flat values": (SLEWS, LOADS, sum(CELL_RISE, []), 0.17, 0.011, "values has shape"),
    "text in index_1": (
        ["0.02", "fast", "0.3", "1.0"], LOADS, CELL_RISE, 0.17, 0.011,
        "index_1 is not a list of numbers",
    ),
    "NaN in index_1": (
        [0.02, math.nan, 0.3, 1.0], LOADS, CELL_RISE, 0.17, 0.011, "index_1 holds NaN or inf"
    ),
    "inf in index_2": (
        SLEWS, [0.001, 0.005, 0.02, math.inf], CELL_RISE, 0.17, 0.011, "index_2 holds NaN or inf"
    ),
    "NaN in values": (
        SLEWS, LOADS, replaced_row(CELL_RISE, 1, [0.045, math.nan, 0.172, 0.530]), 0.17, 0.011,
        "values holds NaN or inf",
    ),
    "inf in values": (
        SLEWS, LOADS, replaced_row(CELL_RISE, 3, [0.210, 0.260, 0.400, -math.inf]), 0.17, 0.011,
        "values holds NaN or inf",
    ),
    "NaN x1": (SLEWS, LOADS, CELL_RISE, math.nan, 0.011, "x1 is NaN or inf"),
    "inf x1": (SLEWS, LOADS, CELL_RISE, -math.inf, 0.011, "x1 is NaN or inf"),
    "NaN x2": (SLEWS, LOADS, CELL_RISE, 0.17, math.nan, "x2 is NaN or inf"),
    "inf x2": (SLEWS, LOADS, CELL_RISE, 0.17, math.inf, "x2 is NaN or inf"),
    "text x2": (SLEWS, LOADS, CELL_RISE, 0.17, "heavy", "x2 is not a number"),
}


@pytest.mark.parametrize("case", GARBLED_2D.values(), ids=GARBLED_2D.keys())
def test_garbled_table_raises(case):
    index_1, index_2, values, x1, x2, message = case
    with pytest.raises(ValueError, match=re.escape(message)):
        lookup(index_1, index_2, values, x1, x2)


# one row per slew
LINE_INDEX = [0.02, 0.08, 0.3, 1.0]
LINE_VALUES = [0.05, 0.11, 0.2, 0.62]


def test_line_inside():
    # 0.135: cell 0.08..0.3, weight 0.055 / 0.22 = 0.25
    expected = 0.11 + 0.25 * (0.2 - 0.11)  # 0.1325
    assert expected == pytest.approx(0.1325, **EXACT)
    assert lookup_1d(LINE_INDEX, LINE_VALUES, 0.135) == pytest.approx(expected, **EXACT)


def test_line_last_interval():
    # 0.44: cell 0.3..1.0, weight 0.14 / 0.7 = 0.2
    expected = 0.2 + 0.2 * (0.62 - 0.2)  # 0.284
    assert expected == pytest.approx(0.284, **EXACT)
    assert lookup_1d(LINE_INDEX, LINE_VALUES, 0.44) == pytest.approx(expected, **EXACT)


def test_line_below():
    # 0.005: first cell 0.02..0.08, weight -0.015 / 0.06 = -0.25
    expected = 0.05 + (-0.25) * (0.11 - 0.05)  # 0.035
    assert expected == pytest.approx(0.035, **EXACT)
    assert lookup_1d(LINE_INDEX, LINE_VALUES, 0.005) == pytest.approx(expected, **EXACT)


def test_line_above():
    # 1.35: last cell 0.3..1.0, weight 1.05 / 0.7 = 1.5
    expected = 0.2 + 1.5 * (0.62 - 0.2)  # 0.83
    assert expected == pytest.approx(0.83, **EXACT)
    assert lookup_1d(LINE_INDEX, LINE_VALUES, 1.35) == pytest.approx(expected, **EXACT)


@pytest.mark.parametrize("position", range(4))
def test_line_grid_points_exact(position):
    assert lookup_1d(LINE_INDEX, LINE_VALUES, LINE_INDEX[position]) == LINE_VALUES[position]


GARBLED_1D = {
    "out of order": ([0.02, 0.3, 0.08, 1.0], LINE_VALUES, 0.17, "index is not strictly increasing"),
    "repeated entry": ([0.02, 0.02, 0.3, 1.0], LINE_VALUES, 0.17, "index is not strictly increasing"),
    "single entry": ([0.02], [0.05], 0.17, "index needs at least 2 entries"),
    "nested index": ([LINE_INDEX], LINE_VALUES, 0.17, "index must be one-dimensional"),
    "short values": (LINE_INDEX, LINE_VALUES[:3], 0.17, "values has shape"),
    "table values": (LINE_INDEX, [LINE_VALUES], 0.17, "values has shape"),
    "NaN in index": ([0.02, 0.08, math.nan, 1.0], LINE_VALUES, 0.17, "index holds NaN or inf"),
    "inf in values": (LINE_INDEX, [0.05, math.inf, 0.2, 0.62], 0.17, "values holds NaN or inf"),
    "NaN x": (LINE_INDEX, LINE_VALUES, math.nan, "x is NaN or inf"),
    "inf x": (LINE_INDEX, LINE_VALUES, math.inf, "x is NaN or inf"),
}


@pytest.mark.parametrize("case", GARBLED_1D.values(), ids=GARBLED_1D.keys())
def test_garbled_line_raises(case):
    index, values, x, message = case
    with pytest.raises(ValueError, match=re.escape(message)):
        lookup_1d(index, values, x)


def library_cell_rise():
    library = parse_liberty(LIBRARY.read_text())
    pin = library.get_group("cell", "itab").get_group("pin", "Y")
    (timing,) = pin.get_groups("timing")
    table = timing.get_group("cell_rise")
    index_1 = numpy.asarray(table.get_array("index_1"), dtype=float).ravel()
    index_2 = numpy.asarray(table.get_array("index_2"), dtype=float).ravel()
    values = numpy.asarray(table.get_array("values"), dtype=float)
    return index_1, index_2, values


STA_SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design top
set_cmd_units -time ns -capacitance pF
set_input_transition {slew} [get_ports a]
set_load {load} [get_ports y]
report_dcalc -from u1/A -to u1/Y -digits 6
"""

NETLIST = """\
module top (a, y);
  input a;
  output y;
  itab u1 (.A(a), .Y(y));
endmodule
"""


def sta_cell_rise(report):
    # section of falling A to rising Y
    sections = re.split(r"^(A [v^] -> Y [v^])$", report, flags=re.MULTILINE)
    headers = sections[1::2]
    if headers.count("A v -> Y ^") != 1:
        pytest.fail(f"no single 'A v -> Y ^' arc in OpenSTA report:\n{report}")
    body = sections[2 + 2 * headers.index("A v -> Y ^")]
    delays = re.findall(r"^Delay = (\S+)$", body, flags=re.MULTILINE)
    if len(delays) != 1:
        pytest.fail(f"no single 'Delay =' line for A v -> Y ^:\n{body}")
    slews = re.findall(r"input_net_transition = (\S+)$", body, flags=re.MULTILINE)
    loads = re.findall(r"total_output_net_capacitance = (\S+)$", body, flags=re.MULTILINE)
    if not slews or not loads:
        pytest.fail(f"no table axes for A v -> Y ^:\n{body}")
    try:
        return float(delays[0]), float(slews[0]), float(loads[0])
    except ValueError:
        pytest.fail(f"unreadable numbers in OpenSTA report:\n{body}")


def test_matches_opensta(tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA 'sta' is not on PATH")
    index_1, index_2, values = library_cell_rise()
    assert index_1.tolist() == SLEWS
    assert index_2.tolist() == LOADS
    assert values.tolist() == CELL_RISE

    slew = 0.17
    load = 0.011
    netlist = tmp_path / "top.v"
    netlist.write_text(NETLIST)
    script = tmp_path / "dcalc.tcl"
    script.write_text(
        STA_SCRIPT.format(library=LIBRARY.resolve(), netlist=netlist, slew=slew, load=load)
    )
    result = subprocess.run(
        [sta, "-no_init", "-no_splash", "-exit", str(script)],
        capture_output=True,
        text=True,
        cwd=tmp_path,
        timeout=60,
    )
    if result.returncode != 0:
        pytest.fail(f"sta exited with {result.returncode}:\n{result.stdout}\n{result.stderr}")
    delay, used_slew, used_load = sta_cell_rise(result.stdout)
    assert used_slew == pytest.approx(slew, abs=1e-6)
    assert used_load == pytest.approx(load, abs=1e-6)
    assert delay == pytest.approx(lookup(index_1, index_2, values, slew, load), abs=1e-5)


# CONSTRAINT TABLE ON THE WRITTEN 9 BY 9 INDEX

INDEX_9 = [0.0186, 0.0305, 0.05, 0.143, 0.267, 0.51636, 1.263, 1.78, 2.5074]
# setup-like values, ns: rows by data slew, every entry distinct, not a plane
TABLE_9 = [[round(0.1 + 0.2 * data - 0.05 * clock + 0.01 * data * clock + 0.001 * row - 0.0003 * column * column, 6)
            for column, clock in enumerate(INDEX_9)] for row, data in enumerate(INDEX_9)]


def test_constraint_table_corners_all_differ():
    table = numpy.array(TABLE_9)
    assert len({table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]}) == 4
    assert len(set(table.ravel())) == 81


def test_constraint_table_off_grid_both_axes():
    # data 0.2: cell 0.143..0.267, weight 0.057 / 0.124; clock 0.04: cell 0.0305..0.05, weight 0.0095 / 0.0195
    w1, w2 = 0.057 / 0.124, 0.0095 / 0.0195
    low = TABLE_9[3][1] + w2 * (TABLE_9[3][2] - TABLE_9[3][1])
    high = TABLE_9[4][1] + w2 * (TABLE_9[4][2] - TABLE_9[4][1])
    assert lookup(INDEX_9, INDEX_9, TABLE_9, 0.2, 0.04) == pytest.approx(low + w1 * (high - low), **EXACT)


def test_constraint_table_last_interval_of_both_axes():
    # data 2.1: cell 1.78..2.5074, weight 0.32 / 0.7274; clock 1.9: weight 0.12 / 0.7274
    w1, w2 = 0.32 / 0.7274, 0.12 / 0.7274
    low = TABLE_9[7][7] + w2 * (TABLE_9[7][8] - TABLE_9[7][7])
    high = TABLE_9[8][7] + w2 * (TABLE_9[8][8] - TABLE_9[8][7])
    expected = low + w1 * (high - low)
    assert lookup(INDEX_9, INDEX_9, TABLE_9, 2.1, 1.9) == pytest.approx(expected, **EXACT)
    # the axes swapped give another value, so a transposed table would show
    assert lookup(INDEX_9, INDEX_9, TABLE_9, 1.9, 2.1) != pytest.approx(expected, abs=1e-6)
