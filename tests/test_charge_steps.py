import dataclasses
import json
import math

import pytest

from jotchar import cache as results_cache
from jotchar.assemble import assemble, charge_lines
from jotchar.cells import load_cell
from jotchar.charge_steps import (ABSOLUTE_BOUND, EDGES, STEPS, ModelError, Row, StepsError, agrees, bound,
                                  charge_table, check_table, compare_cell, compile_model, curve_difference,
                                  end_state_cause, expected_steps, model_text, plan_steps, playback_rows, render_steps,
                                  step_charges, step_points, step_schedule, stepped_block, stepped_capacitance,
                                  write_models)
from jotchar.corners import find_corner
from jotchar.ngspice import Result, Session, run_deck
from jotchar.plan import plan_delay, spiceinit, wave

CORNER = "typ_1p20V_25C"
COUNT = 6


# THE STEPPED INTEGRAL

def stepped_session(folder, device):
    """The stepped deck on one pin A driving device alone, run in ngspice."""
    corner = find_corner(CORNER)
    steps = step_schedule(corner.vdd, COUNT, 3000)
    points = step_points(steps)
    sources = {"A": wave(points, digits=12), "CREF": wave(points, digits=12)}
    block = stepped_block("A", 0, 0, "alone", sources, steps)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(render_steps("test device", corner, device, ["A"], [], [block], []))
    (folder / ".spiceinit").write_bytes(spiceinit().read_bytes())
    session = run_deck(folder, expected=expected_steps([block], COUNT, []))
    return corner.vdd, {edge: step_charges(session.results, "A", 0, edge, COUNT) for edge in EDGES}


def step_voltages(vdd, edge):
    volts = [vdd * number / COUNT for number in range(COUNT + 1)]
    return list(zip(volts, volts[1:])) if edge == "rise" else list(zip(volts[::-1], volts[-2::-1]))


def test_stepped_integral_of_a_linear_capacitor(tmp_path):
    capacitance = 1.5e-15
    vdd, charges = stepped_session(tmp_path / "linear", f"c_dut a 0 {capacitance:g}")
    for edge in EDGES:
        # every step carries C times its own swing, and the edge C times the supply
        for (low, high), charge in zip(step_voltages(vdd, edge), charges[edge]):
            assert charge == pytest.approx(capacitance * (high - low), rel=1e-4, abs=0)
        assert stepped_capacitance(vdd, charges[edge], edge) == pytest.approx(capacitance, rel=1e-4, abs=0)


def test_stepped_integral_of_a_reverse_biased_junction(tmp_path):
    # the pin drives the cathode, so the junction is reverse biased by V and holds
    # Q(V) = CJO VJ / (1 - M) ((1 + V / VJ)^(1 - M) - 1)
    junction, potential, grading = 2e-15, 0.7, 0.5
    # tnom at the deck's 25 C, so that ngspice moves neither CJO nor VJ with temperature
    device = f"d_dut 0 a junction\n.model junction d is=1e-30 cjo={junction:g} vj={potential:g} m={grading:g} tnom=25"
    vdd, charges = stepped_session(tmp_path / "junction", device)

    def charge(volts):
        return junction * potential / (1 - grading) * ((1 + volts / potential) ** (1 - grading) - 1)
    for edge in EDGES:
        for (low, high), measured in zip(step_voltages(vdd, edge), charges[edge]):
            assert measured == pytest.approx(charge(high) - charge(low), rel=1e-4, abs=0)
        volts, table = charge_table(vdd, charges[edge], edge)
        assert [round(value, 9) for value in volts] == [round(vdd * number / COUNT, 9) for number in range(COUNT + 1)]
        assert table == pytest.approx([charge(value) for value in volts], rel=1e-4, abs=1e-22)
    # the whole edge is Q(VDD) / VDD, about 1.511 fF, below CJO
    assert stepped_capacitance(vdd, charges["rise"], "rise") == pytest.approx(charge(vdd) / vdd, rel=1e-4, abs=0)


def test_fall_table_runs_up_from_zero_volts():
    volts, charge = charge_table(1.2, [-1e-15, -2e-15, -3e-15], "fall")
    assert volts == pytest.approx([0.0, 0.4, 0.8, 1.2])
    # the last step applied, 0.4 V to 0, carried 3 fC
    assert charge == pytest.approx([0.0, 3e-15, 5e-15, 6e-15], abs=1e-24)
    assert stepped_capacitance(1.2, [-1e-15, -2e-15, -3e-15], "fall") == pytest.approx(5e-15, abs=1e-24)


