import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

from . import cli
from .assemble import assemble, cached_session, table_rounds
from .cells import CELLS, load_cell
from .constraint import DEFAULT_PUSHOUT
from .corners import find_corner
from .ngspice import Interrupted, SessionError
from .pending import PendingError, read_rows
from .plan import cell_tables, plan_cell
from .verify import load_misses, read_library

SIGNOFF = ("signoff", "run")
PASS_LINE = "SIGNOFF PASS"
GENERATOR = "jotchar library (jotchar/library.py)"


class LibraryError(Exception):
    pass


@dataclass
class CornerOutcome:
    corner: object
    release: Path
    cells: list
    left_out: dict = field(default_factory=dict)  # cell: why its sessions did not all finish
    misses: dict = field(default_factory=dict)  # (cell, arc, table): miss, from verify
    verify_status: int = None
    verify_error: str = None
    written: bool = False

    @property
    def kept(self):
        return [name for name in self.cells if name not in self.left_out]


@dataclass
class Verdict:
    command: str
    commit: str
    date: str
    log: Path
    last_line: str = None
    reason: str = None  # why there is no verdict, when the run gave none

    @property
    def signed_off(self):
        """signoff ends a passing run with SIGNOFF PASS, the configuration's name and a summary."""
        return self.last_line is not None and re.match(rf"{PASS_LINE}(\s|:|$)", self.last_line.strip()) is not None


def own_error(error):
    return type(error).__module__.startswith("jotchar") and not isinstance(error, Interrupted)


# CONFIGURATION

def read_configuration(path):
    """The corners of a signoff configuration with the one library that each names, and its cells."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibraryError(f"the signoff configuration {path} cannot be read ({error})") from None
    corners = []
    for entry in data.get("corner", []):
        libs = entry.get("lib", [])
        if len(libs) != 1 or "*" in libs[0]:
            raise LibraryError(f"{path}: corner {entry.get('name')} must name exactly one library file, "
                               f"not {libs!r}")
        corners.append((find_corner(entry["name"]), Path(libs[0])))
    if not corners:
        raise LibraryError(f"{path} names no [[corner]] with a library")
    cells = data.get("library", {}).get("cells", [])
    if not cells:
        raise LibraryError(f"{path} lists no [library] cells")
    return corners, cells


def described_cells():
    return sorted(path.stem for path in CELLS.glob("*.toml"))


# SESSIONS

def cell_folder(build, corner, name):
    return (Path(build) / "runs" / corner.name / name).resolve()


def failures_of(failed, build, corner, name):
    """The failures that run_folders named under the cell's run folders at the corner, as the sessions that gave
    each message."""
    top = cell_folder(build, corner, name)
    by_message = {}
    for given, text in failed.items():
        folder = Path(given).resolve()
        if not folder.is_relative_to(top):
            continue
        session = "delays and pin charge" if folder == top else str(folder.relative_to(top))
        message = text.removeprefix(f"{given}: ")
        by_message.setdefault(message, []).append(session)
    return [f"{', '.join(sorted(sessions))}: {message}" for message, sessions in by_message.items()]


def missing_session(name, corner, build, cache):
    """Why the cell's sessions at the corner are not all in the cache, or None when they are."""
    try:
        cached_session(Path(build) / "runs" / corner.name / name, cache)
        for arc in cell_tables(load_cell(name)):
            table_rounds(load_cell(name), corner, build, arc, DEFAULT_PUSHOUT, cache)
    except Exception as error:
        if not own_error(error):
            raise
        return str(error)
    return None


def run_sessions(outcomes, build, cache, jobs):
    """Plan and run every cell at every corner in one set of sessions, and leave out each cell whose sessions did
    not all finish, with the reason."""
    folders = []
    for outcome in outcomes:
        for name in outcome.cells:
            try:
                folders += plan_cell(name, outcome.corner, build, cache=cache)
            except Exception as error:
                if not own_error(error):
                    raise
                outcome.left_out[name] = f"cannot be planned: {error}"
    failed = {}
    if folders:
        try:
            cli.run_folders(folders, cache, jobs)
        except SessionError as error:
            failed = getattr(error, "failed", {})
            print(f"jotchar library: {error}", file=sys.stderr)
    for outcome in outcomes:
        for name in outcome.kept:
            missing = missing_session(name, outcome.corner, build, cache)
            if missing is None:
                continue
            texts = failures_of(failed, build, outcome.corner, name)
            outcome.left_out[name] = ("its sessions failed: " + "; ".join(texts)) if texts else \
                f"its sessions did not all finish: {missing}"


# CORNER

def verify(outcome, build, cache, jobs):
    """jotchar verify on the corner's library of the cells kept, which records the tables that miss and writes
    the library again without them."""
    options = ["verify", "--build", str(build), "--corner", outcome.corner.name, "--cells", ",".join(outcome.kept),
               "--jobs", str(jobs)] + (["--cache", str(cache)] if cache else [])
    try:
        outcome.verify_status = cli.command_verify(cli.parser().parse_args(options))
    except Exception as error:
        if not own_error(error):
            raise
        outcome.verify_error = str(error)


