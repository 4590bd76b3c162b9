import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .netlists import kit_netlist
from .ngspice import run_deck
from .plan import spiceinit
from .templates import environment

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "paths.tcl"
DESIGN = ROOT / "tests" / "cases" / "paths.v"
EDGES = ("rise", "fall")
CELLS = ("sg13g2_dfrbp_1",)  # every cell of the timed design
PATH_BOUND_PCT = 10
STA_SECONDS = 300

# STIMULUS TIMING
PERIOD = 4e-9
FIRST_EDGE = 2e-9  # 50% of the first rising clock edge
RELEASE = 0.5e-9  # reset released before the first edge
DATA_RISE = 3e-9  # captured at the second edge
DATA_FALL = 7e-9  # captured at the third edge

PATH_LINE = re.compile(r"PATH edge=(\w+) arrival_ns=(\S+)")


class PathError(Exception):
    pass


@dataclass
class PathRecord:
    corner: str
    edge: str
    sta_ns: float
    spice_ns: float

    @property
    def error_pct(self):
        return 100 * (self.sta_ns - self.spice_ns) / self.spice_ns


def parse_sta(text):
    """Arrival at ff2/D in ns for each edge; every other line is an error."""
    arrivals = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = PATH_LINE.fullmatch(line.strip())
        if not found:
            raise PathError(f"unexpected STA output line: {line!r}")
        edge, number = found.groups()
        if edge not in EDGES:
            raise PathError(f"unknown edge in STA line: {line!r}")
        if edge in arrivals:
            raise PathError(f"STA reported the {edge} edge twice")
        try:
            value = float(number)
        except ValueError:
            raise PathError(f"STA arrival is not a number: {line!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise PathError(f"STA arrival is not a positive time: {line!r}")
        arrivals[edge] = value
    missing = [edge for edge in EDGES if edge not in arrivals]
    if missing:
        raise PathError(f"STA output has no line for the {' and '.join(missing)} edge")
    return arrivals


def sta_command(library, slew_ns):
    binary = shutil.which("sta")
    if not binary:
        raise PathError("OpenSTA (sta) is not on PATH")
    for path in (Path(library), SCRIPT, DESIGN):
        if not path.is_file():
            raise PathError(f"missing file {path}")
    settings = {"PATHS_LIBERTY": str(Path(library).resolve()), "PATHS_VERILOG": str(DESIGN),
                   "PATHS_SLEW_NS": f"{slew_ns:g}"}
    return [binary, "-no_init", "-no_splash", "-exit", str(SCRIPT)], settings


def run_sta(library, slew_ns, folder):
    command, settings = sta_command(library, slew_ns)
    try:
        done = subprocess.run(command, env=dict(os.environ, **settings), capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise PathError(f"STA did not finish in {STA_SECONDS} s") from None
    output = done.stdout + done.stderr
    (Path(folder) / "sta.log").write_text(output)
    if done.returncode != 0:
        raise PathError(f"STA exited with status {done.returncode}: {output.strip()[-500:]}")
    return parse_sta(output)


def render_deck(corner, folder, slew_ns, netlist=None):
    slew = slew_ns * 1e-9
    ramp = slew / 0.6
    deck = environment().get_template("paths.sp").render(
        corner=corner.name, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        half=f"{corner.vdd / 2:g}", netlist=netlist or kit_netlist(), ramp=ramp, period=PERIOD,
        clock_delay=FIRST_EDGE - ramp / 2, clock_high=PERIOD / 2 - ramp, release=RELEASE,
        data_rise=DATA_RISE, data_fall=DATA_FALL, window=PERIOD / 2, stop=FIRST_EDGE + 2.5 * PERIOD)
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(spiceinit(), folder / ".spiceinit")


def check_paths(corner, folder, library, slew_ns=0.1, netlist=None):
    """STA arrival and SPICE delay from the clock to ff2/D, one record per edge; folder holds the runs, and netlist
    replaces the kit's in ngspice."""
    # Longer clock ramps would overlap the reset release.
    if not 0 < slew_ns / 0.6 <= PERIOD * 1e9 / 4:
        raise PathError(f"clock slew {slew_ns} ns does not fit the {PERIOD * 1e9:g} ns stimulus period")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    arrivals = run_sta(library, slew_ns, folder)

    render_deck(corner, folder, slew_ns, netlist)
    session = run_deck(folder, deck="deck.sp", expected=[["paths", edge, 0, 0] for edge in EDGES])
    delays = {result.table: result.value * 1e9 for result in session.results}
    for edge, value in delays.items():
        if value <= 0:
            raise PathError(f"SPICE {edge} delay is not positive: {value} ns")

    return [PathRecord(corner.name, edge, arrivals[edge], delays[edge]) for edge in EDGES]


def require_bound(records, bound=PATH_BOUND_PCT):
    """Raise naming every edge whose STA arrival is off the SPICE delay by more than the bound."""
    if {record.edge for record in records} != set(EDGES):
        raise PathError(f"expected one record for each of {EDGES}")
    misses = [record for record in records if not abs(record.error_pct) <= bound]
    if misses:
        text = "; ".join(f"{record.corner} {record.edge}: STA {record.sta_ns:.4f} ns, SPICE {record.spice_ns:.4f} ns, "
                         f"error {record.error_pct:+.2f}%" for record in misses)
        raise PathError(f"path error beyond {bound}%: {text}")
    return records