def test_holds_are_long_between_a_third_and_two_thirds_of_the_supply():
    steps = step_schedule(1.2, 12, 3000)
    long = [(one["edge"], round(one["from_volts"], 3), round(one["to_volts"], 3)) for one in steps
            if one["hold_ps"] == 10000]
    assert long == [("rise", 0.4, 0.5), ("rise", 0.5, 0.6), ("rise", 0.6, 0.7), ("rise", 0.7, 0.8),
                    ("fall", 0.8, 0.7), ("fall", 0.7, 0.6), ("fall", 0.6, 0.5), ("fall", 0.5, 0.4)]
    assert all(one["hold_ps"] == 3000 for one in steps if one["hold_ps"] != 10000)
    assert all(after["start_ps"] == before["end_ps"] for before, after in zip(steps, steps[1:]))


# THE TWO METHODS COMPARED

@pytest.mark.parametrize("ramp, stepped, passed", [
    # 2% of 2 fF is 0.04 fF, so the 0.05 fF bound is the larger
    (2.0e-15, 2.0499e-15, True), (2.0e-15, 1.9501e-15, True),
    (2.0e-15, 2.0501e-15, False), (2.0e-15, 1.9499e-15, False),
    # 2% of 3 fF is 0.06 fF, larger than 0.05 fF
    (3.0e-15, 3.0599e-15, True), (3.0e-15, 2.9401e-15, True),
    (3.0e-15, 3.0601e-15, False), (3.0e-15, 2.9399e-15, False)])
def test_the_larger_bound_is_picked(ramp, stepped, passed):
    assert agrees(ramp, stepped) is passed


def test_bounds_at_both_sizes():
    assert bound(2.0e-15) == ABSOLUTE_BOUND
    assert bound(3.0e-15) == pytest.approx(0.06e-15, abs=1e-24)


def test_a_value_that_is_not_a_number_fails():
    with pytest.raises(StepsError, match="not a number"):
        agrees(2e-15, math.nan)


def made_up_sessions(cell, count, stepped, ramp=2e-15, nodes=("xdut.a", "xdut.b"), apart=None):
    """Delay results with the ramp value in every state, and stepped results whose steps give stepped(pin, state,
    edge); apart shifts node xdut.b after the steps."""
    delay = [Result("CREF", f"{edge}_capacitance", 0, 0, "charge", 2e-15, 1) for edge in EDGES]
    steps = []
    number = 0
    for pin, states in cell.charge_states.items():
        for state in range(len(states)):
            for edge in EDGES:
                delay.append(Result(pin, f"{edge}_capacitance", state, 0, "charge", ramp, 1))
                share = stepped(pin, state, edge) * 1.2 / count * (1 if edge == "rise" else -1)
                steps += [Result(pin, f"step_{edge}", state, k, "charge", share, 1) for k in range(count)]
                for place, node in enumerate(nodes):
                    level = 0.6 + (apart or 0.0) * (node == "xdut.b")
                    steps.append(Result(pin, f"node_{edge}", state, place, "level", level, 1))
                    steps.append(Result(pin, f"ramp_node_{edge}", state, place, "level", 0.6, 1))
                steps.append(Result("CREF", f"{edge}_capacitance", number, 0, "charge", 2e-15, 1))
            number += 1
    plan = {"steps": count, "nodes": list(nodes), "vdd": 1.2, "reference_capacitance": 2e-15}
    return delay, plan, steps


def test_a_missed_state_names_both_values_and_the_end_state():
    cell, corner = load_cell("sg13g2_dlhq_1"), find_corner(CORNER)
    delay, plan, steps = made_up_sessions(cell, 4, lambda pin, state, edge: 2.06e-15 if (pin, state, edge) == (
        "GATE", 1, "fall") else 2.01e-15, apart=0.1)
    rows = compare_cell(cell, corner, delay, plan, steps)
    assert len(rows) == 8
    [missed] = [row for row in rows if not row.passed]
    assert (missed.pin, missed.state, missed.edge) == ("GATE", 1, "fall")
    assert missed.ramp == pytest.approx(2e-15, abs=1e-24) and missed.stepped == pytest.approx(2.06e-15, abs=1e-24)
    assert missed.cause == "end states differ: xdut.b 0.600 V after the ramp, 0.700 V after the steps"


def test_the_known_capacitor_of_the_stepped_session_must_read_back():
    cell, corner = load_cell("sg13g2_dlhq_1"), find_corner(CORNER)
    delay, plan, steps = made_up_sessions(cell, 4, lambda pin, state, edge: 2e-15)
    steps = [Result("CREF", one.table, one.i1, 0, "charge", 2.1e-15, 1) if one.arc == "CREF" else one
             for one in steps]
    with pytest.raises(StepsError, match="known 2 fF capacitor read 2.1 fF"):
        compare_cell(cell, corner, delay, plan, steps)


