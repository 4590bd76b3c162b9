import json
from pathlib import Path

import pytest

from jotchar import cache as results_cache
from jotchar import cli
from jotchar.cli import longest_first, run_folders
from jotchar.ngspice import Session, SessionError

GOOD = "echo RESULT arc=A table=t i1=0 i2=0 criterion=c value=1e-12 transients=1"


def session_folder(root, name, lines, transients=1, seconds=1.0):
    folder = Path(root) / name
    folder.mkdir()
    (folder / ".spiceinit").write_text("* none\n")
    (folder / "deck.sp").write_text(f"* {name}\nr1 a 0 1k\n.control\n" + "\n".join(lines) + "\necho SESSION DONE\nquit\n.endc\n.end\n")
    (folder / "plan.json").write_text(json.dumps({"cell": name, "corner": "test", "expected": [["A", "t", 0, 0]],
                                                  "transients": transients, "seconds": seconds}))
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


# Transients and expected seconds rank these three sessions differently: the delay session has the fewest
# transients and the longest wall time
RANKED = {"delay": (445, 445.0), "setup": (670, 570.0), "latch": (790, 277.0)}


@pytest.mark.parametrize("given", [["delay", "setup", "latch"], ["latch", "setup", "delay"]])
def test_sessions_start_by_expected_wall_time_not_transients(given):
    plans = {name: {"transients": transients, "seconds": seconds} for name, (transients, seconds) in RANKED.items()}
    assert longest_first(given, plans) == ["setup", "delay", "latch"]


@pytest.mark.parametrize("seconds", [(445.0, 570.0, 277.0), (600.0, 570.0, 277.0)])
def test_run_starts_sessions_in_order_of_expected_wall_time(tmp_path, monkeypatch, seconds):
    folders = {name: session_folder(tmp_path, name, [GOOD], transients, wall)
               for (name, (transients, _)), wall in zip(RANKED.items(), seconds)}
    started = []

    def fake_run(folder, expected=None, on_line=None, keep=None):
        started.append(Path(folder).name)
        return Session([], 1, 0.0)
    monkeypatch.setattr(cli, "run_deck", fake_run)
    monkeypatch.setattr(cli.results_cache, "store", lambda *arguments: None)
    run_folders(list(folders.values())[::-1], tmp_path / "cache", jobs=1)
    assert started == sorted(folders, key=lambda name: -seconds[list(RANKED).index(name)])


def test_plan_without_expected_seconds_is_refused(tmp_path):
    folder = session_folder(tmp_path, "old", [GOOD])
    plan = json.loads((folder / "plan.json").read_text())
    del plan["seconds"]
    (folder / "plan.json").write_text(json.dumps(plan))
    with pytest.raises(cli.RunError, match="lacks seconds"):
        run_folders([folder], tmp_path / "cache", jobs=1)
