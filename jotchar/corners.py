import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

PROCESSES = {"typ": "tt", "slow": "ss", "fast": "ff"}  # the kit's Liberty words and its model sections
# The shipped corners reach 1.65 V (fast, -40 C); below 0.9 V, three quarters of the nominal 1.2 V, no run of
# ours has been made, and the lowest verified one is 0.972 V. Temperatures span the shipped corners.
VDD_RANGE = (0.9, 1.65)
TEMP_RANGE = (-40.0, 125.0)
RANGE_REASON = ("the shipped corners span 1.08 V to 1.65 V and -40 C to 125 C; new supplies may go down to 0.9 V, "
                "three quarters of the nominal 1.2 V")
LIBRARY_NAME = re.compile(r"^(?P<kit>\w+?)_(?P<label>typ|slow|fast)_(?P<vdd>\d+p\d+)V_(?P<temp>m?\d+)C$")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    process: str  # tt, ss or ff, as in cornerMOSlv.lib's sections mos_tt and so on
    vdd: float
    temp: float
    shipped: Path | None = None  # the kit Liberty file when the point is shipped

    @property
    def label(self):
        return {value: key for key, value in PROCESSES.items()}[self.process]

    @property
    def name(self):
        return f"{self.label}_{volts_text(self.vdd)}V_{temp_text(self.temp)}C"

    @property
    def signoff_name(self):
        return f"{self.process}_{volts_text(self.vdd).lower()}v_{temp_text(self.temp).lower()}c"

    @property
    def library_name(self):
        return f"jotchar_{self.name}"


def volts_text(vdd):
    text = f"{vdd:.3f}".rstrip("0")
    whole, fraction = text.split(".")
    return f"{whole}p{fraction.ljust(2, '0')}"


def temp_text(temp):
    if temp != int(temp):
        raise CornerError(f"temperature {temp} C is not a whole number of degrees")
    return f"m{-int(temp)}" if temp < 0 else f"{int(temp)}"


