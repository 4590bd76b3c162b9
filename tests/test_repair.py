import dataclasses
import json
import re
from pathlib import Path

import pytest

from jotchar import cache as results_cache
from jotchar import cells
from jotchar.cli import Progress, main, run_folders
from jotchar.corners import CornerError, check_point, find_corner, volts_text
from jotchar.ngspice import Result, Session, SessionError

from conftest import CASES, stored_setup_table

CORNER = "typ_1p20V_25C"
GOOD = "echo RESULT arc=A table=t i1=0 i2=0 criterion=c value=1e-12 transients=1"


def session_folder(root, name, lines, cache="../cache"):
    folder = Path(root) / name
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("* none\n")
    (folder / "deck.sp").write_text(f"* {name}\nr1 a 0 1k\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\n.control\n"
                                    "set num_threads=1\necho TRANSIENT A 0 0\n" + "\n".join(lines)
                                    + "\necho SESSION DONE\nquit\n.endc\n.end\n")
    plan = {"cell": name, "corner": "test", "expected": [["A", "t", 0, 0]], "transients": 1, "seconds": 1.0, "cache": cache}
    (folder / "plan.json").write_text(json.dumps(plan))
    return folder


def snapshot(root):
    """Every file under root with its bytes, ngspice logs aside."""
    return {path: path.read_bytes() for path in Path(root).rglob("*") if path.is_file() and path.name != "ngspice.log"}


def entry_of(folder):
    plan = json.loads((folder / "plan.json").read_text())
    return results_cache.cache_path(results_cache.cache_of(folder, plan), results_cache.cache_key(folder))


# DAMAGED CACHE ENTRIES

def double_value(text):
    data = json.loads(text)
    data["results"][0]["value"] *= 2
    return json.dumps(data)


def rename_field(text):
    return text.replace('"seconds"', '"secs"')


def remove_result(text):
    data = json.loads(text)
    data["results"] = []
    return json.dumps(data)


