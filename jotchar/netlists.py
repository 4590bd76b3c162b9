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


def definitions(text, cell):
    return re.findall(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)


def subcircuit(text, cell, where="the kit netlist"):
    found = definitions(text, cell)
    if not found:
        raise NetlistError(f"no subcircuit {cell} in {where}")
    return found[0]


def ports(text, cell, where="the kit netlist"):
    """The subcircuit's ports, with its header's continuation lines joined."""
    lines = subcircuit(text, cell, where).split("\n")
    header = lines[0].split()[2:]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        header += line[1:].split()
    return header


def other_netlist(path, cells, kit="ihp-sg13g2"):
    """Another transistor netlist of the cells (an extraction, or a faulted copy), as an absolute path, once it
    holds a subcircuit of each cell with the kit's ports in the kit's order."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"--netlist {path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"--netlist {path} cannot be read ({error})") from None
    kit_text = kit_netlist(kit).read_text()
    for cell in cells:
        # ngspice keeps the first of several definitions and only warns
        count = len(definitions(text, cell))
        if count > 1:
            raise NetlistError(f"--netlist {path} defines subcircuit {cell} {count} times")
        found = ports(text, cell, f"--netlist {path}")
        wanted = ports(kit_text, cell)
        if [port.upper() for port in found] != [port.upper() for port in wanted]:
            raise NetlistError(f"--netlist {path}: subcircuit {cell} has ports {' '.join(found)}, and the kit's has "
                               f"{' '.join(wanted)}")
    return path.resolve()


def copy_cell(cell, build, kit="ihp-sg13g2"):
    """The cell's subcircuit, copied from the kit netlist into build/netlists/."""
    source = kit_netlist(kit)
    body = subcircuit(source.read_text(), cell)
    target = Path(build) / "netlists" / f"{cell}.sp"
    text = f"* {cell}, copied from {source}\n{body}"
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        if not target.exists() or target.read_text() != text:
            target.write_text(text)
    except OSError as error:
        raise NetlistError(f"the netlist copy {target} cannot be written ({error.strerror or error})") from None
    return target


def cell_area(cell, kit="ihp-sg13g2"):
    """Width times height from the kit's LEF abstract, in square microns."""
    path = kit_root(kit) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    found = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M | re.S)
    if not found:
        raise NetlistError(f"no SIZE for {cell} in {path}")
    return float(found[1]) * float(found[2])
