import dataclasses
import shutil
import subprocess
import sys

import pytest

from jotchar import cells
from jotchar.cells import CellError, delay_arcs, enable_pin, enable_timing_type, load_cell

from conftest import ROOT


@pytest.mark.parametrize("enable, pin, timing_type", [("GATE", "GATE", "rising_edge"), ("!GATE_N", "GATE_N", "falling_edge"),
                                                      (" ! GATE_N ", "GATE_N", "falling_edge")])
def test_enable_arc_edge_follows_the_enable(enable, pin, timing_type):
    assert enable_pin(enable)[0] == pin
    assert enable_timing_type(enable) == timing_type


@pytest.mark.parametrize("enable", ["", "!", "GATE & D", "!!GATE_N", "GATE'", "1GATE"])
def test_garbled_enable_fails(enable):
    with pytest.raises(CellError, match="latch enable"):
        enable_timing_type(enable)


def test_latch_description_with_a_garbled_enable_is_refused():
    cell = load_cell("sg13g2_dlhq_1")
    odd = dataclasses.replace(cell, latch=dict(cell.latch, enable="GATE|"))
    with pytest.raises(CellError, match="GATE"):
        cells.check_cell(odd)


@pytest.mark.parametrize("name, edge", [("sg13g2_dlhq_1", "falling"), ("sg13g2_dllrq_1", "rising"),
                                        ("sg13g2_dfrbp_1", "rising")])
def test_constraint_tables_are_to_the_edge_that_stores(name, edge):
    cell = load_cell(name)
    assert cells.closing_edge(cell) == edge
    assert {timing_type for timing_type, _ in cell.constraint["arcs"]} == {f"setup_{edge}", f"hold_{edge}"}
    other = "rising" if edge == "falling" else "falling"
    odd = dataclasses.replace(cell, constraint=dict(cell.constraint, arcs=[[f"setup_{other}", "rise_constraint"]]))
    with pytest.raises(CellError, match=f"setup or hold to the {edge} edge"):
        cells.check_cell(odd)
    odd = dataclasses.replace(cell, constraint=dict(cell.constraint, related_pin="D"))
    with pytest.raises(CellError, match="not the storage pin"):
        cells.check_cell(odd)


@pytest.mark.parametrize("name, expected", [
    ("sg13g2_dlhq_1", {"GATE:Q": ("rising_edge", "non_unate"), "D:Q": ("combinational", "positive_unate")}),
    ("sg13g2_dllrq_1", {"GATE_N:Q": ("falling_edge", "non_unate"), "D:Q": ("combinational", "positive_unate"),
                        "RESET_B:Q": ("clear", "positive_unate")}),
    ("sg13g2_dfrbp_1", {"CLK:Q": ("rising_edge", "non_unate"), "CLK:Q_N": ("rising_edge", "non_unate"),
                        "RESET_B:Q": ("clear", "positive_unate"), "RESET_B:Q_N": ("preset", "negative_unate")}),
])
def test_delay_arcs_of_each_cell(name, expected):
    arcs = {arc.name: (arc.timing_type, arc.timing_sense) for arc in delay_arcs(load_cell(name))}
    assert arcs == expected


def test_clear_arcs_measure_the_edge_that_the_clear_makes():
    arcs = {arc.name: arc for arc in delay_arcs(load_cell("sg13g2_dfrbp_1"))}
    assert arcs["RESET_B:Q"].tables == ("cell_fall", "fall_transition")
    assert arcs["RESET_B:Q_N"].tables == ("cell_rise", "rise_transition")


CHECK = """
from jotchar.cells import delay_arcs, load_cell
for name in ("sg13g2_dlhq_1", "sg13g2_dllrq_1"):
    print(*[arc.timing_type for arc in delay_arcs(load_cell(name)) if arc.kind == "enable"])
"""


def test_wrong_edge_patch_applies_and_flips_the_enable_arcs(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("jotchar", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "latch_wrong_edge.patch")], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    outputs = []
    for root in (ROOT, copy):
        run = subprocess.run([sys.executable, "-c", CHECK], cwd=root, capture_output=True, text=True,
                             env={"PYTHONPATH": str(root)})
        assert run.returncode == 0, run.stderr
        outputs.append(run.stdout.split())
    assert outputs == [["rising_edge", "falling_edge"], ["falling_edge", "rising_edge"]]
