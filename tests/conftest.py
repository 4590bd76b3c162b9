import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit tree holding one shipped Liberty header, under its own PDK_ROOT."""
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    folder.mkdir(parents=True)
    shutil.copyfile(FIXTURES / "sg13g2_stdcell_typ_1p20V_25C.header.lib", folder / "sg13g2_stdcell_typ_1p20V_25C.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return folder


def stored_setup_table(build, value_ns, corner="typ_1p20V_25C", arc=("D", "setup_rising", "rise_constraint"),
                       cell="sg13g2_dfrbp_1", pushout=0.2, side_ns=None):
    """Every round of a constraint table planned, with a made-up finished session of each in the cache, each entry
    value_ns(data slew, clock slew), plus side_ns(side, data slew, clock slew) in a table with side states; gives
    the round-0 folder and the table's rounds."""
    from jotchar import cache as results_cache
    from jotchar.corners import find_corner
    from jotchar.ngspice import Result, Session
    from jotchar.plan import plan_rounds

    while True:
        rounds = plan_rounds(cell, find_corner(corner), build, arc, pushout)
        if rounds.done:
            return rounds.folders[0], rounds
        for folder in rounds.folders:
            plan = json.loads((folder / "plan.json").read_text())
            if results_cache.load(results_cache.cache_of(folder, plan), results_cache.cache_key(folder)) is not None:
                continue

            def value(data, clock):
                extra = side_ns(plan["side"], data, clock) if "side" in plan else 0.0
                return (value_ns(data, clock) + extra) * 1e-9
            results = [Result(name, table, i1, i2, "pushout", value(plan["data_slews"][i1], plan["clock_slews"][i2]), 5)
                       for name, table, i1, i2 in plan["expected"]]
            results_cache.store(results_cache.cache_of(folder, plan), results_cache.cache_key(folder),
                                Session(results, 5 * len(results), 10.0), {"cell": cell, "corner": corner})


def searched_entries(build, cell, runs, at, corner="typ_1p20V_25C"):
    """One entry at (data, clock) ns of each (table, pushout) in runs, searched by the characterisation decks; gives
    the corner and the values in ps by (table, pushout)."""
    from jotchar import cache as results_cache
    from jotchar.cli import run_folders
    from jotchar.corners import find_corner
    from jotchar.plan import plan_table

    corner = find_corner(corner)
    folders = {(arc, pushout): plan_table(cell, corner, build, arc, pushout, at=at) for arc, pushout in runs}
    cache = build / "cache"
    run_folders(list(folders.values()), cache, jobs=2)
    values = {}
    for key, folder in folders.items():
        [result] = results_cache.load(cache, results_cache.cache_key(folder))["results"]
        values[key] = result.value * 1e12
    return corner, values


def scan_plane_ns(data, clock):
    """A plane in slew, so that the index rule adds nothing to a made-up table of the scan flip-flop."""
    return 0.1 + 0.02 * data - 0.03 * clock


def scan_side_ns(side, data, clock):
    """Each side state of SCE is the worse one over part of the table, and the last of SET_B's three never is."""
    if side == 2:
        return -0.05
    return 0.01 if (side == 0) == (data > 0.1) else 0.0


def stored_scan_constraints(build, corner="typ_1p20V_25C"):
    """Every constraint table of sg13g2_sdfbbp_1 planned, with made-up sessions in the cache: the plane plus a
    thousandth of a ns for each table's place in the list, and scan_side_ns in each side state; gives the tables."""
    from jotchar.cells import load_cell
    from jotchar.plan import cell_tables

    tables = cell_tables(load_cell("sg13g2_sdfbbp_1"))
    for number, arc in enumerate(tables):
        stored_setup_table(build, lambda data, clock, number=number: scan_plane_ns(data, clock) + 0.001 * number,
                           corner=corner, arc=arc, cell="sg13g2_sdfbbp_1", side_ns=scan_side_ns)
    return tables