def release_text(outcome, built):
    """The built library with a comment naming the cells left out, since the file may travel without the
    README."""
    lines = [f"released by {GENERATOR} from {built}; release/README.md records its verify and signoff"]
    if outcome.left_out:
        lines.append("cells left out of this library:")
        lines += [f"  {name}: {first_line(reason)}" for name, reason in sorted(outcome.left_out.items())]
    comment = "\n".join(f" {line}" for line in lines).replace("*/", "* /")
    return f"/*\n{comment}\n*/\n" + built.read_text()


def first_line(text):
    lines = str(text).strip().splitlines()
    return lines[0] if lines else ""


def write_corner(outcome, build, cache, jobs):
    """Assemble, verify and release one corner's library of the cells whose sessions all finished; a corner whose
    verify cannot finish is not released."""
    if outcome.release.exists():
        outcome.release.unlink()
    if not outcome.kept:
        return
    try:
        assemble(outcome.corner, outcome.kept, build, cache, load_misses(build, outcome.corner), DEFAULT_PUSHOUT)
    except Exception as error:
        if not own_error(error):
            raise
        outcome.verify_error = f"the library cannot be assembled: {error}"
        return
    verify(outcome, build, cache, jobs)
    if outcome.verify_error is not None:
        return
    misses = load_misses(build, outcome.corner)
    outcome.misses = {key: text for key, text in misses.items() if key[0] in outcome.kept}
    # assembled again from the cache and the recorded misses, so that the release is exactly what verify passed
    built = assemble(outcome.corner, outcome.kept, build, cache, misses, DEFAULT_PUSHOUT)
    outcome.release.parent.mkdir(parents=True, exist_ok=True)
    partial = outcome.release.with_name(outcome.release.name + ".partial")
    partial.write_text(release_text(outcome, built))
    partial.replace(outcome.release)
    outcome.written = True


# SIGNOFF

def git_text(*arguments):
    try:
        done = subprocess.run(["git", *arguments], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.SubprocessError):
        return None
    return done.stdout.strip() if done.returncode == 0 else None


def commit_text():
    commit = git_text("rev-parse", "--short=12", "HEAD")
    if commit is None:
        return "unknown (not a git checkout)"
    # the release folder changes in every run, so only other changes count
    changed = git_text("status", "--porcelain", "--untracked-files=no", "--", ".", ":!release")
    return commit + (" with uncommitted changes" if changed else "")


def last_line(log):
    """The last line of a signoff log, or None when the log is missing or empty."""
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError:
        return None
    return lines[-1] if lines else None


def run_signoff(configuration, log):
    """signoff on the written library, its output shown and kept in log; the verdict is the log's last line."""
    command = [*SIGNOFF, str(configuration)]
    verdict = Verdict(" ".join(["signoff", "run", str(configuration)]), commit_text(),
                      datetime.now().astimezone().isoformat(timespec="seconds"), Path(log))
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    if log.exists():
        log.unlink()
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace")
    except OSError as error:
        verdict.reason = f"signoff could not be started ({error.strerror or error})"
        return verdict
    try:
        with log.open("w") as kept:
            for line in process.stdout:
                sys.stdout.write(line)
                kept.write(line)
    except BaseException:
        # an interrupt or SIGTERM of jotchar ends signoff too, rather than waiting minutes for its verdict
        process.terminate()
        process.wait()
        raise
    process.stdout.close()
    process.wait()
    verdict.last_line = last_line(log)
    if verdict.last_line is None:
        verdict.reason = f"signoff wrote no output (exit status {process.returncode})"
    return verdict


# README

def table_rows(path):
    """Each timing group of the written library as cell, pin, related pin, timing type and its tables."""
    rows = []
    library = read_library(path)
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                rows.append((str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"'),
                             str(timing.get("related_pin", "")).strip('"'),
                             str(timing.get("timing_type", "combinational")).strip('"'),
                             ", ".join(group.group_name for group in timing.groups)))
    return rows


def cell_text(text):
    return " ".join(str(text).split()).replace("|", "/")


def corner_section(outcome):
    lines = [f"## {outcome.corner.name}", ""]
    if outcome.written:
        lines.append(f"The library is `{outcome.release}`, with {len(outcome.kept)} of {len(outcome.cells)} cells.")
        if outcome.verify_status == 0:
            lines.append("Every check of `jotchar verify` passed.")
        else:
            lines.append(f"`jotchar verify` ended with status {outcome.verify_status}. The tables that missed are "
                         "left out and listed below, and a timed-path failure is named in verify's output alone.")
        lines += ["", "| cell | pin | related pin | timing type | tables |", "|---|---|---|---|---|"]
        lines += [f"| {' | '.join(row)} |" for row in table_rows(outcome.release)]
    elif not outcome.kept:
        lines.append(f"No library is written, because no cell finished its sessions; `{outcome.release}` is removed.")
    else:
        lines.append(f"No library is written, and `{outcome.release}` is removed: {cell_text(outcome.verify_error)}.")
    left = [(name, "every table", reason) for name, reason in sorted(outcome.left_out.items())]
    left += [(cell, f"{arc} {table}", text) for (cell, arc, table), text in sorted(outcome.misses.items())]
    lines.append("")
    if left:
        lines += ["Left out:", "", "| cell | table | reason |", "|---|---|---|"]
        lines += [f"| {cell} | {table} | {cell_text(reason)} |" for cell, table, reason in left]
    else:
        lines.append("Nothing is left out.")
    return lines + [""]


