import json
import os
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from jotchar import cache as results_cache
from jotchar.assemble import AssembleError, assemble
from jotchar.cells import CellError, load_cell
from jotchar.corners import find_corner
from jotchar.ngspice import Result, Session
from jotchar.plan import plan_delay

from conftest import CASES, ROOT, stored_setup_table

CELL = "sg13g2_lgcp_1"
CORNER = "typ_1p20V_25C"
SCRIPT = ROOT / "sta" / "clock_gate.tcl"
ENABLED_REGISTER = CASES / "clock_gate_enable.v"
ROWS = "L L : - : L, L H : - : H, H - : - : N"
DELAY_NS = {"cell_rise": 0.1, "rise_transition": 0.05, "cell_fall": 0.08, "fall_transition": 0.04}
CHARGE_FF = {("CLK", 0): 4.0, ("CLK", 1): 4.5, ("GATE", 0): 2.0, ("GATE", 1): 2.5}


def delay_ns(table, i1, i2):
    return DELAY_NS[table] * (1 + 0.5 * i1 + 0.25 * i2)


def constraint_ns(timing_type, table, data, clock):
    sign = 1 if timing_type == "setup_rising" else -1
    return sign * (0.05 + 0.04 * data - 0.01 * clock) + (0.002 if table == "fall_constraint" else 0.0)


def store_delay_session(build, corner, drop=None):
    """The cell's delay deck planned, with a made-up session of every expected result in the cache but those of
    the arc drop."""
    folder = plan_delay(CELL, corner, build)
    plan = json.loads((folder / "plan.json").read_text())
    results = []
    for arc, table, i1, i2 in plan["expected"]:
        if arc == drop:
            continue
        if arc == "CREF":
            value = plan["reference_capacitance"]
        elif table.endswith("_capacitance"):
            value = CHARGE_FF[(arc, i1)] * 1e-15
        else:
            value = delay_ns(table, i1, i2) * 1e-9
        results.append(Result(arc, table, i1, i2, "delay", value, 1))
    results_cache.store(results_cache.cache_of(folder, plan), results_cache.cache_key(folder),
                        Session(results, len(results), 10.0), {"cell": CELL, "corner": corner.name})
    return folder


def store_constraint_sessions(build):
    for timing_type, table in load_cell(CELL).constraint["arcs"]:
        stored_setup_table(build, lambda data, clock: constraint_ns(timing_type, table, data, clock), corner=CORNER,
                           arc=("GATE", timing_type, table), cell=CELL)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The corner's library with sg13g2_lgcp_1 alone, from made-up delay, charge and constraint sessions."""
    build = tmp_path_factory.mktemp("build")
    corner = find_corner(CORNER)
    store_delay_session(build, corner)
    store_constraint_sessions(build)
    return assemble(corner, [CELL], build, build / "cache", pushout=0.2)


def library_cell(path):
    text = path.read_text()
    library = parse_liberty(text[text.index("*/") + 2:])
    [cell] = library.get_groups("cell")
    return cell


def pins_of(cell):
    return {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}


def text_of(value):
    return str(value).strip('"')


# LIBERTY AS READ BACK

def test_cell_carries_the_statetable_and_the_clock_gate_type(written):
    cell = library_cell(written)
    assert text_of(cell["clock_gating_integrated_cell"]) == "latch_posedge"
    [table] = cell.get_groups("statetable")
    assert [text_of(one) for one in table.args] == ["CLK GATE", "int_GATE"]
    assert text_of(table["table"]) == ROWS
    assert not cell.get_groups("latch") and not cell.get_groups("ff")
    assert sorted(text_of(group.args[0]) for group in cell.get_groups("pg_pin")) == ["VDD", "VSS"]


def test_pins_carry_their_clock_gate_roles(written):
    pins = pins_of(library_cell(written))
    assert sorted(pins) == ["CLK", "GATE", "GCLK", "int_GATE"]

    internal = pins["int_GATE"]
    assert text_of(internal["direction"]) == "internal"
    assert text_of(internal["internal_node"]) == "int_GATE"
    for key in ("capacitance", "related_power_pin", "related_ground_pin", "function"):
        assert internal.get(key) is None

    assert text_of(pins["GCLK"]["state_function"]) == "CLK * int_GATE"
    assert pins["GCLK"].get("function") is None
    assert text_of(pins["GCLK"]["clock_gate_out_pin"]) == "true"
    assert text_of(pins["CLK"]["clock"]) == "true"
    assert text_of(pins["CLK"]["clock_gate_clock_pin"]) == "true"
    assert text_of(pins["GATE"]["clock_gate_enable_pin"]) == "true"
    assert pins["GATE"].get("clock") is None
    for name in ("CLK", "GATE", "GCLK"):
        assert text_of(pins[name]["related_power_pin"]) == "VDD"
        assert text_of(pins[name]["related_ground_pin"]) == "VSS"
    assert float(pins["CLK"]["rise_capacitance"]) == pytest.approx(0.0045)
    assert float(pins["GATE"]["fall_capacitance"]) == pytest.approx(0.0025)


def test_gated_clock_arc_is_positive_unate_with_four_tables(written):
    [timing] = pins_of(library_cell(written))["GCLK"].get_groups("timing")
    assert text_of(timing["related_pin"]) == "CLK"
    assert text_of(timing["timing_sense"]) == "positive_unate"
    assert timing.get("timing_type") is None
    assert sorted(group.group_name for group in timing.groups) == sorted(DELAY_NS)
    for table in DELAY_NS:
        values = timing.get_groups(table)[0].get_array("values")
        assert values.shape == (8, 9)
        assert values[2][3] == pytest.approx(delay_ns(table, 2, 3), abs=1e-6)