def test_a_step_missing_from_the_session_fails():
    cell, corner = load_cell("sg13g2_dlhq_1"), find_corner(CORNER)
    delay, plan, steps = made_up_sessions(cell, 4, lambda pin, state, edge: 2e-15)
    steps = [one for one in steps if (one.arc, one.table, one.i1, one.i2) != ("D", "step_rise", 1, 2)]
    with pytest.raises(StepsError, match="D state 1 rise: 3 of 4 step charges"):
        compare_cell(cell, corner, delay, plan, steps)


def test_nodes_within_20_mV_name_no_cause():
    assert end_state_cause(["xdut.a"], [0.5], [0.515]) is None


# THE LIBRARY

def stored(folder, value):
    plan = json.loads((folder / "plan.json").read_text())
    results = [Result(arc, table, i1, i2, "made up", value(arc, table, i1, i2), 1) for arc, table, i1, i2 in plan["expected"]]
    results_cache.store(results_cache.cache_of(folder, plan), results_cache.cache_key(folder),
                        Session(results, len(results), 1.0), {"cell": plan["cell"], "corner": plan["corner"]})


def delay_value(arc, table, i1, i2):
    if table.endswith("capacitance"):
        return 2e-15
    return 1e-10 * (1 + i1 + i2)


def stepped_value(off_pin):
    def value(arc, table, i1, i2):
        if table.startswith("step_"):
            share = (2.2e-15 if arc == off_pin else 2e-15) * 1.2 / STEPS
            return share if table == "step_rise" else -share
        if table.endswith("capacitance"):
            return 2e-15
        return 0.0 if "node" in table else 1e-10
    return value


@pytest.fixture
def delay_only(tmp_path):
    corner = find_corner(CORNER)
    stored(plan_delay("sg13g2_dlhq_1", corner, tmp_path), delay_value)
    return corner, tmp_path


def test_header_says_where_the_second_method_was_not_run(delay_only):
    corner, build = delay_only
    text = assemble(corner, ["sg13g2_dlhq_1"], build, tables={"sg13g2_dlhq_1": set()}).read_text()
    assert ("pin capacitance by stepped Q(V), the second method, not run for sg13g2_dlhq_1 at typ_1p20V_25C; their "
            "capacitance is the ramp method's alone") in text
    assert text.count("rise_capacitance") == 2


def test_a_planned_stepped_session_without_results_is_not_run(delay_only):
    corner, build = delay_only
    plan_steps("sg13g2_dlhq_1", corner, build)
    text = assemble(corner, ["sg13g2_dlhq_1"], build, tables={"sg13g2_dlhq_1": set()}).read_text()
    assert "not run for sg13g2_dlhq_1" in text


def test_a_pin_the_methods_disagree_on_loses_its_capacitance(delay_only):
    corner, build = delay_only
    stored(plan_steps("sg13g2_dlhq_1", corner, build), stepped_value("GATE"))
    text = assemble(corner, ["sg13g2_dlhq_1"], build, tables={"sg13g2_dlhq_1": set()}).read_text()
    assert "not run" not in text
    assert f"checked against stepped Q(V) ({STEPS} steps an edge)" in text
    assert ("typ_1p20V_25C sg13g2_dlhq_1 GATE [D=0] rise: ramp 2.0000 fF, stepped 2.2000 fF, difference +0.2000 fF "
            "(+10.00%), bound 0.0500 fF, MISS") in text
    body = text[text.index("*/"):]
    gate = body[body.index("pin (GATE)"):]
    data = body[body.index("pin (D)"):]
    assert "capacitance" not in gate[:gate.index("}")]
    assert "rise_capacitance" in data[:data.index("}")]


def test_no_stepped_session_line_when_every_cell_was_checked():
    rows = [Row("sg13g2_dlhq_1", CORNER, "D", 0, "GATE=0", "rise", 2e-15, 2e-15)]
    lines = charge_lines(find_corner(CORNER), {"sg13g2_dlhq_1": rows}, [])
    assert len(lines) == 2 and "not run" not in lines[0] and lines[1] == "  every pin within the bound"


# VERILOG-A MODELS

RISING = ([0.0, 0.4, 0.8, 1.2], [0.0, 1e-15, 3e-15, 4e-15])


@pytest.mark.parametrize("table, message", [
    (None, "no Q\\(V\\) table"),
    (([0.0], [0.0]), "1 points, fewer than 2"),
    (([0.0, 0.6, 1.2], [0.0, 1e-15]), "3 voltages and 2 charges"),
    (([0.0, 0.6, 1.2], [0.0, math.nan, 2e-15]), "not finite, at entry 1"),
    (([0.0, 0.8, 0.6, 1.2], [0.0, 1e-15, 2e-15, 3e-15]), "does not rise from point 1"),
    (([0.0, 0.6, 0.6], [0.0, 1e-15, 2e-15]), "does not rise from point 1"),
    ((["0", "a volt"], [0.0, 1e-15]), "not two lists of numbers")])