def kit_root(kit="ihp-sg13g2"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise CornerError(f"no kit named {kit} under {root}")
    return folder


def liberty_folder(kit="ihp-sg13g2"):
    folder = kit_root(kit) / "libs.ref" / "sg13g2_stdcell" / "lib"
    if not folder.is_dir():
        raise CornerError(f"kit {kit} has no sg13g2_stdcell Liberty folder at {folder}")
    return folder


def header_text(path):
    """The library group of a Liberty file up to its first cell, closed again."""
    text = Path(path).read_text()
    start = re.search(r"^\s*library\s*\(", text, re.M)
    if not start:
        raise CornerError(f"{path}: no library group")
    cell = re.search(r"^\s*cell\s*\(", text[start.start():], re.M)
    body = text[start.start():start.start() + cell.start()] if cell else text[start.start():].rstrip().rstrip("}")
    return body.rstrip() + "\n}\n"


def read_header(path):
    """The library group of a Liberty file without its cells, kept once parsed by the file's size and time; no
    caller changes it."""
    try:
        status = Path(path).stat()
    except OSError:
        return parsed_header(str(path), None, None)
    return parsed_header(str(path), status.st_size, status.st_mtime_ns)


@functools.lru_cache(maxsize=64)
def parsed_header(path, size, time):
    try:
        return parse_liberty(header_text(path))
    except CornerError:
        raise
    except Exception as error:
        raise CornerError(f"{path}: the library header cannot be parsed ({type(error).__name__}: {error})") from None


def corner_from_header(path):
    library = read_header(path)
    name = str(library.args[0]).strip('"') if library.args else ""
    match = LIBRARY_NAME.match(name)
    if not match:
        raise CornerError(f"{path}: library name {name!r} does not give a process, supply and temperature")
    values = {}
    for key in ("nom_voltage", "nom_temperature"):
        value = library.get(key)
        try:
            values[key] = float(value)
        except (TypeError, ValueError):
            raise CornerError(f"{path}: {key} is missing or not a number ({value!r})") from None
    named_vdd = float(match["vdd"].replace("p", "."))
    named_temp = -float(match["temp"][1:]) if match["temp"].startswith("m") else float(match["temp"])
    if abs(named_vdd - values["nom_voltage"]) > 1e-9 or named_temp != values["nom_temperature"]:
        raise CornerError(f"{path}: library name {name} disagrees with nom_voltage {values['nom_voltage']} "
                          f"and nom_temperature {values['nom_temperature']}")
    return Corner(PROCESSES[match["label"]], values["nom_voltage"], values["nom_temperature"], Path(path))


def shipped_corners(kit="ihp-sg13g2"):
    files = sorted(liberty_folder(kit).glob("sg13g2_stdcell_*.lib"))
    if not files:
        raise CornerError(f"kit {kit} ships no sg13g2_stdcell Liberty files")
    return [corner_from_header(path) for path in files]


def check_point(vdd, temp):
    """A new corner's supply and temperature, refused outside the stated ranges before anything is planned."""
    try:
        vdd, temp = float(vdd), float(temp)
    except (TypeError, ValueError):
        raise CornerError(f"--vdd {vdd!r} and --temp {temp!r} must be numbers") from None
    if not math.isfinite(vdd) or not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise CornerError(f"--vdd {vdd:g} V is outside {VDD_RANGE[0]:g} V to {VDD_RANGE[1]:g} V ({RANGE_REASON})")
    if abs(vdd * 1000 - round(vdd * 1000)) > 1e-6:
        raise CornerError(f"--vdd {vdd:g} V has more than three decimals, and a corner's name carries millivolts")
    if not math.isfinite(temp) or not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise CornerError(f"--temp {temp:g} C is outside {TEMP_RANGE[0]:g} C to {TEMP_RANGE[1]:g} C ({RANGE_REASON})")
    if temp != int(temp):
        raise CornerError(f"--temp {temp:g} C is not a whole number of degrees")
    return vdd, temp


def process_of(word):
    """The model section of a process word: tt, ss or ff, or the Liberty words typ, slow and fast."""
    word = str(word).lower()
    if word in PROCESSES.values():
        return word
    if word in PROCESSES:
        return PROCESSES[word]
    raise CornerError(f"process {word!r} is none of {', '.join(sorted(PROCESSES.values()))} or "
                      f"{', '.join(PROCESSES)}")


def find_corner(name=None, process=None, vdd=None, temp=None, kit="ihp-sg13g2"):
    """A corner by either of its names (typ_1p20V_25C or tt_1p20v_25c), shipped or new, or a new point."""
    shipped = shipped_corners(kit)
    if name:
        for corner in shipped:
            if name in (corner.name, corner.signoff_name):
                return corner
        new = re.match(r"^(typ|slow|fast|tt|ss|ff)_(\d+p\d+)v_(m?\d+)c$", name, re.I)
        if not new:
            known = ", ".join(corner.name for corner in shipped)
            raise CornerError(f"no corner named {name}; shipped: {known}; a new one is named as typ_0p972V_85C or "
                              "tt_0p972v_85c, or given as --process --vdd --temp")
        word, volts, degrees = (group.lower() for group in new.groups())
        process = word
        vdd = float(volts.replace("p", "."))
        temp = -float(degrees[1:]) if degrees.startswith("m") else float(degrees)
        temp += 0.0  # m0 is 0 C, not -0 C
    if process is None or vdd is None or temp is None:
        raise CornerError("a corner needs a name, or --process (tt, ss, ff or typ, slow, fast), --vdd and --temp")
    process = process_of(process)
    for corner in shipped:
        if (corner.process, corner.vdd, corner.temp) == (process, vdd, temp):
            return corner
    vdd, temp = check_point(vdd, temp)
    return Corner(process, vdd, temp)


def nearest_shipped(corner, kit="ihp-sg13g2"):
    """The shipped corner whose header a new corner copies: same process, nearest supply, then temperature."""
    shipped = [one for one in shipped_corners(kit) if one.process == corner.process] or shipped_corners(kit)
    return min(shipped, key=lambda one: (abs(one.vdd - corner.vdd), abs(one.temp - corner.temp)))


def corner_table(corners):
    rows = [("name", "signoff name", "process", "vdd (V)", "temp (C)", "shipped")]
    rows += [(one.name, one.signoff_name, one.process, f"{one.vdd:g}", f"{one.temp:g}", "yes" if one.shipped else "no")
             for one in corners]
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)
