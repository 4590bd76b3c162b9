import math
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

FIELDS = ("arc", "table", "i1", "i2", "criterion", "value", "transients")
ERROR_LINE = re.compile(r"\berror\b|singular matrix|simulation interrupted|\bfatal\b"
                        r"|(upper|lower) limit .* should be|no such command|not available or has zero length"
                        r"|\bfailed!|redefinition of", re.I)
# The last step of a transient can fall a float sliver short of its stop where the steps of a quiet tail land
# on it: dfrbp_1's CLK to Q at fast_1p65V_m40C, 2.5074 ns and 64.8 fF stopped 4e-22 s short of 18.91 ns, and
# ngspice then ends that transient with "Timestep too small" at its stop time and says it aborted. Every deck
# checks after each transient that its last point lies within 1 fs of its stop and echoes REACHED, which clears
# such an abort; an abort that no REACHED follows fails the session.
ABORT_LINE = re.compile(r"timestep too small|\baborted\b", re.I)


class Lines:
    """The verdict on a session's output, line by line."""

    def __init__(self):
        self.aborted = None

    def error(self, line):
        """The text that ends the session at this line, or None."""
        text = line.strip()
        if text.startswith(("RESULT", "TRANSIENT")):
            return None
        if text.startswith("REACHED"):
            self.aborted = None
            return None
        if ABORT_LINE.search(text):
            self.aborted = self.aborted or text
            return None
        if ERROR_LINE.search(text):
            return f"{self.aborted}; then {text}" if self.aborted else text
        return None

    def close(self):
        """The text of an abort that no REACHED cleared, or None."""
        return f"{self.aborted} (and the transient did not reach its stop)" if self.aborted else None


class SessionError(Exception):
    pass


class Interrupted(Exception):
    pass


@dataclass
class Result:
    arc: str
    table: str
    i1: int
    i2: int
    criterion: str
    value: float
    transients: int

    @property
    def key(self):
        return (self.arc, self.table, self.i1, self.i2)


@dataclass
class Session:
    results: list = field(default_factory=list)
    transients: int = 0
    seconds: float = 0.0
    errors: list = field(default_factory=list)


def parse_result(line):
    words = line.split()
    if not words or words[0] != "RESULT":
        raise SessionError(f"not a RESULT line: {line!r}")
    pairs = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not value or name in pairs:
            raise SessionError(f"garbled field {word!r} in {line!r}")
        pairs[name] = value
    if sorted(pairs) != sorted(FIELDS):
        missing = sorted(set(FIELDS) - set(pairs))
        extra = sorted(set(pairs) - set(FIELDS))
        raise SessionError(f"RESULT line with missing {missing} or unknown {extra} fields: {line!r}")
    try:
        value = float(pairs["value"])
        indices = int(pairs["i1"]), int(pairs["i2"])
        transients = int(pairs["transients"])
    except ValueError:
        raise SessionError(f"RESULT line with a value that is not a number: {line!r}") from None
    if not math.isfinite(value):
        raise SessionError(f"RESULT line with a value that is not finite: {line!r}")
    return Result(pairs["arc"], pairs["table"], *indices, pairs["criterion"], value, transients)


def read_output(lines, expected=None):
    """RESULT lines, TRANSIENT markers and error lines of one session's output."""
    session = Session()
    done = False
    verdict = Lines()
    for line in lines:
        text = line.rstrip("\n")
        if text.startswith("RESULT"):
            session.results.append(parse_result(text))
        elif text.startswith("TRANSIENT"):
            session.transients += 1
        elif text.strip() == "SESSION DONE":
            if verdict.close():
                session.errors.append(verdict.close())
            done = True
        error = verdict.error(text)
        if error:
            session.errors.append(error)
    if not done and verdict.close():
        session.errors.append(verdict.close())
    if session.errors:
        raise SessionError("ngspice reported: " + "; ".join(session.errors[:5]))
    if not done:
        raise SessionError("the session ended before its last line")
    keys = [result.key for result in session.results]
    if len(set(keys)) != len(keys):
        raise SessionError("the session gave some result twice")
    if expected is not None:
        wanted = {tuple(key) for key in expected}
        missing = wanted - set(keys)
        if missing:
            raise SessionError(f"{len(missing)} RESULT lines missing, for example {sorted(missing)[0]}")
        extra = set(keys) - wanted
        if extra:
            raise SessionError(f"unplanned RESULT lines, for example {sorted(extra)[0]}")
    return session


def ngspice_binary():
    path = shutil.which("ngspice")
    if not path:
        raise SessionError("ngspice is not on PATH")
    return Path(path).resolve()


def session_command(deck):
    """ngspice in batch mode on the deck, with its stdout line-buffered by coreutils' stdbuf where it is found. A note
    that ngspice writes to stderr while a block-buffered stdout holds part of a line lands inside that line, which a
    stepped charge session (20 kB of RESULT lines between two transients) meets at every transient. Without stdbuf
    such a line fails to parse, so nothing is read wrong."""
    command = [str(ngspice_binary()), "-b", deck]
    stdbuf = shutil.which("stdbuf")
    return [stdbuf, "-oL", *command] if stdbuf else command


# Running ngspice processes, each in a session of its own so that an interrupt reaches jotchar alone and
# stop_sessions ends them and whatever they started
RUNNING = set()
RUNNING_LOCK = threading.Lock()
STOPPING = threading.Event()


def allow_sessions():
    STOPPING.clear()


def stop_sessions():
    """Kill every running ngspice process and its children at once, and any that starts after this."""
    with RUNNING_LOCK:
        STOPPING.set()
        for process in RUNNING:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass


def run_deck(folder, deck="deck.sp", expected=None, on_line=None, kit="ihp-sg13g2", keep=None):
    """Run one deck in its folder with one thread, and read its results; keep is an open lock file that ngspice
    holds too, so that the folder stays locked while it runs."""
    folder = Path(folder)
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    start = time.monotonic()
    lines = []
    stopped = None
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(session_command(deck), cwd=folder, env=environment, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   start_new_session=True, pass_fds=(keep.fileno(),) if keep else ())
        with RUNNING_LOCK:
            RUNNING.add(process)
            # a session that started while the others were being stopped
            if STOPPING.is_set():
                os.killpg(process.pid, signal.SIGKILL)
        verdict = Lines()
        try:
            for number, line in enumerate(process.stdout, 1):
                log.write(line)
                lines.append(line)
                if on_line:
                    on_line(line)
                error = verdict.error(line)
                if error:
                    stopped = number, error
                    process.kill()
                    break
            process.stdout.close()
            status = process.wait()
        finally:
            with RUNNING_LOCK:
                RUNNING.discard(process)
    seconds = time.monotonic() - start
    if status < 0 and not stopped:
        raise SessionError(f"ngspice was stopped by signal {-status}")
    if stopped:
        raise SessionError(f"stopped at its first error line, line {stopped[0]} of {folder / 'ngspice.log'}: "
                           f"{stopped[1]}")
    session = read_output(lines, expected)
    if status != 0:
        raise SessionError(f"ngspice exited with status {status}")
    session.seconds = seconds
    return session
