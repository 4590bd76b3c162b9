import fcntl
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
import zlib
from pathlib import Path

import pytest

from jotchar import cache as results_cache
from jotchar.cells import CellError, load_cell
from jotchar.cli import RunError, main, run_folders
from jotchar.corners import find_corner

from conftest import ROOT

CELL = "sg13g2_dfrbp_1"
CORNER = "typ_1p20V_25C"
PYTHON = str(ROOT / ".venv" / "bin" / "python")


def jotchar(*arguments, cwd=None, prefix=(), **options):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([*prefix, PYTHON, "-m", "jotchar", *arguments], cwd=cwd or ROOT, env=environment,
                          capture_output=True, text=True, **options)


def one_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    assert len(lines) == 1 and "Traceback" not in text, text
    return lines[0]


# INTERRUPTS

def session_folder(root, name, body):
    folder = Path(root) / name
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("* none\n")
    (folder / "deck.sp").write_text(f"* {name}\nr1 a 0 1k\n.control\n{body}\n"
                                    "echo RESULT arc=A table=t i1=0 i2=0 criterion=c value=1e-12 transients=1\n"
                                    "echo SESSION DONE\nquit\n.endc\n.end\n")
    (folder / "plan.json").write_text(json.dumps({"cell": name, "corner": "test", "expected": [["A", "t", 0, 0]],
                                                  "transients": 1, "seconds": 1.0, "cache": "../cache"}))
    return folder


def interruptible():
    """SIGINT as a terminal gives it, for a child of a test run that a shell started in the background, where
    SIGINT is inherited as ignored and Python would then leave it so."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def start(tmp_path, *folders, jobs=3):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.Popen([PYTHON, "-m", "jotchar", "run", "--jobs", str(jobs), *map(str, folders)], cwd=tmp_path,
                            env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            preexec_fn=interruptible)


def sleep_of(tmp_path, base):
    """A sleep length of this test's own, so that runs of the same test elsewhere on the machine are not seen."""
    return base + 10 * (zlib.crc32(str(tmp_path).encode()) % 1000)


def sleeping(seconds):
    return subprocess.run(["pgrep", "-f", f"sleep {seconds}$"], capture_output=True, text=True).stdout.split()


@pytest.mark.parametrize("number, status", [(signal.SIGINT, 130), (signal.SIGTERM, 143), (signal.SIGHUP, 129)])
def test_an_interrupt_stops_the_sessions_at_once_and_keeps_the_finished_ones(tmp_path, number, status):
    quick = session_folder(tmp_path, "quick", "echo TRANSIENT")
    failing = session_folder(tmp_path, "failing", "echo Error: planted for the test")
    # a session that would run for ten minutes
    slow = session_folder(tmp_path, "slow", f"echo TRANSIENT\nshell sleep {sleep_of(tmp_path, 601)}")
    process = start(tmp_path, slow, quick, failing)
    cache = tmp_path / "cache"
    for _ in range(600):
        if results_cache.load(cache, results_cache.cache_key(quick)) is not None and (slow / "ngspice.log").exists():
            break
        time.sleep(0.1)
    else:
        process.kill()
        pytest.fail("the quick session never reached the cache")
    for _ in range(600):
        if (failing / "ngspice.log").exists() and "planted" in (failing / "ngspice.log").read_text():
            break
        time.sleep(0.1)
    # the signal goes to jotchar alone, as when a batch system or a user signals its process
    process.send_signal(number)
    out, err = process.communicate(timeout=60)
    assert process.returncode == status, err
    assert "1 session finished and kept in the cache" in err and "1 failed" in err
    assert f"failed before the interrupt: {failing}" in err and "run the same command again to resume" in err
    assert "Traceback" not in err
    assert f"session {quick}" in out
    assert results_cache.load(cache, results_cache.cache_key(slow)) is None
    assert not sleeping(sleep_of(tmp_path, 601))


def test_an_interrupt_stops_verify_at_once(tmp_path):
    slow = session_folder(tmp_path, "slow", f"echo TRANSIENT\nshell sleep {sleep_of(tmp_path, 602)}")
    script = (f"import sys\nfrom jotchar.ngspice import Interrupted\nfrom jotchar.verify import run_decks\n"
              f"try:\n    run_decks([({str(slow)!r}, None)], 2)\nexcept Interrupted as error:\n"
              f"    print(error, file=sys.stderr)\n    sys.exit(130)\n")
    process = subprocess.Popen([PYTHON, "-c", script], cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, preexec_fn=interruptible)
    for _ in range(600):
        if sleeping(sleep_of(tmp_path, 602)):
            break
        time.sleep(0.1)
    process.send_signal(signal.SIGINT)
    _, err = process.communicate(timeout=60)
    assert process.returncode == 130 and "verify's running ngspice sessions were stopped" in err, err
    assert not sleeping(sleep_of(tmp_path, 602))


