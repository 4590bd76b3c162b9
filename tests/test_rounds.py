import json
import math
import re
from pathlib import Path

import pytest

from jotchar import cli
from jotchar import refine
from jotchar.assemble import NoSession, assemble
from jotchar.corners import find_corner
from jotchar.ngspice import Result, Session
from jotchar.plan import TableRounds, plan_rounds, prediction_terms, round_entries
from jotchar.refine import Step

from conftest import stored_setup_table

CORNER = "typ_1p20V_25C"
ARC = ("D", "setup_rising", "rise_constraint")


def crossing(data, clock):
    """A setup that crosses zero with curvature on both axes, in ns."""
    return 0.12 * math.sqrt(data) - 0.1 * math.sqrt(clock) + 0.004


def test_table_crossing_zero_is_refined_within_the_caps(tmp_path):
    _, rounds = stored_setup_table(tmp_path, crossing)
    assert 1 <= len(rounds.added) <= refine.ROUNDS
    base = json.loads((rounds.folders[0] / "plan.json").read_text())["base"]
    for axis in ("data", "clock"):
        added = [value for one in rounds.added for value in one[axis]]
        assert len(added) <= refine.ADDED
        assert all(value not in base for value in added)
    assert len(rounds.folders) == len(rounds.added) + 1
    # every round searched exactly the entries that its values made new
    for number, folder in enumerate(rounds.folders[1:], 1):
        plan = json.loads((folder / "plan.json").read_text())
        new_data, new_clock = set(plan["added_data"]), set(plan["added_clock"])
        entries = {(plan["data_slews"][i1], plan["clock_slews"][i2]) for _, _, i1, i2 in plan["expected"]}
        assert entries == {(d, c) for d in plan["data_slews"] for c in plan["clock_slews"] if d in new_data or c in new_clock}
    # once stopped, nothing is left flagged unless a cap was met
    left = refine.at_cap(rounds.data, rounds.clock, [[value * 1e9 for value in row] for row in rounds.values()])
    capped = len(rounds.added) == refine.ROUNDS or any(
        sum(len(one[axis]) for one in rounds.added) == refine.ADDED for axis in ("data", "clock"))
    assert capped or not (left["data"] or left["clock"])


def test_written_table_carries_its_own_indices_and_the_rounds_in_its_header(tmp_path):
    _, rounds = stored_setup_table(tmp_path, crossing)
    corner = find_corner(CORNER)
    path = assemble(corner, ["sg13g2_dfrbp_1"], tmp_path, tmp_path / "cache", pushout=0.2,
                    arcs={ARC})
    text = path.read_text()
    line = re.search(r"^\s+sg13g2_dfrbp_1 D:setup_rising rise_constraint: ([^;]*); ([^;]*); (\d) rounds", text, re.M)
    assert line[1] == ", ".join(f"{value:g}" for one in rounds.added for value in one["data"])
    assert int(line[3]) == len(rounds.added)
    index_1 = re.search(r'index_1 \( \\\s*"([^"]*)"', text[text.index("rise_constraint ("):])[1]
    assert [float(value) for value in index_1.split(",")] == sorted(rounds.data + [0.0305])


def test_missing_round_is_named_with_the_command_that_makes_it(tmp_path):
    folder, rounds = stored_setup_table(tmp_path, crossing)
    last = rounds.folders[-1]
    key_file = next((tmp_path / "cache").rglob("*.json"))
    # drop the last round's session from the cache
    from jotchar import cache as results_cache
    plan = json.loads((last / "plan.json").read_text())
    results_cache.cache_path(results_cache.cache_of(last, plan), results_cache.cache_key(last)).unlink()
    assert key_file
    with pytest.raises(NoSession, match=f"jotchar run {re.escape(str(last))}"):
        assemble(find_corner(CORNER), ["sg13g2_dfrbp_1"], tmp_path, tmp_path / "cache", pushout=0.2, arcs={ARC})


