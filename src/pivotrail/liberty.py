"""Liberty libraries of characterised cells, written through liberty-parser's data model."""

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from .characterise import (DELAY_PCT, OUTPUTS, PINS, SLEW_LOWER_PCT, SLEW_UPPER_PCT, CharacteriseError, Grid,
                           Table)

DELAY_TEMPLATE = "delay_template_5x5"
ENERGY_TEMPLATE = "energy_template_5x5"


def number(value):
    return f"{value:.6g}"


def row(values):
    return EscapedString(", ".join(number(value) for value in values))


def group(kind, args=(), attributes=(), groups=()):
    return Group(kind, list(args), [Attribute(name, value) for name, value in attributes], list(groups))


def index(grid):
    return [("index_1", [row(grid.slews)]), ("index_2", [row(grid.loads)])]


def table(kind, template, values, grid):
    return group(kind, [template], [*index(grid), ("values", [row(line) for line in values])])


def header(corner, grid, cells):
    """The library group with its units, thresholds, conditions and templates."""
    conditions = f"{corner.name}_{corner.vdd:.2f}V_{corner.temp:g}C".replace(".", "p")
    thresholds = []
    for edge in ("rise", "fall"):
        thresholds += [
            (f"input_threshold_pct_{edge}", number(DELAY_PCT)),
            (f"output_threshold_pct_{edge}", number(DELAY_PCT)),
            (f"slew_lower_threshold_pct_{edge}", number(SLEW_LOWER_PCT)),
            (f"slew_upper_threshold_pct_{edge}", number(SLEW_UPPER_PCT)),
        ]
    attributes = [
        ("technology", ["cmos"]),
        ("delay_model", "table_lookup"),
        ("time_unit", EscapedString("1ns")),
        ("voltage_unit", EscapedString("1V")),
        ("current_unit", EscapedString("1mA")),
        ("pulling_resistance_unit", EscapedString("1kohm")),
        ("leakage_power_unit", EscapedString("1nW")),
        ("capacitive_load_unit", ["1", "pf"]),
        *thresholds,
        ("slew_derate_from_library", number(1)),
        ("nom_process", number(1)),
        ("nom_voltage", number(corner.vdd)),
        ("nom_temperature", number(corner.temp)),
        ("default_operating_conditions", conditions),
        ("voltage_map", ["VDD", number(corner.vdd)]),
        ("voltage_map", ["VSS", number(0)]),
        ("default_cell_leakage_power", number(0)),
        ("default_fanout_load", number(1)),
        ("default_inout_pin_cap", number(0)),
        ("default_input_pin_cap", number(0)),
        ("default_output_pin_cap", number(0)),
        ("default_leakage_power_density", number(0)),
        ("default_max_transition", number(grid.slews[-1])),
    ]
    groups = [
        group("operating_conditions", [conditions], [
            ("process", number(1)),
            ("voltage", number(corner.vdd)),
            ("temperature", number(corner.temp)),
            ("tree_type", "balanced_tree"),
        ]),
        group("lu_table_template", [DELAY_TEMPLATE], [
            ("variable_1", "input_net_transition"),
            ("variable_2", "total_output_net_capacitance"),
            *index(grid),
        ]),
        group("power_lut_template", [ENERGY_TEMPLATE], [
            ("variable_1", "input_transition_time"),
            ("variable_2", "total_output_net_capacitance"),
            *index(grid),
        ]),
        *cells,
    ]
    return group("library", [corner.library], attributes, groups)


def supplies():
    return [("related_power_pin", "VDD"), ("related_ground_pin", "VSS")]


