import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from jotchar.cache import cache_key
from jotchar.known_answer import (BOUND, STEPS, KnownAnswerError, charge, compare, compile_source, first_miss,
                                  known_answer, levels, render_deck, step_line, worst)

from conftest import ROOT

SOURCE = ROOT / "va" / "thread_capacitor.va"
PATCH = ROOT / "tests" / "faults" / "charge_cv.patch"


def says():
    [entry] = [entry for entry in tomllib.loads((ROOT / "signoff" / "jotchar.toml").read_text())["fault"]
               if entry["name"] == "charge_cv"]
    return entry["says"]


def exact():
    volts = levels()
    return {number: charge(volts[number + 1]) - charge(volts[number]) for number in range(STEPS)}


def measured(errors):
    """Made-up charges: each step's closed form, off by the given relative errors by step."""
    return {number: value + errors.get(number, 0.0) * abs(value) for number, value in exact().items()}


# COMPARISON
def test_levels_and_the_zero_crossing_step():
    volts = levels()
    assert volts[0] == -1.5 and volts[-1] == 1.5 and len(volts) == STEPS + 1
    assert all(abs(high - low - 0.1) < 1e-9 for low, high in zip(volts, volts[1:]))
    # C(V) crosses zero at -1.235 V, inside step 2, whose expected charge is tiny and negative
    assert exact()[2] == pytest.approx(-0.000201e-15, rel=0.01)


@pytest.mark.parametrize("number", [2, 15])
@pytest.mark.parametrize("sign", [1, -1])
def test_step_just_inside_passes(number, sign):
    steps = compare(measured({number: sign * 0.0099}))
    assert first_miss(steps) is None
    assert worst(steps).number == number
    assert worst(steps).error == pytest.approx(sign * 0.0099)


@pytest.mark.parametrize("number", [2, 15])
@pytest.mark.parametrize("sign", [1, -1])
def test_step_just_past_misses(number, sign):
    steps = compare(measured({number: sign * 0.0101, 20: 0.0099}))
    miss = first_miss(steps)
    assert miss.number == number and not miss.passed
    assert [step.number for step in steps if not step.passed] == [number]
    assert step_line(miss).startswith(f"miss known-answer step {number} (")
    assert f"error {100 * sign * 0.0101:+.4g}%" in step_line(miss)


def test_the_limit_itself_passes():
    steps = compare(measured({7: BOUND * (1 - 1e-9)}))
    assert first_miss(steps) is None


@pytest.mark.parametrize("first, second", [(0.004, -0.008), (-0.008, 0.004)])
def test_unequal_worst_steps_in_both_orders(first, second):
    steps = compare(measured({3: first, 20: second}))
    assert worst(steps).number == (3 if abs(first) > abs(second) else 20)
    assert first_miss(steps) is None


def test_first_miss_is_the_first_not_the_worst():
    steps = compare(measured({1: 0.02, 2: -80.0, 25: 0.5}))
    assert first_miss(steps).number == 1
    assert worst(steps).number == 2


def test_missing_step_fails():
    values = measured({})
    del values[11]
    with pytest.raises(KnownAnswerError, match="step 11"):
        compare(values)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.1", True])
def test_charge_that_is_not_a_number_fails(value):
    values = measured({})
    values[4] = value
    with pytest.raises(KnownAnswerError, match="step 4"):
        compare(values)


def test_unplanned_step_fails():
    values = measured({})
    values[STEPS] = 1e-17
    with pytest.raises(KnownAnswerError, match=f"step {STEPS}"):
        compare(values)