def test_gate_setup_and_hold_land_on_gate(written):
    pins = pins_of(library_cell(written))
    assert not pins["CLK"].get_groups("timing")
    timings = pins["GATE"].get_groups("timing")
    assert sorted(text_of(timing["timing_type"]) for timing in timings) == ["hold_rising", "setup_rising"]
    for timing in timings:
        assert text_of(timing["related_pin"]) == "CLK"
        assert timing.get("timing_sense") is None
        assert sorted(group.group_name for group in timing.groups) == ["fall_constraint", "rise_constraint"]
        group = timing.get_groups("rise_constraint")[0]
        data, clock = group.get_array("index_1")[0], group.get_array("index_2")[0]
        # a searched entry as it was found, at the fastest GATE and the slowest CLK
        expected = constraint_ns(text_of(timing["timing_type"]), "rise_constraint", data[0], clock[-1])
        assert group.get_array("values")[0][-1] == pytest.approx(expected, abs=1e-6)


def test_missing_gated_clock_results_fail_the_library(tmp_path):
    corner = find_corner(CORNER)
    store_delay_session(tmp_path, corner, drop="CLK:GCLK")
    with pytest.raises(AssembleError, match="planned results missing"):
        assemble(corner, [CELL], tmp_path, tmp_path / "cache", pushout=0.2)


# OPENSTA'S VIEW

def opensta_view(liberty, cell=CELL):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA 'sta' is not on PATH")
    return subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, CLOCK_GATE_LIBERTY=str(liberty), CLOCK_GATE_CELL=cell))


def test_opensta_reads_a_clock_gate_enabled_by_gate(written):
    result = opensta_view(written)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Warning" not in result.stdout + result.stderr
    assert result.stdout.splitlines() == [f"CLOCK_GATE cell={CELL} is_clock_gate=1 enable=GATE"]


@pytest.mark.parametrize("removed, view", [
    ("clock_gate_enable_pin : true;", "is_clock_gate=1 enable=none"),
    ('clock_gating_integrated_cell : "latch_posedge";', "is_clock_gate=0 enable=GATE"),
])
def test_opensta_sees_a_garbled_clock_gate(written, tmp_path, removed, view):
    text = written.read_text()
    assert text.count(removed) == 1
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace(removed, ""))
    result = opensta_view(garbled)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [f"CLOCK_GATE cell={CELL} {view}"]


def test_opensta_script_fails_without_its_library_or_cell(written, tmp_path):
    result = opensta_view(tmp_path / "missing.lib")
    assert result.returncode != 0 and "cannot read" in result.stderr + result.stdout
    result = opensta_view(written, "sg13g2_lgcp_9")
    assert result.returncode != 0 and "no single sg13g2_lgcp_9" in result.stderr + result.stdout


def test_constraint_library_keeps_the_clock_gate(tmp_path):
    arcs = {("GATE", "setup_rising", "rise_constraint")}
    stored_setup_table(tmp_path, lambda data, clock: constraint_ns("setup_rising", "rise_constraint", data, clock),
                       corner=CORNER, arc=min(arcs), cell=CELL)
    path = assemble(find_corner(CORNER), [CELL], tmp_path, tmp_path / "cache", pushout=0.2, arcs=arcs)
    cell = library_cell(path)
    assert text_of(cell.get_groups("statetable")[0]["table"]) == ROWS
    assert text_of(pins_of(cell)["int_GATE"]["internal_node"]) == "int_GATE"
    result = opensta_view(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [f"CLOCK_GATE cell={CELL} is_clock_gate=1 enable=GATE"]


# YOSYS'S VIEW

def yosys_gating(liberty, tmp_path):
    """The clock gate that Yosys's clockgate pass picks from the library for an enabled register, as written."""
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("Yosys is not on PATH")
    netlist = tmp_path / "gated.v"
    script = (f"read_liberty -lib {liberty}; read_verilog {ENABLED_REGISTER}; proc; opt; "
              f"clockgate -liberty {liberty}; write_verilog -noattr {netlist}")
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr, netlist.read_text()


def test_yosys_gates_an_enabled_register_with_the_cell(written, tmp_path):
    messages, netlist = yosys_gating(written, tmp_path)
    assert "Warning" not in messages
    assert re.search(rf"{CELL} \S+ \(\s*\.CLK\(clk\),\s*\.GATE\(en\),\s*\.GCLK\(\S+\)\s*\);", netlist)


def test_yosys_refuses_a_clock_gate_without_its_enable(written, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(written.read_text().replace("clock_gate_enable_pin : true;", ""))
    messages, netlist = yosys_gating(garbled, tmp_path)
    assert "missing clock_gate_enable_pin" in messages
    assert CELL not in netlist


# DESCRIPTION CHECKS

def test_clock_gate_description_loads():
    cell = load_cell(CELL)
    assert cell.storage == "statetable" and cell.clock_gating == "latch_posedge" and cell.internal == ["int_GATE"]


def test_statetable_row_of_the_wrong_length_fails():
    with pytest.raises(CellError, match="statetable row 'H : - : H' is not 2 input levels"):
        load_cell(CELL, CASES / "clock_gate_short_row")


def test_state_function_of_an_unknown_name_fails():
    with pytest.raises(CellError, match="state_function 'CLK \\* IQ' reads IQ"):
        load_cell(CELL, CASES / "clock_gate_unknown_name")