DAMAGE = {
    "doubled": (double_value, "digest does not match"),
    "truncated": (lambda text: text[: len(text) // 2], "not JSON"),
    "renamed": (rename_field, "fields missing"),
    "removed": (remove_result, "digest does not match"),
    "bytes": (lambda text: "\xff" + text, "not JSON"),
    "no digest": (lambda text: json.dumps({k: v for k, v in json.loads(text).items() if k not in ("digest", "format")}),
                  "older than the digest"),
}


@pytest.mark.parametrize("kind", sorted(DAMAGE))
def test_damaged_entry_is_named_set_aside_and_run_again(tmp_path, capsys, kind):
    damage, reason = DAMAGE[kind]
    good = session_folder(tmp_path / "build", "good", [GOOD])
    other = session_folder(tmp_path / "build", "other", [GOOD, "echo other"])
    run_folders([good, other], jobs=2)
    entry = entry_of(good)
    sound = entry.read_text()
    kept = entry_of(other).read_bytes()
    entry.write_bytes(damage(sound).encode("utf-8", "surrogateescape") if kind != "bytes" else b"\xff" + sound.encode())
    (good / "ngspice.log").unlink()
    capsys.readouterr()

    run_folders([good, other], jobs=2)
    message = capsys.readouterr().err
    assert f"cache entry {entry} is damaged" in message and reason in message
    assert (good / "ngspice.log").exists()
    [aside] = list(entry.parent.glob(entry.name + ".*.damaged"))
    assert aside.read_bytes() != sound.encode()
    assert entry_of(other).read_bytes() == kept
    data = results_cache.load(entry.parent.parent, entry.stem, [["A", "t", 0, 0]])
    assert data["results"][0].value == 1e-12


def test_entry_missing_a_planned_result_is_damage_even_with_a_sound_digest(tmp_path):
    cache = tmp_path / "cache"
    results_cache.store(cache, "k" * 64, Session([Result("A", "t", 0, 0, "c", 1e-12, 1)], 1, 0.1),
                        {"cell": "x", "corner": "y"})
    with pytest.raises(results_cache.CacheDamage, match="1 planned results missing, for example"):
        results_cache.load(cache, "k" * 64, [["A", "t", 0, 0], ["A", "t", 0, 1]])


def test_entry_of_another_key_is_damage(tmp_path):
    cache = tmp_path / "cache"
    path = results_cache.store(cache, "a" * 64, Session([], 0, 0.1), {"cell": "x", "corner": "y"})
    copy = results_cache.cache_path(cache, "b" * 64)
    copy.parent.mkdir(parents=True)
    copy.write_bytes(path.read_bytes())
    with pytest.raises(results_cache.CacheDamage, match="not its own"):
        results_cache.load(cache, "b" * 64)


def test_entry_of_a_newer_format_is_refused_and_left_alone(tmp_path):
    cache = tmp_path / "cache"
    path = results_cache.store(cache, "a" * 64, Session([], 0, 0.1), {"cell": "x", "corner": "y"})
    data = json.loads(path.read_text()) | {"format": results_cache.ENTRY_FORMAT + 1}
    path.write_text(json.dumps(data))
    with pytest.raises(results_cache.CacheError, match="newer jotchar") as caught:
        results_cache.load(cache, "a" * 64)
    assert not isinstance(caught.value, results_cache.CacheDamage)


def test_entry_replaced_by_another_worker_is_not_set_aside(tmp_path):
    cache = tmp_path / "cache"
    path = results_cache.store(cache, "a" * 64, Session([], 0, 0.1), {"cell": "x", "corner": "y"})
    path.write_text("{")
    with pytest.raises(results_cache.CacheDamage) as caught:
        results_cache.load(cache, "a" * 64)
    results_cache.store(cache, "a" * 64, Session([], 0, 0.1), {"cell": "x", "corner": "y"})
    assert results_cache.set_aside(caught.value) is None
    assert results_cache.load(cache, "a" * 64) is not None


def test_store_leaves_no_partial_file(tmp_path):
    cache = tmp_path / "cache"
    for _ in range(2):
        path = results_cache.store(cache, "a" * 64, Session([], 0, 0.1), {"cell": "x", "corner": "y"})
    assert sorted(one.name for one in path.parent.iterdir()) == [path.name]


@pytest.fixture
def assembled(tmp_path):
    """A planned setup table with a made-up finished session, assembled once."""
    folder, _ = stored_setup_table(tmp_path, lambda data, clock: 0.1 + 0.01 * data - 0.02 * clock)
    arguments = ["assemble", "--build", str(tmp_path), "--corner", CORNER, "--cells", "sg13g2_dfrbp_1", "--arcs", "D:setup_rising:rise"]
    assert main(arguments) == 0
    return folder, arguments


@pytest.mark.parametrize("kind", ["doubled", "truncated", "renamed", "removed"])
def test_assemble_refuses_a_damaged_entry_and_keeps_the_library(assembled, tmp_path, capsys, kind):
    folder, arguments = assembled
    entry = entry_of(folder)
    entry.write_text(DAMAGE[kind][0](entry.read_text()))
    before = snapshot(tmp_path)
    capsys.readouterr()
    assert main(arguments) == 1
    message = capsys.readouterr().err
    assert f"cache entry {entry} is damaged" in message and f"jotchar run {folder}" in message
    assert snapshot(tmp_path) == before


def test_assembling_again_gives_the_same_bytes(assembled, tmp_path):
    folder, arguments = assembled
    library = next((tmp_path / "lib").rglob("*.lib"))
    before = library.read_bytes()
    assert main(arguments) == 0
    assert library.read_bytes() == before


# CELL DESCRIPTIONS

@pytest.mark.parametrize("command", ["plan", "assemble"])
def test_description_without_its_ff_group_is_refused(monkeypatch, tmp_path, capsys, command):
    monkeypatch.setattr(cells, "CELLS", CASES / "cells_without_ff")
    assert main([command, "--build", str(tmp_path / "build"), "--corner", CORNER]) == 1
    assert "needs a [ff] group, and it is missing" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_description_with_a_pin_the_netlist_lacks_names_it(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cells, "CELLS", CASES / "cells_with_odd_pin")
    assert main(["plan", "--build", str(tmp_path / "build"), "--corner", CORNER]) == 1
    assert "pin QB of the description is not a port of the kit subcircuit sg13g2_dfrbp_1" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("change, named", [
    ({"storage": "FF"}, "storage 'FF' is not one of ff"),
    ({"ff": {"state": ["IQ", "IQN"], "clocked_on": "CK", "next_state": "D"}}, "clocked_on = 'CK' names CK"),
    ({"ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK"}}, "lacks next_state"),
    ({"ff": {"state": ["IQ"], "clocked_on": "CLK", "next_state": "D"}}, "two state variables"),
])
def test_odd_storage_is_refused(change, named):
    cell = dataclasses.replace(cells.load_cell("sg13g2_dfrbp_1"), **change)
    with pytest.raises(cells.CellError, match=re.escape(named)):
        cells.check_cell(cell)


@pytest.mark.parametrize("value, named", [("", "''"), ("sg13g2_dfrbp_1,,", "'sg13g2_dfrbp_1,,'"),
                                          ("sg13g2_dfrbp_9", "sg13g2_dfrbp_9")])
def test_empty_or_unknown_cells_are_refused(tmp_path, capsys, value, named):
    assert main(["plan", "--build", str(tmp_path / "build"), "--corner", CORNER, "--cells", value]) == 1
    assert named in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


# CORNER RANGES

@pytest.mark.parametrize("vdd, temp, named", [
    ("0", "25", "--vdd 0 V"), ("nan", "25", "--vdd nan V"), ("-0.5", "85", "--vdd -0.5 V"), ("12", "25", "--vdd 12 V"),
    ("1.0", "1000", "--temp 1000 C"), ("1.0", "-300", "--temp -300 C"), ("0.899", "25", "--vdd 0.899 V"),
    ("1.651", "25", "--vdd 1.651 V"), ("1.0", "-41", "--temp -41 C"), ("1.0", "126", "--temp 126 C"),
    ("0.9724", "25", "more than three decimals"), ("1.0", "25.5", "not a whole number"),
])
def test_corner_outside_its_range_is_refused_before_planning(tmp_path, capsys, vdd, temp, named):
    build = tmp_path / "build"
    assert main(["plan", "--build", str(build), "--process", "tt", f"--vdd={vdd}", f"--temp={temp}"]) == 1
    assert named in capsys.readouterr().err
    assert not build.exists()


@pytest.mark.parametrize("vdd, temp", [(0.9, -40), (1.65, 125), (0.972, 85)])
def test_range_ends_and_the_default_corner_are_taken(fake_kit, vdd, temp):
    assert find_corner(process="tt", vdd=vdd, temp=temp).vdd == vdd


def test_every_millivolt_in_range_names_its_own_corner():
    for millivolts in range(900, 1651):
        vdd, _ = check_point(millivolts / 1000, 25)
        assert volts_text(vdd).replace("p", ".").rstrip("0") == f"{millivolts / 1000:.3f}".rstrip("0")


def test_corner_named_outside_the_range_is_refused(fake_kit):
    with pytest.raises(CornerError, match="--vdd 0.5 V is outside"):
        find_corner("typ_0p50V_25C")


# SESSIONS AND RUN FOLDERS

def test_session_stops_at_its_first_error_line(tmp_path):
    folder = session_folder(tmp_path, "bad", ["echo Error: planted for the test", "tran 1p 0.4u", "echo AFTER", GOOD])
    with pytest.raises(SessionError, match=r"first error line, line \d+ of .*ngspice.log: Error: planted for the test"):
        run_folders([folder], jobs=1)
    assert "AFTER" not in (folder / "ngspice.log").read_text()
    assert not (tmp_path / "cache").exists()


@pytest.mark.parametrize("make", ["missing", "empty", "file"])
def test_run_on_a_folder_that_is_not_planned_is_refused(tmp_path, capsys, make):
    folder = tmp_path / "folder"
    if make == "empty":
        folder.mkdir()
    elif make == "file":
        folder.write_text("not a folder\n")
    assert main(["run", str(folder)]) == 1
    assert str(folder) in capsys.readouterr().err


def test_run_from_another_folder_uses_the_cache_that_the_plan_names(tmp_path, monkeypatch):
    folder = session_folder(tmp_path / "build" / "runs", "one", [GOOD], cache="../../cache")
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    assert main(["run", str(folder)]) == 0
    assert list((tmp_path / "build" / "cache").rglob("*.json"))
    assert not list(elsewhere.rglob("*"))


def test_run_refuses_a_cache_other_than_the_planned_one(tmp_path, capsys):
    folder = session_folder(tmp_path / "build", "one", [GOOD])
    assert main(["run", "--cache", str(tmp_path / "other"), str(folder)]) == 1
    assert "is not the cache" in capsys.readouterr().err
    assert not (tmp_path / "other").exists()


def test_plan_names_its_cache_relative_inside_the_build_and_absolute_outside(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["plan", "--build", "inside", "--corner", CORNER, "--arcs", "D:setup_rising:rise"]) == 0
    assert main(["plan", "--build", "outside", "--cache", "shared", "--corner", CORNER,
                 "--arcs", "D:setup_rising:rise"]) == 0
    inside = next((tmp_path / "inside").rglob("plan.json"))
    outside = next((tmp_path / "outside").rglob("plan.json"))
    assert results_cache.cache_of(inside.parent, json.loads(inside.read_text())) == tmp_path / "inside" / "cache"
    assert json.loads(outside.read_text())["cache"] == str(tmp_path / "shared")


def test_one_corner_planned_under_two_builds_from_two_folders_has_one_key_a_deck(tmp_path, monkeypatch):
    keys = []
    for build, where in (("first", "a"), ("second", "b")):
        (tmp_path / where).mkdir()
        monkeypatch.chdir(tmp_path / where)
        assert main(["plan", "--build", str(tmp_path / build), "--corner", CORNER]) == 0
        folders = sorted(path.parent for path in (tmp_path / build).rglob("plan.json"))
        keys.append([(folder.relative_to(tmp_path / build), results_cache.cache_key(folder)) for folder in folders])
    # a delay deck and four tables of each of five cells, and the scan flip-flop's delay deck and 22 table sessions
    assert len(keys[0]) == 48
    assert keys[0] == keys[1]


# PROGRESS AND HELP

class Stream:
    def __init__(self):
        self.lines = []

    def isatty(self):
        return False

    def write(self, text):
        self.lines += [line for line in text.split("\n") if line]

    def flush(self):
        pass


def test_progress_estimates_the_time_left_and_never_shows_a_failed_session_done():
    # A is expected to take 100 s and B 300 s, one at a time: 6:40 left at the start, less A's share as its
    # transients run. A takes 200 s, so B's 300 s count twice: 10:00 left, and 4:00 once 60% of B's transients are
    # done; at and past a session's planned count its last 5% is still counted.
    stream, now = Stream(), [0.0]
    plans = {"A": {"transients": 10, "seconds": 100.0}, "B": {"transients": 10, "seconds": 300.0}}
    progress = Progress(plans, 1, stream=stream, clock=lambda: now[0])
    progress.draw(force=True)
    for _ in range(10):
        now[0] += 20
        progress.transient("A")
    progress.session("A", 200.0)
    for _ in range(12):
        now[0] += 30
        progress.transient("B")
    progress.session("B")
    assert stream.lines == [
        "sessions 0/2 done, transients 0 (about 20 planned), 0:00 elapsed, about 6:40 left",
        "sessions 0/2 done, transients 2 (about 20 planned), 0:40 elapsed, about 6:20 left",
        "sessions 0/2 done, transients 4 (about 20 planned), 1:20 elapsed, about 6:00 left",
        "sessions 0/2 done, transients 6 (about 20 planned), 2:00 elapsed, about 5:40 left",
        "sessions 0/2 done, transients 8 (about 20 planned), 2:40 elapsed, about 5:20 left",
        "sessions 0/2 done, transients 10 (about 20 planned), 3:20 elapsed, about 5:05 left",
        "sessions 1/2 done, transients 10 (about 20 planned), 3:20 elapsed, about 10:00 left",
        "sessions 1/2 done, transients 12 (about 20 planned), 4:20 elapsed, about 8:00 left",
        "sessions 1/2 done, transients 14 (about 20 planned), 5:20 elapsed, about 6:00 left",
        "sessions 1/2 done, transients 16 (about 20 planned), 6:20 elapsed, about 4:00 left",
        "sessions 1/2 done, transients 18 (about 20 planned), 7:20 elapsed, about 2:00 left",
        "sessions 1/2 done, transients 20 (about 20 planned), 8:20 elapsed, about 0:30 left",
        "sessions 1/2 done, 1 failed, transients 22 (about 20 planned), 9:20 elapsed, about 0:00 left"]


def test_help_gives_units_and_no_option_a_command_ignores(capsys):
    for command in ("corners", "run", "report"):
        with pytest.raises(SystemExit):
            main([command, "--help"])
    corners, run, report = capsys.readouterr().out.split("usage: ")[1:]
    assert "in V" in corners and "in C" in corners
    for option in ("--build", "--cache", "--jobs", "--cells", "--pushout"):
        assert option not in corners
    assert "--pushout" not in run and "--build" not in run and "--corner" not in run
    assert "--jobs" not in report and "--pushout" not in report


def test_planning_again_under_another_cache_says_so(tmp_path, capsys):
    build = str(tmp_path / "build")
    arguments = ["plan", "--build", build, "--corner", CORNER, "--cells", "sg13g2_dlhq_1"]
    assert main(arguments) == 0
    assert main(arguments) == 0
    assert "was planned with the cache" not in capsys.readouterr().err
    assert main(arguments + ["--cache", str(tmp_path / "shared")]) == 0
    assert f"now names {tmp_path / 'shared'}" in capsys.readouterr().err