def signoff_section(verdict, pending, started=False):
    lines = ["## Sign-off", ""]
    if verdict is None and started:
        lines.append("signoff was started and did not finish, so it gave no verdict. The library is not signed off.")
    elif verdict is None:
        lines.append("signoff was not run, because no corner's library was written. The library is not signed off.")
    elif verdict.last_line is None:
        lines += [f"`{verdict.command}` gave no verdict at commit {verdict.commit} on {verdict.date}: "
                  f"{verdict.reason or 'it did not finish'}. The library is not signed off."]
    else:
        lines += ["| command | commit | date | last line |", "|---|---|---|---|",
                  f"| `{verdict.command}` | {verdict.commit} | {verdict.date} | `{cell_text(verdict.last_line)}` |", ""]
        if verdict.signed_off:
            lines.append("The library is signed off.")
        else:
            lines.append(f"The library is not signed off, because the last line is not {PASS_LINE}.")
        lines.append(f"signoff's output is kept in `{verdict.log}`.")
    lines += ["", "## Open items", ""]
    rows, problem = pending
    if problem:
        lines.append(f"signoff/pending cannot be read ({problem}), so the library is not released.")
    elif rows:
        lead = "The library is signed off but not released" if verdict is not None and verdict.signed_off \
            else "The library is not released"
        lines += [f"{lead}, because signoff/pending holds {len(rows)} rows:", "", "| key | reason |", "|---|---|"]
        lines += [f"| {key} | {cell_text(reason)} |" for key, reason in rows]
    else:
        lines.append("signoff/pending holds no rows.")
    return lines + [""]


def read_pending(path):
    try:
        return read_rows(Path(path).read_text()), None
    except (OSError, PendingError) as error:
        return [], str(error)


def write_readme(path, outcomes, verdict, build, pending, started=False):
    lines = ["# Released library", "",
             f"This file is generated by {GENERATOR}, which `make library` runs, and is written again at every run.",
             "",
             f"Every described cell is characterised at each locked corner in `{build}` and checked with "
             "`jotchar verify`, and one Liberty file a corner is written here. A cell whose sessions failed and a "
             "table that missed verify are left out and listed. signoff then judges exactly these files, and only a "
             f"run whose last line is {PASS_LINE} signs the library off.", ""]
    lines += signoff_section(verdict, pending, started)
    for outcome in outcomes:
        lines += corner_section(outcome)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines).rstrip() + "\n")
    partial.replace(path)


# COMMAND

def build_library(arguments):
    corners, configured = read_configuration(arguments.signoff)
    cells = [name.strip() for name in arguments.cells.split(",")] if arguments.cells else described_cells()
    if sorted(configured) != sorted(cells):
        raise LibraryError(f"{arguments.signoff} lists the cells {', '.join(sorted(configured))}, and the library "
                           f"is built of {', '.join(sorted(cells))}; make them agree")
    build = Path(arguments.build)
    cli.check_build(build)
    readme = Path(arguments.readme)
    outcomes = [CornerOutcome(corner, release, list(cells)) for corner, release in corners]

    run_sessions(outcomes, build, arguments.cache, arguments.jobs)
    # the README of an earlier run goes first, so that no verdict stands beside libraries it did not judge
    if readme.exists():
        readme.unlink()
    for outcome in outcomes:
        write_corner(outcome, build, arguments.cache, arguments.jobs)

    verdict = None
    started = any(outcome.written for outcome in outcomes)
    try:
        if started:
            verdict = run_signoff(arguments.signoff, build / "signoff.log")
    finally:
        write_readme(readme, outcomes, verdict, build, read_pending(arguments.pending), started)

    for outcome in outcomes:
        state = f"written to {outcome.release}" if outcome.written else "not written"
        print(f"jotchar library {outcome.corner.name}: {state}")
        for name, reason in sorted(outcome.left_out.items()):
            print(f"jotchar library {outcome.corner.name}: left out {name}: {first_line(reason)}")
        for (cell, arc, table), text in sorted(outcome.misses.items()):
            print(f"jotchar library {outcome.corner.name}: left out {cell} {arc} {table}: {text}")
        if outcome.verify_error:
            print(f"jotchar library {outcome.corner.name}: {outcome.verify_error}")
    complete = all(outcome.written and not outcome.left_out and not outcome.misses and outcome.verify_status == 0
                   for outcome in outcomes)
    signed = verdict is not None and verdict.signed_off
    if verdict is None:
        said = "signoff was not run"
    else:
        said = f"signoff's last line is {verdict.last_line!r}" if verdict.last_line is not None else verdict.reason
    print(f"jotchar library: {'complete' if complete else 'incomplete, as listed above'}; {said}, so the library is "
          f"{'signed off' if signed else 'not signed off'}; {readme} records it")
    return 0 if complete and signed else 1
