import json
import re
import shutil
import subprocess
import time
from itertools import permutations

import pytest
from liberty.parser import parse_liberty

from jotchar import assemble as assembly
from jotchar import cache as results_cache
from jotchar.assemble import AssembleError, assemble, slowest_of
from jotchar.cells import CellError, arc_sides, delay_arcs, load_cell
from jotchar.corners import find_corner
from jotchar.netlists import kit_netlist, ports
from jotchar.ngspice import Result, Session, run_deck
from jotchar.plan import charge_blocks, delay_blocks, plan_delay, run_names
from jotchar.verify import VerifyError, side_names
from jotchar.verify import slowest_of as verify_slowest_of

from conftest import ROOT, stored_scan_constraints

CELL = "sg13g2_sdfbbp_1"
CORNER = "typ_1p20V_25C"
VDD = 1.2
POINT = (2, 3)  # 96.6 ps input slew, 23.4 fF load
DELAY_TOLERANCE = 0.5e-12
SLEW_TOLERANCE = 1e-12


def arcs_by_name(cell):
    return {arc.name: arc for arc in delay_arcs(cell)}


# STIMULUS OF EACH CONDITION

def moving(text):
    """True where a PWL list holds more than one level."""
    values = text.split()[1::2]
    return len(set(float(value) for value in values)) > 1


def test_each_condition_moves_its_own_data_pin_and_holds_the_scan_enable():
    cell = load_cell(CELL)
    corner = find_corner(CORNER)
    blocks = delay_blocks(cell, corner, [0.0966], [0.0234])
    expected = {"CLK:Q:when0": ("SCD", {"SCE": 1}, "D"), "CLK:Q:when1": ("D", {"SCE": 0}, "SCD")}
    for name, (data, held, unselected) in expected.items():
        for number, level in enumerate((0, 1)):
            [block] = [one for one in blocks if one["arc"] == f"{name}#side{number}"]
            sources = block["sources"]
            assert sorted(pin for pin, wave in sources.items() if moving(wave)) == sorted(["CLK", "RESET_B", data])
            for pin, value in held.items():
                assert sources[pin] == f"0 {VDD * value:g}"
            assert sources[unselected] == f"0 {VDD * level:g}"
            assert sources["SET_B"] == f"0 {VDD:g}"


def test_the_written_conditions_are_those_of_the_moved_pins():
    arcs = arcs_by_name(load_cell(CELL))
    assert (arcs["CLK:Q:when0"].when, arcs["CLK:Q:when0"].sdf_cond) == ("SCE", "SCE == 1'b1")
    assert (arcs["CLK:Q_N:when1"].when, arcs["CLK:Q_N:when1"].sdf_cond) == ("!SCE", "SCE == 1'b0")
    assert arcs["CLK:Q"].when is None and arcs["CLK:Q"].sdf_cond is None
    assert [one.name for one in arcs["CLK:Q"].over] == ["CLK:Q:when0", "CLK:Q:when1"]


def test_preset_arcs_store_a_zero_with_the_clear_pin_released():
    cell = load_cell(CELL)
    blocks = delay_blocks(cell, find_corner(CORNER), [0.0966], [0.0234])
    arcs = arcs_by_name(cell)
    assert (arcs["SET_B:Q"].timing_type, arcs["SET_B:Q"].timing_sense, arcs["SET_B:Q"].senses) == \
        ("preset", "negative_unate", ("rise",))
    assert (arcs["SET_B:Q_N"].timing_type, arcs["SET_B:Q_N"].timing_sense, arcs["SET_B:Q_N"].senses) == \
        ("clear", "positive_unate", ("fall",))
    for number, (clock, data) in enumerate(cell.preset_sides):
        [block] = [one for one in blocks if one["arc"] == f"SET_B:Q#side{number}"]
        levels = [float(value) for value in block["sources"]["D"].split()[1::2]]
        assert levels[0] == 0.0 and levels[-1] == VDD * data
        reset = [float(value) for value in block["sources"]["RESET_B"].split()]
        assert reset[:2] == [0.0, 0.0] and reset[-1] == VDD and reset[-2] < 1e-9
        preset = [float(value) for value in block["sources"]["SET_B"].split()]
        assert preset[1] == VDD and preset[-1] == 0.0
    # the clear arcs keep SET_B high throughout
    for block in (one for one in blocks if one["arc"].startswith("RESET_B:")):
        assert block["sources"]["SET_B"] == f"0 {VDD:g}"