def test_a_garbled_table_is_refused(table, message):
    with pytest.raises(ModelError, match=message):
        check_table("sg13g2_dlhq_1_D rise", table)


def test_no_model_is_written_while_any_table_is_garbled(tmp_path):
    corner = find_corner(CORNER)
    tables = {"D": {"rise": RISING, "fall": RISING}, "GATE": {"rise": RISING, "fall": ([0.0, 1.2], [0.0])}}
    with pytest.raises(ModelError, match="sg13g2_dlhq_1_GATE fall"):
        write_models(tmp_path, corner, "sg13g2_dlhq_1", tables)
    assert not (tmp_path / "va").exists()


def test_a_table_of_two_points_is_one_segment_and_compiles(tmp_path):
    text = model_text("two_points", {"rise": ([0.0, 1.2], [0.0, 2.4e-15]), "fall": RISING})
    rise = text[text.index("falling == 0"):text.index("end else")]
    assert "if (x" not in rise and "else" not in rise
    assert "charge = 0.000000000e+00 + 2.000000000e-15 * (x - 0.000000000e+00);" in rise
    path = tmp_path / "two_points.va"
    path.write_text(text)
    assert compile_model(path).is_file()


def test_branches_cover_each_segment():
    text = model_text("three", {"rise": RISING, "fall": RISING})
    assert text.count("if (x < 4.000000000e-01)") == 2
    assert text.count("else if (x < 8.000000000e-01)") == 2
    assert text.count("else charge = 3.000000000e-15 + 2.500000000e-15 * (x - 8.000000000e-01);") == 2
    assert "I(p, n) <+ ddt(charge);" in text


def test_openvaf_refusal_fails_with_its_message(tmp_path):
    path = tmp_path / "refused.va"
    path.write_text(model_text("refused", {"rise": RISING, "fall": RISING}).replace("ddt(charge)", "ddt(charges)"))
    with pytest.raises(ModelError, match=r"openvaf refused .*refused\.va.*'charges' was not found"):
        compile_model(path)
    assert not path.with_suffix(".osdi").exists()


# THE STEP COUNT

def test_curve_difference_is_the_interpolation_between_points():
    fine = ([0.0, 0.3, 0.6, 0.9, 1.2], [0.0, 1e-15, 3e-15, 3.5e-15, 4e-15])
    coarse = ([0.0, 0.6, 1.2], [0.0, 3e-15, 4e-15])
    # at 0.3 V the coarse curve reads 1.5 fC, 0.5 fC off of 4 fC, and at 0.9 V 3.5 fC exactly
    assert curve_difference(coarse, fine) == pytest.approx(0.125)


# PLAYBACK

def test_playback_judges_the_whole_edge_and_reports_the_ramp_end_in_the_states_of_the_library():
    plan = {"states": {"D": {"rise": 1, "fall": 0}}}
    values = {"whole": (3.36e-15, 3.30e-15), "ramp": (2.54e-15, 3.30e-15)}
    results = []
    for edge, state in (("rise", 1), ("fall", 0)):
        for part, (netlist, model) in values.items():
            results += [Result("D", f"netlist_{edge}_{part}", state, 0, "charge", netlist, 1),
                        Result("D", f"{edge}_model_{edge}_{part}", state, 0, "charge", model, 1),
                        Result("D", f"netlist_{edge}_{part}", 1 - state, 0, "charge", 1.0, 1)]
    rows = playback_rows("sg13g2_dlhq_1", CORNER, plan, results)
    assert [(row.edge, row.state, row.part, row.judged, row.passed) for row in rows] == [
        ("rise", 1, "whole", True, True), ("rise", 1, "ramp", False, True), ("fall", 0, "whole", True, True),
        ("fall", 0, "ramp", False, True)]
    # just past the 2% bound over the whole edge, the model misses
    past = playback_rows("sg13g2_dlhq_1", CORNER, plan, [dataclasses.replace(result, value=3.43e-15)
                                                         if result.table == "rise_model_rise_whole" else result
                                                         for result in results])
    assert [row.passed for row in past if row.judged] == [False, True]
    assert rows[0].difference / rows[0].netlist == pytest.approx(-0.0179, abs=1e-4)


def test_playback_missing_a_result_fails():
    with pytest.raises(StepsError, match="lacks"):
        playback_rows("sg13g2_dlhq_1", CORNER, {"states": {"D": {"rise": 0, "fall": 0}}}, [])