def test_round_planned_from_other_results_is_refused(tmp_path):
    _, rounds = stored_setup_table(tmp_path, crossing)
    last = rounds.folders[-1]
    plan = json.loads((last / "plan.json").read_text())
    plan["data_slews"] = plan["data_slews"][:-1]
    (last / "plan.json").write_text(json.dumps(plan))
    with pytest.raises(Exception, match="plan the table again"):
        assemble(find_corner(CORNER), ["sg13g2_dfrbp_1"], tmp_path, tmp_path / "cache", pushout=0.2, arcs={ARC})


def quadratic_surface(data, clock):
    return 0.2 + 0.3 * data - 0.05 * data * data + 0.1 * clock + 0.02 * clock * clock


def evaluate(expression, values):
    """A prediction's deck expression in Python, with the values searched earlier in the round by name."""
    return eval(re.sub(r"m_v_(\d+)_(\d+)", lambda m: repr(values[(int(m[1]), int(m[2]))]), expression))


def test_round_predictions_reproduce_a_quadratic_on_new_rows_columns_and_their_crossing():
    old = [0.0186, 0.05, 0.143, 0.267, 0.51636, 1.263]
    step = Step(data=[0.371], clock=[0.807])
    data, clock = sorted(old + step.data), sorted(old + step.clock)
    known = {(d, c): quadratic_surface(d, c) for d in old for c in old}
    entries = round_entries(old, old, data, clock, step, known)
    assert len(entries) == len(old) + len(clock)
    values = {}
    for entry in entries:
        truth = quadratic_surface(data[entry["i1"]], clock[entry["i2"]])
        assert evaluate(entry["predict"], values) == pytest.approx(truth, rel=1e-8)
        values[(entry["i1"], entry["i2"])] = truth
    crossing_entry = next(e for e in entries if data[e["i1"]] == 0.371 and clock[e["i2"]] == 0.807)
    assert "m_v_" in crossing_entry["predict"]
    # new columns go first, then the new row along every column
    assert [clock[e["i2"]] for e in entries[:len(old)]] == [0.807] * len(old)
    assert all(data[e["i1"]] == 0.371 for e in entries[len(old):])


def test_prediction_terms_sum_numbers_and_name_the_rest():
    assert prediction_terms([(0.5, 2e-12), (0.25, 4e-12), (-1.0, "m_v_1_2")]) == "2e-12 + -1 * m_v_1_2"


def test_run_plans_and_runs_each_next_round_as_a_round_ends(tmp_path, monkeypatch):
    from jotchar.plan import parse_arcs, plan_cell
    corner = find_corner(CORNER)
    [folder] = plan_cell("sg13g2_dfrbp_1", corner, tmp_path, arcs=parse_arcs("D:setup_rising:rise"))
    ran = []

    def fake_run(folder, expected=None, on_line=None, keep=None):
        plan = json.loads((Path(folder) / "plan.json").read_text())
        ran.append(plan["round"])
        results = [Result(name, table, i1, i2, "pushout",
                          crossing(plan["data_slews"][i1], plan["clock_slews"][i2]) * 1e-9, 3)
                   for name, table, i1, i2 in plan["expected"]]
        return Session(results, 3 * len(results), 1.0)
    monkeypatch.setattr(cli, "run_deck", fake_run)
    cli.run_folders([folder], jobs=2)
    rounds = plan_rounds("sg13g2_dfrbp_1", corner, tmp_path, ARC, 0.2)
    assert rounds.done
    assert ran == list(range(len(rounds.folders)))
    assert len(ran) >= 2
    # run again: every round is cached
    ran.clear()
    cli.run_folders([folder], jobs=2)
    assert ran == []


def test_a_rule_that_cannot_run_stops_the_plan_before_any_round_is_written(tmp_path, monkeypatch):
    from jotchar import plan as planning
    from jotchar.plan import PlanError
    from jotchar.refine import RefineError
    folder, _ = stored_setup_table(tmp_path, lambda data, clock: 0.1)  # flat: round 0 alone

    def garbled(*arguments):
        raise RefineError("axis [0.0186, 0.05, 0.05] is not positive and strictly increasing")
    monkeypatch.setattr(planning.rule, "next_step", garbled)
    with pytest.raises(PlanError, match="cannot run on the table searched so far"):
        plan_rounds("sg13g2_dfrbp_1", find_corner(CORNER), tmp_path, ARC, 0.2)
    assert not list(folder.parent.glob(folder.name + "_round*"))
