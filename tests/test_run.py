import json
from pathlib import Path

import pytest

from jotchar import cache as results_cache
from jotchar.cli import longest_first, run_folders
from jotchar.ngspice import SessionError

GOOD = "echo RESULT arc=A table=t i1=0 i2=0 criterion=c value=1e-12 transients=1"


def session_folder(root, name, lines):
    folder = Path(root) / name
    folder.mkdir()
    (folder / ".spiceinit").write_text("* none\n")
    (folder / "deck.sp").write_text(f"* {name}\nr1 a 0 1k\n.control\n" + "\n".join(lines) + "\necho SESSION DONE\nquit\n.endc\n.end\n")
    (folder / "plan.json").write_text(json.dumps({"cell": name, "corner": "test", "expected": [["A", "t", 0, 0]],
                                                  "transients": 1}))
    return folder


def test_failed_session_is_not_cached_and_a_finished_one_is(tmp_path):
    good = session_folder(tmp_path, "good", [GOOD])
    bad = session_folder(tmp_path, "bad", [GOOD, "echo Error: planted for the test"])
    cache = tmp_path / "cache"
    with pytest.raises(SessionError, match="planted"):
        run_folders([good, bad], cache, jobs=2)
    assert results_cache.load(cache, results_cache.cache_key(good)) is not None
    assert results_cache.load(cache, results_cache.cache_key(bad)) is None


def test_cached_session_is_not_run_again(tmp_path, capsys):
    good = session_folder(tmp_path, "good", [GOOD])
    cache = tmp_path / "cache"
    run_folders([good], cache, jobs=1)
    (good / "ngspice.log").unlink()
    run_folders([good], cache, jobs=1)
    assert not (good / "ngspice.log").exists()
    assert "cached:" in capsys.readouterr().out


def test_longest_planned_session_runs_first():
    plans = {"delay": {"transients": 157}, "capture": {"transients": 1000}, "setup": {"transients": 670},
             "hold": {"transients": 670}}
    assert longest_first(["delay", "setup", "capture", "hold"], plans) == ["capture", "setup", "hold", "delay"]
    assert longest_first(["hold", "delay", "setup", "capture"], plans) == ["capture", "hold", "setup", "delay"]