def test_charge_releases_the_preset_pin_after_the_clear_pin_and_before_the_first_clock_edge():
    cell = load_cell(CELL)
    blocks = charge_blocks(cell, find_corner(CORNER), 0.0186)
    for block in blocks:
        if block["pin"] == "CREF":
            assert block["sources"]["SET_B"] == f"0 {VDD:g}" and block["sources"]["RESET_B"] == "0 0"
            continue
        if block["pin"] in ("RESET_B", "SET_B"):
            continue
        clear = [float(value) for value in block["sources"]["RESET_B"].split()]
        preset = [float(value) for value in block["sources"]["SET_B"].split()]
        # time, level pairs from time 0: asserted, then released to the state's level
        assert preset[1] == 0.0 and clear[1] == 0.0
        assert clear[-2] < preset[-4] and preset[-2] < 0.5e-9


# AGAINST TRANSIENTS WRITTEN HERE

def pwl(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def ramp(start, duration, low, high):
    return [(start, low), (start + duration, high)]


def hand_run(folder, waves, output, load, measures):
    """One transient of the kit's netlist at 1.2 V and 25 C with the given PWL sources, and its meas lines, each
    (name, meas text); the values by name."""
    from jotchar.plan import spiceinit

    folder.mkdir(parents=True)
    shutil.copyfile(spiceinit(), folder / ".spiceinit")
    order = ports(kit_netlist().read_text(), CELL)
    assert order == ["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"]
    sources = "\n".join(f"v_{pin.lower()} {pin.lower()} 0 pwl({pwl(points)})" for pin, points in waves.items())
    loads = "\n".join(f"c_{pin.lower()} {pin.lower()} 0 {load if pin == output else 1e-15:g}" for pin in ("Q", "Q_N"))
    lines = "\n".join(f"meas tran m_{name} {text}\necho RESULT arc=hand table={name} i1=0 i2=0 criterion=delay "
                      f"value=$&m_{name} transients=1" for name, text in measures)
    (folder / "deck.sp").write_text(f"""* hand-written transient of {CELL}
.lib cornerMOSlv.lib mos_tt
.include {kit_netlist()}
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
vdd vdd 0 {VDD}
vss vss 0 0
{sources}
{loads}
xdut {" ".join(pin.lower() for pin in order)} {CELL}
.control
set num_threads=1
tran 5p 11n
{lines}
echo SESSION DONE
quit
.endc
.end
""")
    expected = [["hand", name, 0, 0] for name, _ in measures]
    return {result.table: result.value for result in run_deck(folder, expected=expected).results}


def clock_waves(slew, data, levels):
    """RESET_B released, then CLK captures a 1 at 2 ns and a 0 at 8 ns from data, the other pins at levels."""
    ramp_time = slew * 1e-9 / 0.6
    waves = {pin: [(0.0, VDD * level)] for pin, level in levels.items()}
    waves["RESET_B"] = [(0.0, 0.0), (0.5e-9, 0.0), (0.55e-9, VDD)]
    waves["SET_B"] = [(0.0, VDD)]
    waves["CLK"] = [(0.0, 0.0)] + ramp(2e-9, ramp_time, 0.0, VDD) + ramp(5e-9, ramp_time, VDD, 0.0) + \
        ramp(8e-9, ramp_time, 0.0, VDD)
    waves[data] = [(0.0, VDD), (4e-9, VDD), (4.05e-9, 0.0)]
    return waves


CLOCK_MEASURES = [("cell_rise", "trig v(clk) val=0.6 td=1.9n rise=1 targ v(q) val=0.6 td=1.9n rise=1"),
                  ("cell_fall", "trig v(clk) val=0.6 td=7.9n rise=1 targ v(q) val=0.6 td=7.9n fall=1")]


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """Every delay transient of the cell at one grid point, from the characterisation deck, with its run time."""
    build = tmp_path_factory.mktemp("build")
    corner = find_corner(CORNER)
    folder = plan_delay(CELL, corner, build, parts=("delay",), points=[POINT], tag="point")
    plan = json.loads((folder / "plan.json").read_text())
    start = time.monotonic()
    session = run_deck(folder, expected=plan["expected"])
    seconds = time.monotonic() - start
    values = {(result.arc, result.table): result.value for result in session.results}
    return plan["slews"][POINT[0]], plan["loads"][POINT[1]], values, seconds / plan["transients"], build


CONDITIONS = [("CLK:Q:when0", "SCD", {"SCE": 1}, "D"), ("CLK:Q:when1", "D", {"SCE": 0}, "SCD")]


@pytest.mark.parametrize("name, data, held, unselected", CONDITIONS)
def test_clock_to_output_under_each_condition_agrees_with_a_plain_transient(characterised, tmp_path, name, data,
                                                                             held, unselected):
    slew, load, values, seconds, _ = characterised
    assert seconds < 5
    for number, level in enumerate((0, 1)):
        levels = {"D": 0, "SCD": 0, "SCE": 0} | held | {unselected: level}
        found = hand_run(tmp_path / f"side{number}", clock_waves(slew, data, levels), "Q", load * 1e-12, CLOCK_MEASURES)
        for table in ("cell_rise", "cell_fall"):
            assert abs(values[(f"{name}#side{number}", table)] - found[table]) < DELAY_TOLERANCE, (name, number, table)


@pytest.mark.parametrize("name, data, held, unselected", CONDITIONS)
def test_the_unselected_data_pin_does_not_move_the_output(characterised, tmp_path, name, data, held, unselected):
    # the same clock sequence with the unselected pin moved and the selected one held low; Q stays low, so a
    # condition that moved the wrong pin would have measured no edge
    slew, load, _, _, _ = characterised
    levels = {"D": 0, "SCD": 0, "SCE": 0} | held
    found = hand_run(tmp_path / "swapped", clock_waves(slew, unselected, levels), "Q", load * 1e-12,
                     [("peak", "max v(q) from=0 to=11n")])
    assert found["peak"] < 0.1 * VDD


def test_preset_arc_agrees_with_a_plain_transient(characterised, tmp_path):
    slew, load, values, _, _ = characterised
    ramp_time = slew * 1e-9 / 0.6
    # side state 0: CLK low and D low after a 0 is captured
    assert load_cell(CELL).preset_sides[0] == (0, 0)
    waves = {"D": [(0.0, 0.0)], "SCD": [(0.0, 0.0)], "SCE": [(0.0, 0.0)],
             "RESET_B": [(0.0, 0.0), (0.5e-9, 0.0), (0.55e-9, VDD)],
             "CLK": [(0.0, 0.0), (2e-9, 0.0), (2.05e-9, VDD), (4e-9, VDD), (4.05e-9, 0.0)],
             "SET_B": [(0.0, VDD)] + ramp(8e-9, ramp_time, VDD, 0.0)}
    found = hand_run(tmp_path / "preset", waves, "Q", load * 1e-12, [
        ("cell_rise", "trig v(set_b) val=0.6 td=7.9n fall=1 targ v(q) val=0.6 td=7.9n rise=1"),
        ("rise_transition", "trig v(q) val=0.24 td=7.9n rise=1 targ v(q) val=0.96 td=7.9n rise=1")])
    assert abs(values[("SET_B:Q#side0", "cell_rise")] - found["cell_rise"]) < DELAY_TOLERANCE
    assert abs(values[("SET_B:Q#side0", "rise_transition")] - found["rise_transition"]) < SLEW_TOLERANCE


# SLOWEST SIDE AND LARGEST CONDITION

def merge_results(values):
    """CLK:Q results at one point, cell_rise by run name, and cell_fall, rise_transition, fall_transition a fixed
    share of it."""
    shares = {"cell_rise": 1.0, "rise_transition": 0.3, "cell_fall": 0.9, "fall_transition": 0.25}
    return [Result(name, table, 1, 2, "delay", value * share, 1) for name, value in values.items()
            for table, share in shares.items()]


NAMES = ["CLK:Q:when0#side0", "CLK:Q:when0#side1", "CLK:Q:when1#side0", "CLK:Q:when1#side1"]


@pytest.mark.parametrize("order", list(permutations([3e-10, 4e-10, 5e-10, 3.5e-10])))
def test_each_condition_takes_its_slower_side_and_the_plain_arc_the_largest(order):
    cell = load_cell(CELL)
    arcs = arcs_by_name(cell)
    assert run_names(cell, arcs["CLK:Q"]) == NAMES == side_names(cell, arcs["CLK:Q"])
    values = dict(zip(NAMES, order))
    results = merge_results(values)
    for merge in (slowest_of, verify_slowest_of):
        for name, runs in (("CLK:Q:when0", NAMES[:2]), ("CLK:Q:when1", NAMES[2:]), ("CLK:Q", NAMES)):
            merged = {result.table: result for result in merge(results, arcs[name], runs)}
            assert merged["cell_rise"].value == max(values[one] for one in runs)
            assert merged["fall_transition"].value == pytest.approx(0.25 * max(values[one] for one in runs))
            assert {result.arc for result in merged.values()} == {name}


def test_each_table_takes_its_own_slowest_run():
    cell = load_cell(CELL)
    arc = arcs_by_name(cell)["CLK:Q"]
    results = merge_results(dict(zip(NAMES, [3e-10, 4e-10, 5e-10, 3.5e-10])))
    results = [Result(one.arc, one.table, 1, 2, "slew", 9e-10, 1) if (one.arc, one.table) == (NAMES[0], "rise_transition")
               else one for one in results]
    merged = {result.table: result.value for result in slowest_of(results, arc, NAMES)}
    assert merged["cell_rise"] == 5e-10 and merged["rise_transition"] == 9e-10


@pytest.mark.parametrize("dropped", NAMES)
def test_a_missing_side_state_fails_the_merge(dropped):
    cell = load_cell(CELL)
    arc = arcs_by_name(cell)["CLK:Q"]
    results = [one for one in merge_results(dict(zip(NAMES, [3e-10, 4e-10, 5e-10, 3.5e-10])))
               if not (one.arc == dropped and one.table == "cell_fall")]
    with pytest.raises(AssembleError, match="lacks a side state"):
        slowest_of(results, arc, NAMES)
    with pytest.raises(VerifyError, match="side state"):
        verify_slowest_of(results, arc, NAMES)


# DESCRIPTION CHECKS

def described(tmp_path, old, new):
    text = (ROOT / "cells" / f"{CELL}.toml").read_text()
    assert text.count(old) >= 1, old
    (tmp_path / f"{CELL}.toml").write_text(text.replace(old, new, 1))
    return tmp_path


WHEN_SCE = '''when = "SCE"
sdf_cond = "SCE == 1'b1"
data = "SCD"
held = { SCE = 1 }
sides = [{ D = 0 }, { D = 1 }]'''


@pytest.mark.parametrize("new, message", [
    (WHEN_SCE.replace("sdf_cond = \"SCE == 1'b1\"\n", ""), "clock_to_output.when entry 0 lacks sdf_cond"),
    (WHEN_SCE + "\nwhen_pin = \"SCE\"", "entry 0 has unknown keys when_pin"),
    (WHEN_SCE.replace('when = "SCE"', 'when = ""'), "entry 0 when must be a non-empty string"),
    (WHEN_SCE.replace('when = "SCE"', 'when = "SCE +"'), "entry 0 when function 'SCE +' ends"),
    (WHEN_SCE.replace('when = "SCE"', 'when = "SCX"'), "entry 0 when 'SCX' must read input pins"),
    (WHEN_SCE.replace('when = "SCE"', 'when = "!SCE"'), "when '!SCE' does not hold with SCD = 0"),
    (WHEN_SCE.replace("SCE == 1'b1", "SCE == 1'b1)"), "sdf_cond \"SCE == 1'b1)\" must read input pins"),
    (WHEN_SCE.replace("SCE == 1'b1", "SCX == 1'b1"), "SCX is not one"),
    (WHEN_SCE.replace("SCE == 1'b1", "SCE = 1'b1"), "has '=' where a pin"),
    (WHEN_SCE.replace('data = "SCD"', 'data = "CLK"'), "entry 0 data 'CLK' must be an input pin other than CLK"),
    (WHEN_SCE.replace('data = "SCD"', 'data = "Q"'), "entry 0 data 'Q' must be an input pin"),
    (WHEN_SCE.replace('data = "SCD"', 'data = "RESET_B"'), "entry 0 data 'RESET_B' must be an input pin"),
    (WHEN_SCE.replace("held = { SCE = 1 }", "held = { SCE = 2 }"), "entry 0 held side state {'SCE': 2}"),
    (WHEN_SCE.replace("held = { SCE = 1 }", "held = { SCE = 1, SCD = 0 }"), "must set input pins other than"),
    (WHEN_SCE.replace("held = { SCE = 1 }", "held = { SCE = 1, SET_B = 1 }"), "must set input pins other than"),
    (WHEN_SCE.replace("held = { SCE = 1 }", "held = [1]"), "entry 0 held must be a table of pin levels"),
    (WHEN_SCE.replace("sides = [{ D = 0 }, { D = 1 }]", "sides = []"), "entry 0 sides must be a list of side"),
    (WHEN_SCE.replace("sides = [{ D = 0 }, { D = 1 }]", "sides = [{ CLK = 0 }]"), "entry 0 sides side state"),
    (WHEN_SCE.replace("sides = [{ D = 0 }, { D = 1 }]", "sides = [{ SCE = 1 }]"), "sets a pin that held sets"),
    (WHEN_SCE.replace("held = { SCE = 1 }", "held = { SCE = 0 }").replace('when = "SCE"', 'when = "!SCE"'),
     "SCD does not move the stored value"),
])
def test_a_garbled_condition_is_refused(tmp_path, new, message):
    with pytest.raises(CellError, match=re.escape(message)):
        load_cell(CELL, described(tmp_path, WHEN_SCE, new))


@pytest.mark.parametrize("old, new, message", [
    ('when = "!SCE"', 'when = "!SCE + SCD"', "also meets the when '!SCE + SCD' of entry 1"),
    ('[preset_to_output]\nrelated_pin = "SET_B"', '[preset_to_output]\nrelated_pin = "RESET_B"',
     "preset_to_output.related_pin is not the pin of [ff] preset"),
    ('[preset_to_output]\nrelated_pin = "SET_B"', '[preset_to_output]\nrelated_pin = "CLK"',
     "preset_to_output.related_pin is not the pin of [ff] preset"),
    ('outputs = { Q = "preset", Q_N = "clear" }', 'outputs = { Q = "set", Q_N = "clear" }',
     "preset_to_output output Q = 'set' is not an output"),
    ('    { CLK = 1, D = 1 },\n]', '    { CLK = 1 },\n]', "preset_to_output.sides must list side states"),
    ('outputs = { Q = "preset", Q_N = "clear" }\nsides', 'outputs = { Q = "preset", Q_N = "clear" }\nsidez',
     "[preset_to_output] lacks sides"),
    ("[idle]\nSET_B = 1", "[idle]\nSET_B = 0", "the preset pin SET_B must rest high"),
    ("[idle]\nSET_B = 1", "[idle]", "the preset pin SET_B must rest high"),
])
def test_a_garbled_preset_or_condition_list_is_refused(tmp_path, old, new, message):
    with pytest.raises(CellError, match=re.escape(message)):
        load_cell(CELL, described(tmp_path, old, new))


@pytest.mark.parametrize("when", ['when = "SCE"', "when = []", "when = [1, 2]"])
def test_a_condition_list_that_is_not_a_list_of_tables_is_refused(tmp_path, when):
    text = (ROOT / "cells" / f"{CELL}.toml").read_text()
    start, end = text.index("[[clock_to_output.when]]"), text.index("# CLEAR AND PRESET")
    text = text[:start] + text[end:]
    (tmp_path / f"{CELL}.toml").write_text(text.replace('clear = "RESET_B"\n', f'clear = "RESET_B"\n{when}\n', 1))
    with pytest.raises(CellError, match="clock_to_output.when must be a list of tables"):
        load_cell(CELL, tmp_path)


@pytest.mark.parametrize("new", [
    WHEN_SCE.replace("SCE == 1'b1", "(SCE == 1'b1) && (SET_B == 1'b1)"),
    WHEN_SCE.replace('when = "SCE"', 'when = "SCE * SET_B"'),
    WHEN_SCE.replace("held = { SCE = 1 }", "held = {}").replace("{ D = 0 }, { D = 1 }",
                                                                  "{ SCE = 1, D = 0 }, { SCE = 1, D = 1 }"),
])
def test_a_condition_just_inside_the_rules_loads(tmp_path, new):
    cell = load_cell(CELL, described(tmp_path, WHEN_SCE, new))
    [arc] = [one for one in delay_arcs(cell) if one.name == "CLK:Q:when0"]
    assert [side["D"] for side in arc_sides(cell, arc)] == [0, 1]


def test_the_scan_flip_flop_loads_with_its_arcs_in_order():
    assert list(arcs_by_name(load_cell(CELL))) == [
        "CLK:Q:when0", "CLK:Q:when1", "CLK:Q", "CLK:Q_N:when0", "CLK:Q_N:when1", "CLK:Q_N",
        "RESET_B:Q", "RESET_B:Q_N", "SET_B:Q", "SET_B:Q_N"]


# LIBERTY AND OPENSTA

OFFSET_PS = {"CLK:Q:when0#side0": 1.0, "CLK:Q:when0#side1": 3.0, "CLK:Q:when1#side0": 5.0, "CLK:Q:when1#side1": 2.0}
BASE_NS = {"cell_rise": 0.3, "rise_transition": 0.1, "cell_fall": 0.28, "fall_transition": 0.09}


def made_up_ns(arc, table, i1, i2):
    base = arc.split("#")[0].replace("Q_N", "Q")
    offset = OFFSET_PS.get(base + "#" + arc.split("#")[1], 0.0) if "#" in arc else 0.0
    return BASE_NS[table] * (1 + 0.3 * i1 + 0.2 * i2) + offset * 1e-3 + (0.05 if arc.startswith("SET_B") else 0.0)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The corner's library with the scan flip-flop's delay tables alone, from a made-up delay session."""
    build = tmp_path_factory.mktemp("build")
    corner = find_corner(CORNER)
    folder = plan_delay(CELL, corner, build)
    plan = json.loads((folder / "plan.json").read_text())
    results = []
    for arc, table, i1, i2 in plan["expected"]:
        if arc == "CREF":
            value = plan["reference_capacitance"]
        elif table.endswith("_capacitance"):
            value = (1.5 + 0.1 * i1) * 1e-15
        else:
            value = made_up_ns(arc, table, i1, i2) * 1e-9
        results.append(Result(arc, table, i1, i2, "delay", value, 1))
    results_cache.store(results_cache.cache_of(folder, plan), results_cache.cache_key(folder),
                        Session(results, len(results), 10.0), {"cell": CELL, "corner": corner.name})
    # with made-up constraint tables too, so that the sample is the whole cell
    stored_scan_constraints(build, CORNER)
    return assemble(corner, [CELL], build, build / "cache", pushout=0.2)


def timing_groups(path, pin):
    text = path.read_text()
    [cell] = parse_liberty(text[text.index("*/") + 2:]).get_groups("cell")
    [found] = [one for one in cell.get_groups("pin") if str(one.args[0]).strip('"') == pin]
    return cell, found.get_groups("timing")


def text_of(value):
    return None if value is None else str(value).strip('"')


def test_library_holds_each_condition_and_the_largest_without_one(written):
    _, timings = timing_groups(written, "Q")
    described = [(text_of(one["related_pin"]), text_of(one.get("when")), text_of(one.get("sdf_cond")),
                  text_of(one["timing_type"]), text_of(one["timing_sense"])) for one in timings]
    assert described == [("CLK", "SCE", "SCE == 1'b1", "rising_edge", "non_unate"),
                         ("CLK", "!SCE", "SCE == 1'b0", "rising_edge", "non_unate"),
                         ("CLK", None, None, "rising_edge", "non_unate"),
                         ("RESET_B", None, None, "clear", "positive_unate"),
                         ("SET_B", None, None, "preset", "negative_unate")]
    # SCE holds the slower of its sides (3 ps), !SCE its own (5 ps), and the arc without a condition the largest
    for timing, offset in zip(timings[:3], (3.0, 5.0, 5.0)):
        values = timing.get_groups("cell_rise")[0].get_array("values")
        assert values[2][3] == pytest.approx(BASE_NS["cell_rise"] * (1 + 0.6 + 0.6) + offset * 1e-3, abs=1e-6)
    _, timings = timing_groups(written, "Q_N")
    assert [(text_of(one["related_pin"]), text_of(one["timing_type"])) for one in timings[3:]] == \
        [("RESET_B", "preset"), ("SET_B", "clear")]
    assert sorted(group.group_name for group in timings[4].groups) == ["cell_fall", "fall_transition"]


def test_every_input_has_its_capacitance(written):
    cell, _ = timing_groups(written, "Q")
    pins = {str(one.args[0]).strip('"'): one for one in cell.get_groups("pin")}
    for name in ("CLK", "D", "SCD", "SCE", "RESET_B", "SET_B"):
        assert float(pins[name]["rise_capacitance"]) > 0 and float(pins[name]["capacitance"]) > 0, name


def test_opensta_reads_the_sample_and_reports_each_condition(written, tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA 'sta' is not on PATH")
    text = written.read_text()
    library = tmp_path / "scan.lib"
    library.write_text(text)
    name = find_corner(CORNER).library_name
    script = tmp_path / "arcs.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell {name}/{CELL}\n")
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr
    arcs_text = done.stdout[done.stdout.index("Timing arcs"):]
    assert arcs_text.count("CLK -> Q\n") == 3 and arcs_text.count("CLK -> Q_N\n") == 3
    assert arcs_text.count("when SCE\n") == 2 and arcs_text.count("when !SCE\n") == 2
    assert "SET_B -> Q\n" in arcs_text and "SET_B -> Q_N\n" in arcs_text
    for pin in ("D", "SCD", "SCE"):
        assert arcs_text.count(f" CLK -> {pin}\n  setup\n") == 1 and arcs_text.count(f" CLK -> {pin}\n  hold\n") == 1
    assert arcs_text.count(" RESET_B -> SET_B\n  non-sequential setup\n") == 1
    assert arcs_text.count(" RESET_B -> SET_B\n  non-sequential hold\n") == 1


def test_verify_reads_each_condition_from_its_own_timing_group(written):
    from jotchar.verify import library_tables, read_library

    text = written.read_text()
    cell = load_cell(CELL)
    tables = library_tables(read_library(written), CELL, delay_arcs(cell))
    assert len(tables) == sum(len(arc.tables) for arc in delay_arcs(cell))
    for name, offset in (("CLK:Q:when0", 3.0), ("CLK:Q:when1", 5.0), ("CLK:Q", 5.0), ("CLK:Q_N:when0", 3.0)):
        _, _, values = tables[(name, "cell_rise")]
        assert values[2][3] == pytest.approx(BASE_NS["cell_rise"] * 2.2 + offset * 1e-3, abs=1e-6), name
    garbled = written.with_name("garbled.lib")
    garbled.write_text(text.replace('sdf_cond : "SCE == 1\'b0"', 'sdf_cond : "SCE == 1\'b1"', 1))
    with pytest.raises(VerifyError, match="sdf_cond"):
        library_tables(read_library(garbled), CELL, delay_arcs(cell))


@pytest.mark.parametrize("name, side", [("CLK:Q:when0", 1), ("SET_B:Q_N", 1)])
def test_verify_decks_of_a_condition_and_a_preset_arc_agree_with_the_characterisation(characterised, name, side):
    from jotchar.verify import expected_results, write_deck

    slew, load, values, _, build = characterised
    cell = load_cell(CELL)
    cell.verify_delay = [[slew, load]]
    arc = arcs_by_name(cell)[name]
    results = run_deck(write_deck(cell, find_corner(CORNER), 0, arc, build, side=side),
                       expected=expected_results(arc, 0, side)).results
    assert len(results) == len(arc.tables)
    for result in results:
        assert result.value == pytest.approx(values[(result.arc, result.table)], rel=0.01), result.key


def test_verify_compares_the_plain_arc_with_the_slowest_run_of_every_condition(written, monkeypatch):
    # direct runs stood in by the library's own lookup, each side but the last 0.1 ps faster, so that every
    # comparison is exact only where the merge takes the slowest run of the right arcs
    from jotchar import verify
    from jotchar.interpolate import lookup

    cell = load_cell(CELL)
    corner = find_corner(CORNER)
    tables = verify.library_tables(verify.read_library(written), CELL, delay_arcs(cell))
    owners = {run: arc.name for arc in delay_arcs(cell) if not arc.over for run in side_names(cell, arc)}

    def stand_in(runs, jobs, what):
        results = []
        for _, expected in runs:
            batch = []
            for name, table, point, _ in expected:
                slew, load = cell.verify_delay[point]
                value = lookup(*tables[(owners[name], table)], slew, load) * 1e-9
                faster = 1e-13 if name.endswith("#side0") else 0.0
                batch.append(Result(name, table, point, 0, "delay", value - faster, 1))
            results.append(batch)
        return results

    monkeypatch.setattr(verify, "run_decks", stand_in)
    build = written.parent.parent
    left_out, absent = verify.verify_corner(corner, [CELL], build, build / "cache", jobs=1)
    assert left_out == {} and absent == set()
    records = json.loads((build / "verify" / CORNER / "delay.json").read_text())
    assert len(records) == len(cell.verify_delay) * sum(len(arc.tables) for arc in delay_arcs(cell))
    assert max(abs(one["error_ps"]) for one in records) < 1e-3
    plain = [one for one in records if one["arc"] == "CLK:Q" and one["table"] == "cell_rise"]
    assert len(plain) == len(cell.verify_delay)
