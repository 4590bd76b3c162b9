import re
import subprocess

import pytest

from jotchar.constraint import prediction, prediction_rule, slope_column
from jotchar.ngspice import ngspice_binary
from jotchar.templates import environment

# A 3 by 3 table (ps) whose entries all differ, on unequal data and clock slews (ns)
DATA_SLEWS = [0.0186, 0.05, 0.267]
CLOCK_SLEWS = [0.0186, 0.143, 0.516]
VALUES = [[100.0, 120.0, 150.0], [90.0, 115.0, 140.0], [60.0, 98.0, 130.0]]

# By hand: along the first row t = (sqrt(0.516) - sqrt(0.143)) / (sqrt(0.143) - sqrt(0.0186)) = 1.407022, down the
# first column t = (sqrt(0.267) - sqrt(0.05)) / (sqrt(0.05) - sqrt(0.0186)) = 3.360432
PREDICTED = {(0, 1): 100.0, (0, 2): 120.0 + 1.407022 * 20.0, (1, 0): 100.0, (2, 0): 90.0 - 3.360432 * 10.0,
             (1, 1): 90.0 + 120.0 - 100.0, (1, 2): 115.0 + 150.0 - 120.0, (2, 1): 60.0 + 115.0 - 90.0,
             (2, 2): 98.0 + 140.0 - 115.0}


def evaluate(expression):
    text = re.sub(r"m_v_(\d+)_(\d+)", lambda match: repr(VALUES[int(match[1])][int(match[2])]), expression)
    assert re.fullmatch(r"[-+*/ .0-9e()]+", text), text
    return eval(text)


def test_first_entry_has_no_prediction_and_scans():
    assert prediction(0, 0, DATA_SLEWS, CLOCK_SLEWS) is None
    assert prediction_rule(0, 0) == "scan"


def test_each_rule_keeps_its_own_error_and_each_column_its_slope():
    rules = {entry: prediction_rule(*entry) for entry in PREDICTED}
    assert {entry for entry, rule in rules.items() if rule == "neighbour"} == {(0, 1), (1, 0)}
    assert {entry for entry, rule in rules.items() if rule == "line"} == {(0, 2), (2, 0)}
    assert {entry for entry, rule in rules.items() if rule == "parallelogram"} == {(1, 1), (1, 2), (2, 1), (2, 2)}
    # a row start takes the slope of the entry above, at its own clock slew; the first row the one to its left
    assert [slope_column(*entry) for entry in ((0, 0), (0, 1), (0, 2), (1, 0), (2, 2))] == [None, 0, 1, 0, 2]


@pytest.mark.parametrize("entry", sorted(PREDICTED))
def test_prediction_against_a_hand_calculation(entry):
    assert evaluate(prediction(*entry, DATA_SLEWS, CLOCK_SLEWS)) == pytest.approx(PREDICTED[entry], abs=1e-4)


# STEPS IN NGSPICE
# Each macro of the search deck runs alone on values set by hand, in a deck with no transient.

DECK = """{%- import "search.sp" as search -%}
* jotchar search steps by hand
r_any any 0 1k
v_any any 0 1
.control
set noaskquit
let m_xs = vector(8) * 0
let m_ds = vector(8) * 0
let m_cs = vector(8) * 0
let m_transients = 0
let m_have_slope_0 = 0
let m_slope_0 = 0
let m_last = 0
let m_step = 1e-9
{{ body }}
quit
.endc
.end
"""


