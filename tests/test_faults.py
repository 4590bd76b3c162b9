import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jotchar.netlists import copy_cell

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"


def entries():
    return tomllib.loads((ROOT / "signoff" / "jotchar.toml").read_text())["fault"]


def test_every_planted_bug_says_so_in_its_first_lines():
    for entry in entries():
        for key in ("patch", "build"):
            words = entry.get(key, "").split()
            for word in words:
                path = ROOT / word
                if word.startswith("tests/faults/") and path.is_file():
                    head = "\n".join(path.read_text().splitlines()[:3]).lower()
                    assert "deliberate test bug" in head, word


SWAP_CHECK = """
import json, sys
from pathlib import Path
from jotchar import cache as results_cache
from jotchar.assemble import assemble
from jotchar.corners import find_corner
from jotchar.ngspice import Result, Session
from jotchar.plan import parse_arcs, plan_cell
build = Path(sys.argv[1])
corner = find_corner("typ_1p20V_25C")
arcs = parse_arcs("D:setup_rising:rise,D:hold_rising:rise")
for folder in plan_cell("sg13g2_dfrbp_1", corner, build, arcs=arcs):
    plan = json.loads((folder / "plan.json").read_text())
    value = 0.1e-9 if plan["arc"] == "D:setup_rising" else -0.05e-9
    results = [Result(plan["arc"], plan["table"], i1, i2, "pushout", value, 5)
               for i1 in range(len(plan["data_slews"])) for i2 in range(len(plan["clock_slews"]))]
    results_cache.store(build / "cache", results_cache.cache_key(folder), Session(results, 1, 1.0),
                        {"cell": "sg13g2_dfrbp_1", "corner": corner.name})
print(assemble(corner, ["sg13g2_dfrbp_1"], build, build / "cache", pushout=0.2, arcs=arcs))
"""


def setup_rise_value(root, build):
    done = subprocess.run([sys.executable, "-c", SWAP_CHECK, str(build)], cwd=root, capture_output=True, text=True,
                          env={"PYTHONPATH": str(root), "PDK_ROOT": os.environ["PDK_ROOT"], "PATH": os.environ["PATH"]})
    assert done.returncode == 0, done.stderr
    text = Path(done.stdout.strip()).read_text()
    setup = text[text.index("timing_type : setup_rising"):]
    return float(re.search(r'values \( \\\s*"([-0-9.e]+),', setup)[1])


def test_swap_patch_applies_and_writes_hold_under_setup(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("jotchar", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "swapped_setup_hold.patch")], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert setup_rise_value(ROOT, tmp_path / "clean") == pytest.approx(0.1)
    assert setup_rise_value(copy, tmp_path / "planted") == pytest.approx(-0.05)


def test_feedback_script_doubles_xn6_alone(tmp_path):
    planned = copy_cell("sg13g2_dfrbp_1", tmp_path / "build")
    netlist = tmp_path / "build" / "check" / "sg13g2_dfrbp_1.sp"
    netlist.parent.mkdir()
    shutil.copyfile(planned, netlist)
    before = netlist.read_text().splitlines()
    script = FAULTS / "xn6_double_length.py"
    done = subprocess.run([sys.executable, str(script)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    after = netlist.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    old, new = changed[0]
    assert old.startswith("XN6 net9 net4 net8 VSS") and "l=130.00n" in old
    assert new == old.replace("l=130.00n", "l=260.00n")
    # the netlist copy that the planned decks include is left alone
    assert planned.read_text().splitlines() == before
    # planted twice, it finds nothing to change and says so
    again = subprocess.run([sys.executable, str(script)], cwd=tmp_path, capture_output=True, text=True)
    assert again.returncode != 0 and "not found once" in again.stderr


def test_fault_entries_name_their_catch():
    names = {entry["name"]: entry for entry in entries()}
    assert set(names) == {"xn6_double_length", "swapped_setup_hold_arcs", "swapped_setup_hold_verify", "latch_wrong_edge",
                          "charge_cv"}
    assert names["swapped_setup_hold_arcs"]["fails"] == "arcs"
    assert names["latch_wrong_edge"]["fails"] == "liberty"
    for name in ("xn6_double_length", "swapped_setup_hold_verify"):
        assert names[name]["says"].startswith("miss sg13g2_dfrbp_1 D:")
    assert names["charge_cv"]["command"] == "make charge-check"
    assert names["charge_cv"]["says"].startswith("miss known-answer step ")
