import re
from pathlib import Path

from .corners import kit_root


class NetlistError(Exception):
    pass


def kit_netlist(kit="ihp-sg13g2"):
    path = kit_root(kit) / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise NetlistError(f"kit {kit} has no sg13g2_stdcell.spice at {path}")
    return path


def subcircuit(text, cell):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not found:
        raise NetlistError(f"no subcircuit {cell} in the kit netlist")
    return found[0]


def ports(text, cell):
    first = subcircuit(text, cell).split("\n", 1)[0]
    return first.split()[2:]


def copy_cell(cell, build, kit="ihp-sg13g2"):
    """The cell's subcircuit, copied from the kit netlist into build/netlists/."""
    source = kit_netlist(kit)
    body = subcircuit(source.read_text(), cell)
    target = Path(build) / "netlists" / f"{cell}.sp"
    target.parent.mkdir(parents=True, exist_ok=True)
    text = f"* {cell}, copied from {source}\n{body}"
    if not target.exists() or target.read_text() != text:
        target.write_text(text)
    return target


def cell_area(cell, kit="ihp-sg13g2"):
    """Width times height from the kit's LEF abstract, in square microns."""
    path = kit_root(kit) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    found = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M | re.S)
    if not found:
        raise NetlistError(f"no SIZE for {cell} in {path}")
    return float(found[1]) * float(found[2])