def run_steps(tmp_path, body):
    text = environment().from_string(DECK.replace("{{ body }}", body)).render()
    (tmp_path / "steps.sp").write_text(text)
    done = subprocess.run([str(ngspice_binary()), "-b", "steps.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for line in done.stdout.splitlines():
        if line.startswith("VALUE "):
            name, value = line.split()[1:3]
            found[name] = float(value)
    return found


def echo(*names):
    return "\n".join(f"echo VALUE {name} $&{name}" for name in names)


PUSHOUT = {"limit": "300e-12"}


@pytest.mark.parametrize("delay, measure, passed", [(350e-12, 50e-12, 0), (280e-12, -20e-12, 1)])
def test_pushout_measure_is_the_delay_less_its_limit(tmp_path, delay, measure, passed):
    found = run_steps(tmp_path, f"""let m_try = 1e-10
let m_captured = 1
let m_delay = {delay}
{{{{ search.measure(block, 0.2, false) }}}}
{echo("m_meas", "m_has", "m_pass", "m_transients")}""".replace("block", "dict(limit='300e-12')"))
    assert found["m_meas"] == pytest.approx(measure, abs=1e-16)
    assert (found["m_has"], found["m_pass"], found["m_transients"]) == (1, passed, 1)


@pytest.mark.parametrize("captured, tau_known, has", [(1, 1, 1), (0, 1, 0), (1, 0, 0)])
def test_capture_measure_is_minus_exp_of_minus_delay_over_tau(tmp_path, captured, tau_known, has):
    # 350 ps against a relaxed 250 ps: e^(-100 / 100) = 0.367879
    found = run_steps(tmp_path, f"""let m_try = 1e-10
let m_captured = {captured}
let m_delay = 350e-12
let m_relaxed_3 = 250e-12
let m_have_tau = {tau_known}
let m_tau = 100e-12
{{{{ search.measure(dict(kind='setup', relaxed='m_relaxed_3'), none, false) }}}}
{echo("m_meas", "m_has", "m_pass")}""")
    assert found["m_has"] == has and found["m_pass"] == captured
    assert found["m_meas"] == pytest.approx(-0.367879 if has else 0.0, abs=1e-6)


def test_capture_trials_are_stored_after_transients_without_harm(tmp_path):
    # a dozen trials with a transient and destroy all before each, as in the search deck
    rounds = "\n".join(f"""tran 1p 20p
destroy all
let m_try = {number}e-12
let m_captured = {number % 2}
let m_delay = {300 + number}e-12
{{{{ search.measure(dict(kind='setup', relaxed='m_relaxed_0'), none, false) }}}}""" for number in range(12))
    found = run_steps(tmp_path, f"""let m_xs = vector(13) * 0
let m_ds = vector(13) * 0
let m_cs = vector(13) * 0
let m_relaxed_0 = 250e-12
let m_have_tau = 0
{rounds}
let m_x11 = m_xs[11]
let m_d11 = m_ds[11]
let m_c10 = m_cs[10]
{echo("m_transients", "m_x11", "m_d11", "m_c10")}""")
    assert found == {"m_transients": 12, "m_x11": pytest.approx(11e-12), "m_d11": pytest.approx(311e-12), "m_c10": 0}


# At 0.972 V a tenth of the swing is 0.0972 V and Q crosses half the swing at an excursion of 0.3888 V past it: a
# glitch of 0.1458 V keeps its measure of 0.0486 V, and a flip to the other rail has none
@pytest.mark.parametrize("excursion, has", [("0.0486", 1), ("-0.05", 1), ("0.8748", 0)])
def test_latch_hold_measure_is_the_excursion_less_a_tenth_of_the_swing(tmp_path, excursion, has):
    found = run_steps(tmp_path, f"""let m_try = 1e-10
let m_captured = 0
let m_delay = 0
set m_text_excursion = "{excursion}"
{{{{ search.measure(dict(kind='hold', flip='0.3888'), 0.2, true) }}}}
{echo("m_meas", "m_has")}""")
    assert (found["m_meas"], found["m_has"]) == (pytest.approx(float(excursion)), has)


# By hand, slope -0.5: a passing trial at 100 ps with margin -6 ps moves -6 / 0.5 = 12 ps down, then 0.125 ps more;
# a failing one with margin +4 ps moves 8 ps up, then 0.125 ps more; with a first widening step of 5 ps both stop
# at it
@pytest.mark.parametrize("measure, passed, step, expected", [(-6e-12, 1, 20e-12, 87.875e-12),
                                                              (4e-12, 0, 20e-12, 108.125e-12),
                                                              (-6e-12, 1, 5e-12, 95e-12), (4e-12, 0, 5e-12, 105e-12)])
def test_newton_step_against_a_hand_calculation(tmp_path, measure, passed, step, expected):
    slope = -0.5
    found = run_steps(tmp_path, f"""let m_try = 100e-12
let m_meas = {measure}
let m_has = 1
let m_pass = {passed}
let m_step = {step}
let m_have_slope_0 = 1
let m_slope_0 = {slope}
{{{{ search.newton(0.125e-12, 0) }}}}
{echo("m_try", "m_newton")}""")
    assert found["m_try"] == pytest.approx(expected, abs=1e-18) and found["m_newton"] == 1


def test_no_newton_step_without_a_measure_or_a_slope_in_its_column(tmp_path):
    found = run_steps(tmp_path, f"""let m_try = 100e-12
let m_meas = 0
let m_has = 0
let m_pass = 0
let m_have_slope_0 = 1
let m_slope_0 = -0.5
{{{{ search.newton(0.125e-12, 0) }}}}
let m_first = m_newton
let m_has = 1
let m_have_slope_1 = 0
let m_slope_1 = -0.5
{{{{ search.newton(0.125e-12, 1) }}}}
{echo("m_try", "m_first", "m_newton")}""")
    assert (found["m_first"], found["m_newton"], found["m_try"]) == (0, 0, pytest.approx(100e-12))


def bracket(has_lo, has_hi, has_hi2=0, raw_hi2=0.0, hi2=0.0, last=1, m_lo=4e-12, m_hi=-6e-12):
    return f"""let m_lo = 90e-12
let m_hi = 100e-12
let m_m_lo = {m_lo}
let m_m_hi = {m_hi}
let m_raw_lo = {m_lo}
let m_raw_hi = {m_hi}
let m_has_lo = {has_lo}
let m_has_hi = {has_hi}
let m_has_hi2 = {has_hi2}
let m_raw_hi2 = {raw_hi2}
let m_hi2 = {hi2}
let m_last = {last}
{{{{ search.next_step(0.1e-12, 0.05e-12, 0.02) }}}}
{echo("m_try")}"""


# False position by hand: 100 - (-6) * (100 - 90) / (-6 - 4) = 94 ps, then nudged 0.05 ps away from the end that
# moved last
@pytest.mark.parametrize("last, expected", [(1, 93.95e-12), (-1, 94.05e-12)])
def test_false_position_against_a_hand_calculation(tmp_path, last, expected):
    assert run_steps(tmp_path, bracket(1, 1, last=last))["m_try"] == pytest.approx(expected, abs=1e-18)


def test_a_bracket_with_no_measure_on_either_end_halves(tmp_path):
    assert run_steps(tmp_path, bracket(0, 0))["m_try"] == pytest.approx(95e-12, abs=1e-18)


# Along the passing end's last two trials, (104 ps, -10 ps) and (100 ps, -6 ps): slope -1, so 100 - 6 = 94 ps, nudged
# 0.05 ps towards the passing end. Once the failing end has moved, the same pair is not used again, and with one
# measured trial on the passing side there is no line: both halve.
@pytest.mark.parametrize("has_hi2, last, expected", [(1, 1, 94.05e-12), (1, -1, 95e-12), (0, 1, 95e-12)])
def test_extrapolation_from_the_passing_end(tmp_path, has_hi2, last, expected):
    text = bracket(0, 1, has_hi2=has_hi2, raw_hi2=-10e-12, hi2=104e-12, last=last)
    assert run_steps(tmp_path, text)["m_try"] == pytest.approx(expected, abs=1e-18)


def test_extrapolation_is_kept_inside_the_bracket_or_halves(tmp_path):
    # (101 ps, -30 ps) and (100 ps, -6 ps): slope -24, so 100 - 0.25 = 99.75 ps, nudged to 99.80 ps; (101 ps, -10 ps):
    # slope -4, 98.5 ps, nudged to 98.55 ps; (101 ps, -300 ps): slope -294, 99.98 ps, nudged past the passing end;
    # (101 ps, -6.5 ps) gives -0.5 and 88 ps, outside the bracket; a rising pair (slope +24) has no zero below; and
    # (101 ps, -6.1 ps) differs from -6 ps by under 2% of either, which is noise: the last four halve
    for raw_hi2, expected in ((-30e-12, 99.80e-12), (-10e-12, 98.55e-12), (-300e-12, 95e-12), (-6.5e-12, 95e-12),
                              (18e-12, 95e-12), (-6.1e-12, 95e-12)):
        text = bracket(0, 1, has_hi2=1, raw_hi2=raw_hi2, hi2=101e-12)
        assert run_steps(tmp_path, text)["m_try"] == pytest.approx(expected, abs=1e-18), raw_hi2


def test_a_step_is_kept_inside_either_end(tmp_path):
    # false position lands 0.01 ps inside the failing end and is moved to 0.1 ps inside it
    text = bracket(1, 1, last=0, m_lo=1e-12, m_hi=-999e-12)
    assert run_steps(tmp_path, text)["m_try"] == pytest.approx(90.1e-12, abs=1e-18)


def one_side(side, x2, m2, x1, m1, has=1, step=5e-12, lined=0):
    names = {"hi": ("m_have_hi", "m_hi", "m_hi2", "m_raw_hi", "m_raw_hi2", "m_has_hi", "m_has_hi2"),
             "lo": ("m_have_lo", "m_lo", "m_lo2", "m_raw_lo", "m_raw_lo2", "m_has_lo", "m_has_lo2")}[side]
    have, x, x_before, raw, raw_before, has_now, has_before = names
    return f"""let m_have_hi = 0
let m_have_lo = 0
let {have} = 1
let {x} = {x1}
let {raw} = {m1}
let {has_now} = {has}
let {x_before} = {x2}
let {raw_before} = {m2}
let {has_before} = {has}
let m_step = {step}
let m_lined = {lined}
{{{{ search.approach(0.125e-12, 0.02) }}}}
{echo("m_try", "m_step", "m_lined")}"""


# Two failing trials, (178.74 ps, +4.93 ps) and (187.63 ps, +1.06 ps): the line through them crosses zero at
# 187.63 + 1.06 * 8.89 / 3.87 = 190.065 ps, and 0.125 ps further up 190.19 ps; two passing trials (104 ps, -10 ps)
# and (100 ps, -6 ps) cross at 94 ps, and 0.125 ps further down 93.875 ps. The step doubles either way.
@pytest.mark.parametrize("side, x2, m2, x1, m1, expected", [
    ("lo", 178.74e-12, 4.93e-12, 187.63e-12, 1.06e-12, 190.19e-12),
    ("hi", 104e-12, -10e-12, 100e-12, -6e-12, 93.875e-12)])
def test_two_trials_on_one_side_approach_the_zero_of_their_line(tmp_path, side, x2, m2, x1, m1, expected):
    found = run_steps(tmp_path, one_side(side, x2, m2, x1, m1, step=10e-12))
    assert found["m_try"] == pytest.approx(expected, abs=2e-15)
    assert found["m_step"] == pytest.approx(20e-12) and found["m_lined"] == 1


@pytest.mark.parametrize("side, x2, m2, x1, m1, expected", [
    ("lo", 178.74e-12, 4.93e-12, 187.63e-12, 1.06e-12, 197.63e-12),
    ("hi", 104e-12, -10e-12, 100e-12, -6e-12, 90e-12)])
def test_a_line_is_taken_once_an_entry_and_then_the_approach_widens(tmp_path, side, x2, m2, x1, m1, expected):
    found = run_steps(tmp_path, one_side(side, x2, m2, x1, m1, step=10e-12, lined=1))
    assert found["m_try"] == pytest.approx(expected, abs=2e-15) and found["m_lined"] == 1


# Without two measured trials the approach widens from the inner end by the step; a line that goes further than
# the step stops at it
@pytest.mark.parametrize("side, has, m1, expected", [("hi", 0, -6e-12, 95e-12), ("lo", 0, 1.06e-12, 192.63e-12),
                                                      ("hi", 1, -60e-12, 95e-12)])
def test_an_approach_without_a_line_widens(tmp_path, side, has, m1, expected):
    x1, x2, m2 = (100e-12, 104e-12, -64e-12) if side == "hi" else (187.63e-12, 178.74e-12, 4.93e-12)
    found = run_steps(tmp_path, one_side(side, x2, m2, x1, m1, has=has))
    assert found["m_try"] == pytest.approx(expected, abs=2e-15)


# tau by hand: delay = 500 ps - 100 ps ln(distance / 1 ps) from a boundary 0.125 ps below the passing end at
# 200.125 ps, so 500 ps at 1 ps and 361.37 ps at 4 ps past the boundary; a trial 0.25 ps past it and an uncaptured one
# are not used
TRIALS = [(201e-12, 500e-12, 1), (204e-12, 361.3706e-12, 1), (200.25e-12, 638.6e-12, 1), (199.5e-12, 900e-12, 0),
          (200.125e-12, 700e-12, 1)]


@pytest.mark.parametrize("order", [1, -1])
def test_tau_against_a_hand_calculation_in_either_order(tmp_path, order):
    lines = [f"let m_xs[{number}] = {x}\nlet m_ds[{number}] = {d}\nlet m_cs[{number}] = {c}"
             for number, (x, d, c) in enumerate(TRIALS[::order])]
    found = run_steps(tmp_path, "\n".join(lines) + f"""
let m_transients = {len(TRIALS)}
let m_hi = 200.125e-12
let m_have_tau = 0
let m_tau = 1
{{{{ search.fit_tau(0.25e-12, 0.5e-12) }}}}
{echo("m_tau", "m_have_tau")}""")
    assert found["m_have_tau"] == 1 and found["m_tau"] == pytest.approx(100e-12, rel=1e-5)
