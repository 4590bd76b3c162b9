import datetime
import json
import subprocess
from pathlib import Path

from dataclasses import asdict

from .verify import Comparison, worst


class ReportError(Exception):
    pass


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{what} is missing: {path}")
    return json.loads(path.read_text())


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        raise ReportError("not in a git checkout, so the report cannot name its commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return done.stdout.strip() + (" with uncommitted changes" if dirty.strip() else "")


class NoSession(ReportError):
    pass


def session_of(folder, cache):
    from . import assemble
    try:
        return assemble.cached_session(folder, cache)[1]
    except assemble.NoSession as error:
        raise NoSession(str(error)) from None
    except assemble.AssembleError as error:
        raise ReportError(str(error)) from None


def search_counts(data):
    counts = [result.transients for result in data["results"]]
    return len(counts), sum(counts) / len(counts), max(counts)


def sessions(build, cache, corner, cells):
    """(cell, part, transients, searches, mean and worst transients a search, seconds) of every session that the
    run made for the corner: the delay deck, and every table deck that stands in the cache."""
    rows = []
    for cell in cells:
        folder = Path(build) / "runs" / corner.name / cell
        data = session_of(folder, cache)
        rows.append((cell, "delay and pin charge", data["transients"], None, None, None, data["seconds"]))
        for table in sorted(path.parent for path in folder.glob("*/plan.json")):
            plan = json.loads((table / "plan.json").read_text())
            if "_at_" in table.name or table.name.endswith("_cold"):
                continue
            try:
                data = session_of(table, cache)
            except NoSession:
                continue
            searches, mean, most = search_counts(data)
            rows.append((cell, table.name, data["transients"], searches, mean, most, data["seconds"]))
    return rows


def benchmark_rows(pairs, cache):
    """Transients a search of each table's own session and of its cold bisection, with their ratio and times."""
    rows = []
    for folder, cold in pairs:
        plan = json.loads((Path(folder) / "plan.json").read_text())
        data, cold_data = session_of(folder, cache), session_of(cold, cache)
        searches, mean, most = search_counts(data)
        _, cold_mean, cold_most = search_counts(cold_data)
        rows.append({"corner": plan["corner"], "cell": plan["cell"], "table": Path(folder).name, "searches": searches,
                     "mean": mean,
                     "worst": most, "cold_mean": cold_mean, "cold_worst": cold_most, "ratio": mean / cold_mean,
                     "transients": data["transients"], "seconds": data["seconds"],
                     "seconds_per_transient": data["seconds"] / data["transients"],
                     "cold_seconds": cold_data["seconds"]})
    return rows


def constraint_rows(build, corner):
    """For each constraint record file of the corner: criterion, table, checks, misses, the worst +-3 ps margins
    where they were bisected, and the worst off-grid error."""
    from .verify_constraint import Record, worst
    rows = []
    for path in sorted((Path(build) / "verify" / corner.name).glob("constraint_*/records.json")):
        records = [Record(**{key: value for key, value in entry.items() if key not in ("error_ps", "margin_ps")})
                   for entry in json.loads(path.read_text())]
        for key in sorted({(one.cell, one.arc, one.table) for one in records}):
            mine = [one for one in records if (one.cell, one.arc, one.table) == key]
            grid = [one for one in mine if one.row in ("fitted", "corner") and one.error_ps is not None]
            off = [one for one in mine if one.row == "off-grid"]
            rows.append({"criterion": path.parent.name.removeprefix("constraint_"), "cell": key[0], "arc": key[1],
                         "table": key[2],
                         "checks": len(mine), "misses": sum(not one.passed for one in mine),
                         "minus_margin": min((3.0 - one.error_ps for one in grid), default=None),
                         "plus_margin": min((3.0 + one.error_ps for one in grid), default=None),
                         "off_grid": worst(off) if off else None})
    return rows


def worst_by_table(comparisons):
    """verify's worst comparison of each table, from the records it wrote."""
    groups = {}
    for entry in comparisons:
        groups.setdefault((entry["cell"], entry["arc"], entry["table"]), []).append(Comparison(**entry))
    return [asdict(worst(groups[key])) for key in sorted(groups)]


def kit_median(signoff_report):
    figures = read_json(signoff_report, "signoff's report")["figures"]
    found = {name: value for name, value in figures.items() if name.startswith("kit_median_error_")}
    if not found:
        raise ReportError("signoff's report gives no kit median figure")
    return found


def write_report(corners, cells, build, cache, signoff_report, command, out):
    lines = ["# Characterisation report", "",
             f"Generated by `jotchar report` (jotchar/report.py) from the run `{command}` at commit {commit()} "
             f"on {datetime.date.today().isoformat()}, and from the signoff run on the same build.", ""]

    lines += ["## Sessions", "",
              "| corner | cell | session | transients | searches | transients a search (mean, worst) | wall time (s) | "
              "s a transient |", "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for cell, part, transients, searches, mean, most, seconds in sessions(build, cache, corner, cells):
            counts = f"{mean:.2f}, {most}" if searches else ""
            lines.append(f"| {corner.name} | {cell} | {part} | {transients} | {searches or ''} | {counts} | "
                         f"{seconds:.0f} | {seconds / transients:.2f} |")
    lines += ["", "Each session is one ngspice process with one thread, models loaded once. The wall time is the one "
              "measured when the session ran, beside the other sessions of its run."]

    benchmark = Path(build) / "benchmark.json"
    if benchmark.is_file():
        lines += ["", "## Search against cold bisection", "",
                  "The same table searched again in the same run, every entry a bisection of a 1.1 ns bracket around "
                  "the kit's value down to 0.25 ps (`jotchar benchmark`).", "",
                  "| corner | cell | table | transients a search (mean, worst) | cold bisection (mean, worst) | ratio |",
                  "|---|---|---|---|---|---|"]
        for row in read_json(benchmark, "the benchmark"):
            lines.append(f"| {row['corner']} | {row['cell']} | {row['table']} | {row['mean']:.2f}, {row['worst']} | "
                         f"{row['cold_mean']:.2f}, {row['cold_worst']} | {row['ratio']:.2f} |")

    lines += ["", "## Setup and hold against direct runs", "",
              "Each table's checks at its fitted entries and the corners of its searched grid (value less and plus "
              "3 ps), and at the off-grid points generated from its index (value less and plus b, the larger of 5% and 2 ps, then the "
              "direct boundary bisected to 0.5 ps). Margins to the +-3 ps bound are given where verify ran with "
              "--margins. Errors are the library less the direct boundary.", "",
              "| corner | criterion | cell | arc | table | checks | misses | worst margin at -3 ps | at +3 ps | "
              "worst off-grid error (ps) | bound (ps) | point (data, clock ns) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for row in constraint_rows(build, corner):
            off = row["off_grid"]
            minus = "" if row["minus_margin"] is None else f"{row['minus_margin']:.2f}"
            plus = "" if row["plus_margin"] is None else f"{row['plus_margin']:.2f}"
            off_text = ("| | |" if off is None or off.error_ps is None else
                        f"{off.error_ps:+.2f} | {off.bound_ps:.2f} | ({off.data_slew:g}, {off.clock_slew:g}) |")
            lines.append(f"| {corner.name} | {row['criterion']} | {row['cell']} | {row['arc']} | {row['table']} | {row['checks']} | "
                         f"{row['misses']} | {minus} | {plus} | {off_text}")

    lines += ["", "## Unseen points", "",
              "Worst error of each table over its fixed off-grid points, against a direct run of the kit netlist. "
              "The bound is 5% or 2 ps, whichever is larger.", "",
              "| corner | cell | arc | table | worst error (ps) | (%) | slew (ns) | load (pF) | passed |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        comparisons = read_json(Path(build) / "verify" / corner.name / "delay.json", f"verify results at {corner.name}")
        for entry in worst_by_table(comparisons):
            lines.append(f"| {corner.name} | {entry['cell']} | {entry['arc']} | {entry['table']} | {entry['error_ps']:+.2f} | "
                         f"{entry['error_pct']:+.2f} | {entry['slew']:g} | {entry['load']:g} | "
                         f"{'yes' if entry['passed'] else 'no'} |")

    lines += ["", "## Timed path", "",
              "ff1/CLK to ff2/D in tests/cases/paths.v, OpenSTA on the written library against ngspice on the kit netlist. "
              "The bound is 10%.", "",
              "| corner | edge | OpenSTA (ns) | ngspice (ns) | error (%) |", "|---|---|---|---|---|"]
    for corner in corners:
        for record in read_json(Path(build) / "verify" / corner.name / "paths.json", f"timed path at {corner.name}"):
            lines.append(f"| {corner.name} | {record['edge']} | {record['sta_ns']:.4f} | {record['spice_ns']:.4f} | "
                         f"{record['error_pct']:+.2f} |")

    lines += ["", "## Kit median", "", "Median error against the kit's own tables, as signoff reported it: delays and "
              "slews by its reference check (bound 25%, plain netlists), setup and hold by the goal of "
              "signoff/jotchar.toml (at most 25%).", "", "| figure | value (%) |", "|---|---|"]
    for name, value in sorted(kit_median(signoff_report).items()):
        lines.append(f"| {name} | {value:.2f} |")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return out