# SESSION OUTPUT
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the given lines and exits 0, whatever the deck."""
    folder = tmp_path / "fake"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\ncat "$KNOWN_ANSWER_OUTPUT"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def output(lines):
        path = tmp_path / "output.txt"
        path.write_text("\n".join(lines) + "\n")
        monkeypatch.setenv("KNOWN_ANSWER_OUTPUT", str(path))
    return output


def result_lines(values):
    return [f"RESULT arc=known_answer table=charge i1={number} i2=0 criterion=meter value={value} transients=1"
            for number, value in values.items()]


def test_canned_session_passes(tmp_path, fake_ngspice):
    fake_ngspice(result_lines({number: f"{value:.6e}" for number, value in exact().items()}) + ["SESSION DONE"])
    steps, _ = known_answer(tmp_path / "build")
    assert first_miss(steps) is None


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + lines[6:], "missing"),
    (lambda lines: lines[:5] + [lines[5].replace("value=", "value=nan#")] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [lines[5].replace("value=", "value=NaN ").replace(" transients", "x transients")]
     + lines[6:], "garbled"),
    (lambda lines: lines[:5] + [lines[5].split(" value=")[0] + " transients=1"] + lines[6:], "missing"),
    (lambda lines: lines[:-1], "ended before its last line"),
    (lambda lines: lines[:5] + ["Error: jotchar the meter was still moving"] + lines[5:], "still moving"),
])
def test_broken_session_fails(tmp_path, fake_ngspice, change, message):
    lines = result_lines({number: f"{value:.6e}" for number, value in exact().items()}) + ["SESSION DONE"]
    fake_ngspice(change(lines))
    with pytest.raises(KnownAnswerError, match=message):
        known_answer(tmp_path / "build")


def test_nan_charge_fails(tmp_path, fake_ngspice):
    values = {number: f"{value:.6e}" for number, value in exact().items()}
    values[9] = "nan"
    fake_ngspice(result_lines(values) + ["SESSION DONE"])
    with pytest.raises(KnownAnswerError, match="not finite"):
        known_answer(tmp_path / "build")


# OPENVAF
def test_refused_source_fails_before_ngspice(tmp_path):
    source = tmp_path / "refused.va"
    source.write_text(SOURCE.read_text().replace("c1 * ln(cosh(", "c2 * ln(cosh("))
    with pytest.raises(KnownAnswerError, match=r"openvaf refused .*refused\.va.*'c2' was not found"):
        known_answer(tmp_path / "build", source)
    assert not (tmp_path / "build" / "known_answer").exists()
    assert not (tmp_path / "build" / "va" / "refused.osdi").exists()


def test_refused_source_leaves_no_earlier_compile(tmp_path):
    source = tmp_path / "thread_capacitor.va"
    source.write_text(SOURCE.read_text())
    osdi = compile_source(source, tmp_path / "build")
    assert osdi.is_file()
    source.write_text(SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(KnownAnswerError, match="openvaf refused"):
        compile_source(source, tmp_path / "build")
    assert not osdi.exists()


def test_missing_openvaf_or_source_fails(tmp_path, monkeypatch):
    with pytest.raises(KnownAnswerError, match="is missing"):
        compile_source(tmp_path / "none.va", tmp_path / "build")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KnownAnswerError, match="openvaf is not on PATH"):
        compile_source(SOURCE, tmp_path / "build")


# REAL RUNS
def test_charge_form_passes_every_step(tmp_path):
    steps, session = known_answer(tmp_path / "build")
    assert len(steps) == STEPS and first_miss(steps) is None
    assert all(abs(step.error) <= BOUND for step in steps)
    print(f"worst {step_line(worst(steps))}; {session.seconds:.2f} s of ngspice")


def test_rendered_deck_hashes_from_any_folder(tmp_path, monkeypatch):
    build = tmp_path / "build"
    osdi = compile_source(SOURCE, build)
    folder = build / "known_answer"
    render_deck(folder, osdi)
    assert "pre_osdi ../va/thread_capacitor.osdi" in (folder / "deck.sp").read_text()
    monkeypatch.chdir(folder)
    here = cache_key(folder)
    monkeypatch.chdir(tmp_path)
    assert cache_key(folder) == here
    osdi.write_bytes(osdi.read_bytes() + b"\0")
    assert cache_key(folder) != here


def run_command(tmp_path, *options):
    return subprocess.run([sys.executable, "-m", "jotchar", "known-answer", "--build", str(tmp_path / "build"),
                           *options], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))


def test_command_passes_on_the_charge_form(tmp_path):
    run = run_command(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == STEPS + 1 and all(line.startswith("known-answer step ") for line in lines[:-1])
    assert lines[-1].startswith(f"jotchar known-answer: every one of the {STEPS} steps within 1%")


def test_command_fails_on_a_refused_source(tmp_path):
    source = tmp_path / "refused.va"
    source.write_text(SOURCE.read_text().replace("endmodule", ""))
    run = run_command(tmp_path, "--source", str(source))
    assert run.returncode == 1 and not run.stdout
    assert run.stderr.startswith("jotchar: openvaf refused")


def test_cv_fault_misses_at_the_step_it_says(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "va", copy / "va")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    source = copy / "va" / "thread_capacitor.va"
    assert "ddt((c0 + c1 * tanh(V(p, n))) * V(p, n))" in source.read_text()
    run = run_command(tmp_path, "--source", str(source))
    assert run.returncode == 1, run.stdout + run.stderr
    misses = [line for line in run.stdout.splitlines() if line.startswith("miss known-answer")]
    assert misses and misses[0].startswith(says() + ":"), run.stdout
    assert "the worst step 2 at" in run.stdout.splitlines()[-1]
