import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .ngspice import SessionError, run_deck
from .plan import spiceinit
from .templates import environment

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "va" / "thread_capacitor.va"

# THE THREAD'S CAPACITOR
C0 = 0.4290956e-15
C1 = 0.50833231e-15

# STEPS
FIRST_VOLTS = -1.5
STEP_VOLTS = 0.1
STEPS = 30
RAMP = 10e-12
HOLD = 90e-12
TIME_STEP = 1e-12

METER = 1e-15
BOUND = 0.01  # relative error of each step's charge
SETTLE = 1e-4  # largest share of a step's charge that the meter may still gain in the second half of its hold
OPENVAF_SECONDS = 120
COLOUR = re.compile(r"\x1b\[[0-9;]*m")


class KnownAnswerError(Exception):
    pass


def levels():
    return [round(FIRST_VOLTS + number * STEP_VOLTS, 9) for number in range(STEPS + 1)]


def charge(volts):
    return C0 * volts + C1 * math.log(math.cosh(volts))


def volts_text(volts):
    return "0 V" if volts == 0 else f"{volts:+.1f} V"


@dataclass
class Step:
    number: int  # from 0, the step from -1.5 V to -1.4 V
    low: float
    high: float
    measured: float
    expected: float

    @property
    def error(self):
        return (self.measured - self.expected) / abs(self.expected)

    @property
    def passed(self):
        return abs(self.error) <= BOUND

    def text(self):
        return (f"step {self.number} ({volts_text(self.low)} to {volts_text(self.high)}): dQ "
                f"{self.measured * 1e15:.6f} fC against {self.expected * 1e15:.6f} fC expected, "
                f"error {100 * self.error:+.4g}%")


def compare(measured):
    """Every step's charge against the closed form, from measured charges in C by step number."""
    volts = levels()
    missing = [number for number in range(STEPS) if number not in measured]
    if missing:
        raise KnownAnswerError(f"no charge was measured for step {missing[0]} ({len(missing)} steps missing)")
    extra = sorted(set(measured) - set(range(STEPS)))
    if extra:
        raise KnownAnswerError(f"a charge for step {extra[0]}, which the {STEPS} steps do not hold")
    steps = []
    for number in range(STEPS):
        value = measured[number]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KnownAnswerError(f"step {number} measured {value!r}, which is not a finite charge")
        low, high = volts[number], volts[number + 1]
        steps.append(Step(number, low, high, float(value), charge(high) - charge(low)))
    return steps


def worst(steps):
    return max(steps, key=lambda step: (abs(step.error), -step.number))


def first_miss(steps):
    return next((step for step in steps if not step.passed), None)


def step_line(step):
    return f"known-answer {step.text()}" if step.passed else f"miss known-answer {step.text()}"


def compile_source(source, build):
    """The OSDI file of source under BUILD/va, or openvaf's own refusal."""
    source = Path(source)
    if not source.is_file():
        raise KnownAnswerError(f"Verilog-A source {source} is missing")
    binary = shutil.which("openvaf")
    if not binary:
        raise KnownAnswerError("openvaf is not on PATH")
    target = Path(build) / "va" / (source.stem + ".osdi")
    target.parent.mkdir(parents=True, exist_ok=True)
    # A refused source must never leave the last good compile behind for ngspice.
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run([binary, "-o", str(target), str(source)], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=OPENVAF_SECONDS)
    except subprocess.TimeoutExpired:
        raise KnownAnswerError(f"openvaf did not finish {source} in {OPENVAF_SECONDS} s") from None
    message = COLOUR.sub("", done.stdout + done.stderr).strip()
    if done.returncode != 0:
        raise KnownAnswerError(f"openvaf refused {source} (status {done.returncode}): {message}")
    if not target.is_file():
        raise KnownAnswerError(f"openvaf wrote no {target}: {message}")
    return target


def step_blocks():
    volts = levels()
    blocks = []
    for number in range(STEPS):
        start = HOLD + number * (RAMP + HOLD)
        end = start + RAMP + HOLD
        blocks.append({"number": number, "low": f"{volts[number]:g}", "high": f"{volts[number + 1]:g}",
                       "start": f"{start:.6g}", "middle": f"{end - HOLD / 2:.6g}", "end": f"{end:.6g}"})
    return blocks


def wave():
    volts = levels()
    points = [(0.0, volts[0])]
    for number in range(STEPS):
        start = HOLD + number * (RAMP + HOLD)
        points += [(start, volts[number]), (start + RAMP, volts[number + 1])]
    points.append((HOLD + STEPS * (RAMP + HOLD), volts[-1]))
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


def render_deck(folder, osdi, kit="ihp-sg13g2"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = environment().get_template("known_answer.sp").render(
        osdi=Path(os.path.relpath(Path(osdi).resolve(), folder.resolve())).as_posix(),
        c0=f"{C0:.10g}", c1=f"{C1:.10g}", wave=wave(), meter=f"{METER:g}", settle=f"{SETTLE:g}",
        steps=step_blocks(), step=f"{TIME_STEP:g}", stop=f"{HOLD + STEPS * (RAMP + HOLD):.6g}")
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(spiceinit(kit), folder / ".spiceinit")
    return folder / "deck.sp"


def expected_results():
    return [["known_answer", "charge", number, 0] for number in range(STEPS)]


def known_answer(build, source=SOURCE, kit="ihp-sg13g2"):
    """Compile source, step it in ngspice, and compare every step; gives the steps and the session."""
    build = Path(build)
    osdi = compile_source(source, build)
    folder = build / "known_answer"
    render_deck(folder, osdi, kit)
    try:
        session = run_deck(folder, expected=expected_results(), kit=kit)
    except SessionError as error:
        raise KnownAnswerError(f"the known-answer session in {folder} failed: {error}") from None
    return compare({result.i1: result.value for result in session.results}), session