def test_a_folder_stays_locked_while_its_ngspice_runs_after_jotchar_was_killed(tmp_path):
    slow = session_folder(tmp_path, "slow", f"echo TRANSIENT\nshell sleep {sleep_of(tmp_path, 603)}")
    process = start(tmp_path, slow)
    for _ in range(600):
        if sleeping(sleep_of(tmp_path, 603)):
            break
        time.sleep(0.1)
    process.kill()
    process.communicate(timeout=60)
    try:
        with pytest.raises(RunError, match=f"{re.escape(str(slow))} is being run by process {process.pid} on "):
            run_folders([slow], jobs=1)
    finally:
        # only the orphaned session of this folder, found by its working folder
        for entry in Path("/proc").iterdir():
            try:
                if entry.name.isdigit() and os.readlink(entry / "cwd") == str(slow):
                    os.killpg(int(entry.name), signal.SIGKILL)
            except OSError:
                pass
    for _ in range(100):
        if not sleeping(sleep_of(tmp_path, 603)):
            break
        time.sleep(0.1)
    assert not sleeping(sleep_of(tmp_path, 603))


def test_a_session_whose_deck_changed_while_it_ran_is_not_stored(tmp_path):
    moved = session_folder(tmp_path, "moved", "echo TRANSIENT\nshell sleep 3")
    before = results_cache.cache_key(moved)
    process = start(tmp_path, moved)
    for _ in range(600):
        if (moved / "ngspice.log").exists():
            break
        time.sleep(0.1)
    # what a plan again does to a deck while its session runs
    (moved / "deck.sp").write_text((moved / "deck.sp").read_text().replace("value=1e-12", "value=7e-12"))
    _, err = process.communicate(timeout=60)
    assert process.returncode == 1 and "changed while it ran; run it again" in err
    for key in (before, results_cache.cache_key(moved)):
        assert results_cache.load(tmp_path / "cache", key) is None


# MISSING SESSIONS AND FOLDERS THAT CANNOT BE WRITTEN

def test_assemble_without_a_session_names_it_and_the_command_that_makes_it(tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["plan", "--build", str(build), "--corner", CORNER, "--cells", "sg13g2_dlhq_1"]) == 0
    capsys.readouterr()
    assert main(["assemble", "--build", str(build), "--corner", CORNER, "--cells", "sg13g2_dlhq_1"]) == 1
    line = one_line(capsys.readouterr().err)
    folder = build / "runs" / CORNER / "sg13g2_dlhq_1"
    assert f"{folder}: no finished session in the cache" in line and f"`jotchar run {folder}` makes it" in line


@pytest.fixture
def closed_build():
    """A build folder that another user cannot write: root passes through mode bits, so the commands run as nobody."""
    top = Path(tempfile.mkdtemp(prefix="jotchar-closed-"))
    top.chmod(0o755)
    build = top / "build"
    build.mkdir()
    yield build
    shutil.rmtree(top)


NOBODY = ("setpriv", "--reuid=65534", "--regid=65534", "--clear-groups")


@pytest.mark.parametrize("command", [["plan"], ["characterise"], ["assemble"], ["verify"]])
def test_a_build_folder_that_cannot_be_written_is_named_before_any_session(closed_build, command):
    done = jotchar(*command, "--build", str(closed_build), "--corner", CORNER, "--cells", CELL, cwd=closed_build.parent,
                   prefix=NOBODY)
    assert done.returncode == 1
    line = one_line(done.stderr)
    assert line.startswith(f"jotchar: the build folder {closed_build} cannot be written")
    assert not any(closed_build.iterdir())


def test_a_build_below_a_folder_that_cannot_be_reached_is_named(closed_build):
    hidden = closed_build.parent / "hidden"
    hidden.mkdir(mode=0o700)
    done = jotchar("plan", "--build", str(hidden / "inner" / "build"), "--corner", CORNER, "--cells", CELL,
                   cwd=closed_build.parent, prefix=NOBODY)
    assert done.returncode == 1
    assert one_line(done.stderr).startswith(f"jotchar: the build folder {hidden / 'inner' / 'build'} cannot be written")


def test_a_run_folder_below_the_build_that_cannot_be_written_is_named(closed_build):
    closed_build.chmod(0o777)
    (closed_build / "runs").mkdir(mode=0o777)
    (closed_build / "runs").chmod(0o777)
    (closed_build / "runs" / CORNER).mkdir(mode=0o755)
    done = jotchar("plan", "--build", str(closed_build), "--corner", CORNER, "--cells", "sg13g2_dlhq_1",
                   cwd=closed_build.parent, prefix=NOBODY)
    assert done.returncode == 1
    line = one_line(done.stderr)
    assert line.startswith(f"jotchar: the run folder {closed_build / 'runs' / CORNER / 'sg13g2_dlhq_1'} cannot be written")


