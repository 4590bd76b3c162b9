from dataclasses import dataclass, field

from liberty.types import Attribute, EscapedString, Group

# Kit header attributes that describe the kit's own release or its wire loads, not units or thresholds
DROPPED_ATTRIBUTES = {"comment", "date", "revision", "default_operating_conditions", "default_wire_load",
                      "default_wire_load_selection", "default_wire_load_area", "default_wire_load_capacitance",
                      "default_wire_load_mode", "default_wire_load_resistance", "nom_process", "nom_temperature",
                      "nom_voltage"}
# liberty-parser writes unquoted names such as 50k back as 50.0k, which OpenSTA warns about
DROPPED_GROUPS = {"operating_conditions", "wire_load", "wire_load_selection"}
QUOTED_ATTRIBUTES = {"internal_node"}  # strings that Liberty quotes even when they are a bare name
STORAGE_ATTRIBUTES = {"ff": ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"),
                      "latch": ("enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2")}


@dataclass
class Table:
    template: str
    index_1: list
    index_2: list
    values: list  # rows belong to index_1
    base: str = None  # the kit template a derived template copies its variables from


@dataclass
class Arc:
    related_pin: str
    timing_type: str | None  # None leaves Liberty's default, combinational
    timing_sense: str | None  # None for constraint arcs
    tables: dict  # cell_rise, rise_transition, cell_fall, fall_transition, or rise_constraint, fall_constraint
    when: str = None  # the state in which the arc holds, a Liberty function
    sdf_cond: str = None  # the same state in SDF's syntax, for tools that annotate


@dataclass
class Pin:
    name: str
    direction: str
    attributes: dict = field(default_factory=dict)  # function, clock, capacitance and the like, in order
    arcs: list = field(default_factory=list)


@dataclass
class CellView:
    name: str
    area: float
    storage: str  # ff, latch or statetable
    group: dict  # state and the storage group's attributes, or a statetable's inputs, state and rows
    pins: list
    clock_gating: str = None  # clock_gating_integrated_cell


def number(value):
    return float(f"{value:.6g}")


def quoted(items):
    return EscapedString(", ".join(f"{number(value):g}" for value in items))


def table_group(kind, table):
    return Group(kind, args=[table.template], attributes=[
        Attribute("index_1", [quoted(table.index_1)]),
        Attribute("index_2", [quoted(table.index_2)]),
        Attribute("values", [quoted(row) for row in table.values])])


def attribute_value(value, quoted=False):
    if quoted:
        return EscapedString(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return number(value)
    if isinstance(value, str) and not value.replace("_", "").isalnum():
        return EscapedString(value)
    return value


def pin_group(pin):
    attributes = [Attribute("direction", pin.direction)]
    attributes += [Attribute(key, attribute_value(value, key in QUOTED_ATTRIBUTES)) for key, value in pin.attributes.items()]
    # internal pins are nodes inside the cell and have no supply pins
    if pin.direction != "internal":
        attributes += [Attribute("related_power_pin", "VDD"), Attribute("related_ground_pin", "VSS")]
    groups = []
    for arc in pin.arcs:
        attributes_of_arc = [Attribute("related_pin", EscapedString(arc.related_pin))]
        if arc.timing_type:
            attributes_of_arc.append(Attribute("timing_type", arc.timing_type))
        if arc.timing_sense:
            attributes_of_arc.append(Attribute("timing_sense", arc.timing_sense))
        if arc.when:
            attributes_of_arc.append(Attribute("when", EscapedString(arc.when)))
        if arc.sdf_cond:
            attributes_of_arc.append(Attribute("sdf_cond", EscapedString(arc.sdf_cond)))
        timing = Group("timing", attributes=attributes_of_arc)
        timing.groups = [table_group(kind, table) for kind, table in arc.tables.items()]
        groups.append(timing)
    return Group("pin", args=[pin.name], attributes=attributes, groups=groups)


def statetable_group(group):
    """The statetable with its rows in one string, separated by commas."""
    rows = ", ".join(" ".join(str(row).split()) for row in group["table"])
    return Group("statetable", args=[EscapedString(" ".join(group["inputs"])), EscapedString(" ".join(group["state"]))],
                 attributes=[Attribute("table", EscapedString(rows))])


def cell_group(cell):
    attributes = [Attribute("area", number(cell.area))]
    if cell.clock_gating:
        attributes.append(Attribute("clock_gating_integrated_cell", EscapedString(cell.clock_gating)))
    groups = [Group("pg_pin", args=["VDD"], attributes=[Attribute("pg_type", "primary_power"), Attribute("voltage_name", "VDD")]),
              Group("pg_pin", args=["VSS"], attributes=[Attribute("pg_type", "primary_ground"), Attribute("voltage_name", "VSS")])]
    if cell.storage == "statetable":
        groups.append(statetable_group(cell.group))
    elif cell.group:
        keys = STORAGE_ATTRIBUTES[cell.storage]
        groups.append(Group(cell.storage, args=cell.group["state"],
                            attributes=[Attribute(key, EscapedString(cell.group[key])) for key in keys if key in cell.group]))
    groups += [pin_group(pin) for pin in cell.pins]
    return Group("cell", args=[cell.name], attributes=attributes, groups=groups)


def derived_templates(header, cells):
    """A template of the right name and size for every table whose index differs from its kit template."""
    kit = {str(group.args[0]).strip('"'): group for group in header.groups if group.group_name == "lu_table_template"}
    made = {}
    for cell in cells:
        for pin in cell.pins:
            for arc in pin.arcs:
                for table in arc.tables.values():
                    if table.template in kit or table.template in made:
                        continue
                    if table.base not in kit:
                        raise ValueError(f"table template {table.template} is derived from {table.base}, which the kit header lacks")
                    variables = [attribute for attribute in kit[table.base].attributes if attribute.name.startswith("variable_")]
                    made[table.template] = Group("lu_table_template", args=[table.template], attributes=variables + [
                        Attribute("index_1", [quoted(table.index_1)]), Attribute("index_2", [quoted(table.index_2)])])
    return list(made.values())


def library_group(header, name, corner, cells, comment):
    """A library with the kit header's units, thresholds and templates, at the corner's conditions."""
    attributes = [Attribute("comment", EscapedString(comment))]
    attributes += [attribute for attribute in header.attributes if attribute.name not in DROPPED_ATTRIBUTES]
    attributes += [Attribute("nom_process", 1), Attribute("nom_temperature", number(corner.temp)),
                   Attribute("nom_voltage", number(corner.vdd)),
                   Attribute("default_operating_conditions", name),
                   Attribute("voltage_map", ["VDD", number(corner.vdd)]),
                   Attribute("voltage_map", ["VSS", 0])]
    conditions = Group("operating_conditions", args=[name], attributes=[
        Attribute("process", 1), Attribute("temperature", number(corner.temp)), Attribute("voltage", number(corner.vdd))])
    groups = [conditions] + [group for group in header.groups if group.group_name not in DROPPED_GROUPS]
    groups += derived_templates(header, cells)
    groups += [cell_group(cell) for cell in cells]
    return Group("library", args=[name], attributes=attributes, groups=groups)


def write_library(path, header, name, corner, cells, comment):
    text = str(library_group(header, name, corner, cells, comment)) + "\n"
    with open(path, "w") as handle:
        handle.write(text)
    return text
