import argparse
import statistics
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from .interpolate import lookup
from .plan import kit_cell

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")


class KitTablesError(Exception):
    pass


def text(value):
    return "" if value is None else str(value).strip('"')


def arrays(group):
    try:
        index_1 = [float(value) for value in text(group["index_1"][0]).split(",")]
        index_2 = [float(value) for value in text(group["index_2"][0]).split(",")]
        values = [[float(value) for value in text(row).split(",")] for row in group["values"]]
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise KitTablesError(f"table {group.group_name} cannot be read ({error})") from None
    return index_1, index_2, values


def timing_tables(cell):
    """Every table of a cell group by (pin, related pin, timing_type, when, table)."""
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (text(pin.args[0]), text(timing.get("related_pin")), text(timing.get("timing_type")),
                   text(timing.get("when")))
            # a pulse width table has one axis, and jotchar writes none
            if key[2] == "min_pulse_width":
                continue
            for group in timing.groups:
                if group.group_name in TABLES:
                    if key + (group.group_name,) in found:
                        raise KitTablesError(f"{' '.join(key)} holds two {group.group_name} tables")
                    found[key + (group.group_name,)] = arrays(group)
    return found


def compare(ours, kit):
    """Each table that both hold, with its errors against the kit at the kit's own index points: the median and the
    largest magnitude of the relative error (ours less the kit's, over the kit's), and the largest in ns."""
    rows = []
    for key in sorted(set(ours) & set(kit)):
        index_1, index_2, values = kit[key]
        relative, absolute = [], []
        for i1, one in enumerate(index_1):
            for i2, other in enumerate(index_2):
                mine = lookup(*ours[key], one, other)
                absolute.append(mine - values[i1][i2])
                if values[i1][i2] != 0:
                    relative.append(abs(mine - values[i1][i2]) / abs(values[i1][i2]))
        if not relative:
            raise KitTablesError(f"{' '.join(key)}: the kit's table is zero everywhere")
        rows.append((key, statistics.median(relative), max(relative), max(absolute, key=abs)))
    return rows


def markdown(rows):
    lines = ["| pin | related | timing_type | when | table | median error | largest error | largest (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for (pin, related, timing_type, when, table), median, largest, absolute in rows:
        lines.append(f"| {pin} | {related} | {timing_type} | {when} | {table} | {median:.1%} | {largest:.1%} | "
                     f"{absolute * 1e3:+.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jotchar.kit_tables",
                                     description="each table of a cell in a written library against the kit's own")
    parser.add_argument("library", help="a library that jotchar wrote")
    parser.add_argument("kit", help="the kit's Liberty file of the same corner")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        library = parse_liberty(Path(arguments.library).read_text())
        cells = [cell for cell in library.get_groups("cell") if text(cell.args[0]) == arguments.cell]
        if len(cells) != 1:
            raise KitTablesError(f"{arguments.library} holds {len(cells)} cells {arguments.cell}")
        ours = timing_tables(cells[0])
        kit = timing_tables(kit_cell(arguments.kit, arguments.cell))
        rows = compare(ours, kit)
        if not rows:
            raise KitTablesError(f"{arguments.cell}: no table of the library is in the kit's")
    except (OSError, KitTablesError, ValueError) as error:
        print(f"kit_tables: {error}", file=sys.stderr)
        return 1
    print(markdown(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