def test_a_cache_part_that_cannot_be_written_is_named_before_the_session(closed_build):
    closed_build.chmod(0o777)
    folder = session_folder(closed_build, "quick", "echo TRANSIENT")
    folder.chmod(0o777)
    (closed_build / "cache").mkdir(mode=0o777)
    (closed_build / "cache").chmod(0o777)
    part = (closed_build / "cache" / results_cache.cache_key(folder)[:2])
    part.mkdir(mode=0o755)
    done = jotchar("run", str(folder), cwd=closed_build, prefix=NOBODY)
    assert done.returncode == 1
    line = one_line(done.stderr)
    assert line.startswith(f"jotchar: the cache {part} cannot be written") and "plan again with another --cache" in line
    assert not (folder / "ngspice.log").exists()


def test_a_lock_file_left_by_another_user_does_not_stop_the_run(closed_build):
    closed_build.chmod(0o777)
    folder = session_folder(closed_build, "shared", "echo TRANSIENT")
    folder.chmod(0o777)
    (folder / "run.lock").write_text("process 1 on elsewhere\n")
    (folder / "run.lock").chmod(0o644)
    done = jotchar("run", str(folder), cwd=closed_build, prefix=NOBODY)
    assert done.returncode == 0, done.stderr
    assert (folder / "ngspice.log").exists()


def test_assemble_refuses_a_cache_that_the_plans_do_not_name(tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["plan", "--build", str(build), "--corner", CORNER, "--cells", "sg13g2_dlhq_1"]) == 0
    capsys.readouterr()
    assert main(["assemble", "--build", str(build), "--cache", str(tmp_path / "other"), "--corner", CORNER,
                 "--cells", "sg13g2_dlhq_1"]) == 1
    line = one_line(capsys.readouterr().err)
    assert f"--cache {tmp_path / 'other'} is not the cache" in line and "plan it again with --cache" in line


# CELL DESCRIPTIONS

def described(tmp_path, old, new):
    folder = tmp_path / "cells"
    folder.mkdir(exist_ok=True)
    text = (ROOT / "cells" / f"{CELL}.toml").read_text()
    assert old in text
    (folder / f"{CELL}.toml").write_text(text.replace(old, new, 1))
    return folder


@pytest.mark.parametrize("old, new, message", [
    ('function = "IQN"', 'function = "IQX"', "pin Q_N function 'IQX' reads IQX, which is neither an input pin"),
    ('function = "IQN"', 'function = "IQN +"', "pin Q_N function 'IQN +' ends where a name"),
    ('nextstate_type = "data"', 'nextstate_type = "dta"', "pin D nextstate_type 'dta' is none of data, preset"),
    ('[pins.D]\ndirection = "input"', '[pins.D]\ndirection = "inptu"', "pin D direction 'inptu' is none of 'input'"),
    ('clear = "!RESET_B"', 'clear = "!(RESET_B"', "[ff] clear function '!(RESET_B' leaves a parenthesis open")])
def test_a_description_with_a_bad_function_word_or_direction_is_refused(tmp_path, old, new, message):
    with pytest.raises(CellError, match=re.escape(message)):
        load_cell(CELL, described(tmp_path, old, new))


def test_functions_that_liberty_allows_are_kept(tmp_path):
    load_cell(CELL, described(tmp_path, 'function = "IQN"', 'function = "!(IQ * 1)\' ^ 0 + IQN&IQN | (IQ)\'"'))
    # a next state may read the stored one, as a toggle flip-flop's does
    load_cell(CELL, described(tmp_path, 'next_state = "D"', 'next_state = "D ^ IQ"'))


@pytest.mark.parametrize("old, new, message", [
    ('state = ["IQ", "IQN"]', 'state = "IQ"', "[ff] state must be a list of the two state variables' names"),
    ('[pins.Q]\ndirection = "output"\nfunction = "IQ"', '[pins.Q]\ndirection = "output"', "output pin Q has no function")])
def test_a_description_without_its_state_list_or_an_output_function_is_refused(tmp_path, old, new, message):
    with pytest.raises(CellError, match=re.escape(message)):
        load_cell(CELL, described(tmp_path, old, new))


# RUNS OF ONE FOLDER