def cell_group(result, grid):
    edges = {1: ("cell_rise", "rise_transition", "rise_power"), 0: ("cell_fall", "fall_transition", "fall_power")}
    pins = []
    for pin in PINS:
        pins.append(group("pin", [pin], [
            ("direction", "input"),
            ("capacitance", number(result.capacitance[pin])),
            *supplies(),
        ]))
    for pin in OUTPUTS:
        timing, power = [], []
        for found in (found for found in result.arcs if found.arc.pin == pin):
            arc = found.arc
            delay, transition, energy = edges[arc.edge]
            timing.append(group("timing", [], [
                ("related_pin", EscapedString(arc.related)),
                ("timing_sense", "positive_unate"),
                ("timing_type", "combinational"),
                ("when", EscapedString(arc.when)),
            ], [
                table(delay, DELAY_TEMPLATE, found.delay.values, grid),
                table(transition, DELAY_TEMPLATE, found.transition.values, grid),
            ]))
            power.append(group("internal_power", [], [
                ("related_pin", EscapedString(arc.related)),
                ("when", EscapedString(arc.when)),
                ("related_pg_pin", "VDD"),
            ], [table(energy, ENERGY_TEMPLATE, found.energy.values, grid)]))
        pins.append(group("pin", [pin], [
            ("direction", "output"),
            ("function", EscapedString(result.gate.functions[pin])),
            ("max_capacitance", number(grid.loads[-1])),
            *supplies(),
        ], timing + power))

    leakage = [group("leakage_power", [], [("when", EscapedString(when)), ("value", number(value)),
                                           ("related_pg_pin", "VDD")]) for when, value in result.leakage]
    return group("cell", [result.gate.name], [
        ("area", number(result.area)),
        ("cell_leakage_power", number(sum(value for _, value in result.leakage) / len(result.leakage))),
    ], [
        group("pg_pin", ["VDD"], [("pg_type", "primary_power"), ("voltage_name", "VDD")]),
        group("pg_pin", ["VSS"], [("pg_type", "primary_ground"), ("voltage_name", "VSS")]),
        *leakage,
        *pins,
    ])


def library_text(results, corner, command, grid=None):
    """The whole library file, whose first line names the command that wrote it."""
    grid = grid or Grid()
    if not results:
        raise CharacteriseError("no cell to write")
    whole = header(corner, grid, [cell_group(result, grid) for result in results])
    return f"/* Generated by `{command}`, do not edit by hand. */\n{whole}\n"


# reading back

def read(path):
    """The library group of a Liberty file."""
    return parse_liberty(open(path).read())


def text_of(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def numbers(value):
    rows = value if isinstance(value, list) else [value]
    return [float(word) for line in rows for word in text_of(line).replace(",", " ").split()]


def tables(library, cell, kind):
    """[(output pin, related pin, when, Table)] of one kind of table (cell_rise, fall_power, ...)."""
    templates = {found.args[0]: found for key in ("lu_table_template", "power_lut_template")
                 for found in library.get_groups(key)}
    cells = [found for found in library.get_groups("cell") if found.args[0] == cell]
    if len(cells) != 1:
        raise CharacteriseError(f"the library holds {len(cells)} cells named {cell}")
    found = []
    for pin in cells[0].get_groups("pin"):
        for owner in pin.get_groups("timing") + pin.get_groups("internal_power"):
            for values in owner.get_groups(kind):
                template = templates.get(str(values.args[0]))
                if template is None:
                    raise CharacteriseError(f"{cell}: no template {values.args[0]}")
                slews = numbers(values.get("index_1") or template.get("index_1"))
                loads = numbers(values.get("index_2") or template.get("index_2"))
                flat = numbers(values.get("values"))
                if len(flat) != len(slews) * len(loads):
                    raise CharacteriseError(f"{cell} {pin.args[0]}: {len(flat)} values "
                                            f"for {len(slews)} by {len(loads)}")
                grid = Grid(tuple(slews), tuple(loads))
                rows = [flat[at * len(loads):(at + 1) * len(loads)] for at in range(len(slews))]
                found.append((str(pin.args[0]), text_of(owner.get("related_pin")),
                              text_of(owner.get("when", "1")), Table(grid, rows)))
    return found