def test_a_folder_that_another_run_holds_is_refused_and_named(tmp_path):
    folder = session_folder(tmp_path, "held", "echo TRANSIENT")
    with open(folder / "run.lock", "a+") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        handle.write("process 4242\n")
        handle.flush()
        with pytest.raises(RunError, match=f"{re.escape(str(folder))} is being run by process 4242"):
            run_folders([folder], jobs=1)
        assert not (folder / "ngspice.log").exists()
    run_folders([folder], jobs=1)
    assert (folder / "ngspice.log").exists()


# KIT, CORES, PROCESS WORDS AND THE REPORT

def test_corners_prints_the_kit_it_reads_and_ignores_pdk(tmp_path):
    done = jotchar("corners", prefix=("env", "PDK=nokit"))
    assert done.returncode == 0
    assert done.stdout.splitlines()[0] == f"kit: {Path(os.environ['PDK_ROOT']) / 'ihp-sg13g2'} ($PDK_ROOT/ihp-sg13g2; $PDK is not read)"


def test_jobs_default_to_the_cores_this_process_may_use():
    assert "default: the cores this process may use, 1 here" in " ".join(
        jotchar("run", "--help", prefix=("taskset", "-c", "0")).stdout.split())


@pytest.mark.parametrize("arguments", [["--process", "slow", "--vdd", "1.08", "--temp", "-40"],
                                       ["--process", "ss", "--vdd", "1.08", "--temp", "-40"],
                                       ["--corner", "ss_1p08v_m40c"], ["--corner", "slow_1p08V_m40C"]])
def test_either_process_word_and_either_corner_name_give_the_same_new_corner(capsys, arguments):
    assert main(["corners", *arguments]) == 0
    assert "slow_1p08V_m40C  ss_1p08v_m40c  ss       1.08     -40       no" in capsys.readouterr().out
    assert find_corner("ss_1p08v_m40c") == find_corner(process="slow", vdd=1.08, temp=-40)


@pytest.mark.parametrize("name, expected", [("TT_1P20V_25C", "typ_1p20V_25C"), ("TYP_1P08V_M40C", "typ_1p08V_m40C"),
                                            ("tt_1p20v_m0c", "typ_1p20V_0C")])
def test_corner_names_in_capitals_and_minus_zero_read_as_the_plain_ones(name, expected):
    assert find_corner(name).name == expected


def test_the_estimate_of_time_left_waits_for_the_longest_session():
    from jotchar.cli import Progress
    plans = {"delay": {"transients": 445, "seconds": 596.0}}
    plans.update({f"table{number}": {"transients": 500, "seconds": 100.0} for number in range(9)})
    assert Progress(plans, 8).left() == pytest.approx(596.0)
    assert Progress(plans, 1).left() == pytest.approx(1496.0)


def test_a_cold_table_and_a_first_entry_plan_their_own_transients(tmp_path):
    from jotchar.constraint import COLD_TRANSIENTS, MEASURED_FIRST, MEASURED_PUSHOUT
    from jotchar.plan import plan_table
    corner = find_corner(CORNER)
    arc = ("D", "setup_rising", "rise_constraint")
    warm = json.loads((plan_table(CELL, corner, tmp_path, arc, 0.2) / "plan.json").read_text())
    cold = json.loads((plan_table(CELL, corner, tmp_path, arc, 0.2, cold=True) / "plan.json").read_text())
    entry = json.loads((plan_table(CELL, corner, tmp_path, arc, 0.2, at=(0.0186, 0.0186)) / "plan.json").read_text())
    assert warm["transients"] == pytest.approx(8 + MEASURED_FIRST + 63 * MEASURED_PUSHOUT)
    assert cold["transients"] == pytest.approx(8 + 64 * COLD_TRANSIENTS)
    assert entry["transients"] == pytest.approx(1 + MEASURED_FIRST)


def test_report_without_out_writes_under_the_build(tmp_path, monkeypatch, capsys):
    from jotchar import report
    written = []
    monkeypatch.setattr(report, "write_report", lambda *arguments: written.append(arguments[-1]) or arguments[-1])
    assert main(["report", "--build", str(tmp_path / "build"), "--corner", CORNER, "--cells", CELL, "--run", "r"]) == 0
    assert written == [tmp_path / "build" / "report.md"]


def test_a_session_that_starts_while_the_others_are_stopped_is_stopped_too(tmp_path):
    from jotchar.ngspice import SessionError, allow_sessions, run_deck, stop_sessions
    slow = session_folder(tmp_path, "late", f"echo TRANSIENT\nshell sleep {sleep_of(tmp_path, 604)}")
    stop_sessions()
    try:
        with pytest.raises(SessionError, match="stopped by signal 9"):
            run_deck(slow)
    finally:
        allow_sessions()
    assert not sleeping(sleep_of(tmp_path, 604))
