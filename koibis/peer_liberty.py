"""The CharLib peer's written Liberty."""

from __future__ import annotations

import argparse
import json
import math
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, pin_caps
from .liberty import Attribute, Group, LibertyError, parse_liberty, read_number
from .model import COLUMNS, Corner

GENERATOR = "koibis/peer_liberty.py from CharLib 1.0.0 runs by `make study`"

# The four tables of CharLib's combinational arc, in the order they are written
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# The arc is positive unate, so a rise table's input_net_transition is that of a rising input.
TABLE_EDGE = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
TEMPLATE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

# Decimals of a written index and capacitance, enough that 0.125 x 0.8 and 0.625 x 0.8 come out as 0.1 and 0.5
DIGITS = 6

SUPPLY_PORTS = ("iovdd", "iovss", "vdd", "vss")
PIN_RAILS = {"c2p": ("vdd", "vss"), "c2p_en": ("vdd", "vss"), "p2c": ("vdd", "vss"), "pad": ("iovdd", "iovss")}
PIN_DIRECTIONS = {"c2p": "input", "c2p_en": "input", "p2c": "output", "pad": "inout"}

# The wrapper's pins in CharLib's upper case, and the kit pins they stand for
WRAPPER_PINS = {"A": "c2p", "Y": "pad"}

NOT_CHARACTERISED = {
    "p2c": "The pad to p2c arc is not characterised: the CharLib wrapper leaves p2c open.",
    "pad": "The c2p_en to pad arcs (three_state_enable and three_state_disable) are not characterised: the "
           "CharLib wrapper ties c2p_en high.",
}


@dataclass(frozen=True)
class HeaderChoices:
    voltage_map: bool  # voltage_map of vdd, iovdd, vss and iovss in the header
    pg_pin: bool  # pg_pin groups in each cell, and related_power_pin and related_ground_pin on its pins
    pad_cell: bool  # pad_cell : true on each cell
    is_pad: bool  # is_pad : true on the pad pin
    area: bool  # the MACRO's SIZE from the kit's io LEF
    nom_process: float  # Liberty's process factor, 1 at every corner as in the kit's io Liberty


# Write the supplies as the kit's io Liberty does. Without pg_pin, signoff takes iovss for a signal port that the
# Liberty lacks, and runs none of the cell's arcs.
HEADER = HeaderChoices(voltage_map=True, pg_pin=True, pad_cell=True, is_pad=True, area=True, nom_process=1.0)


# Rescale index_1 between CharLib's ramp and the written slew thresholds

def slew_factor(corner: Corner, edge: str) -> float:
    """The share of CharLib's 0-100 % input ramp that lies between the written slew thresholds of an edge."""
    lower = getattr(corner, f"slew_lower_threshold_pct_{edge}")
    upper = getattr(corner, f"slew_upper_threshold_pct_{edge}")
    if not 0 <= lower < upper <= 100:
        raise LibertyError(f"{corner.liberty}: slew thresholds {lower:g} % and {upper:g} % of the {edge} edge "
                           "do not lie in order within 0 to 100 %")
    return (upper - lower) / 100


def to_written(ramp, factor: float) -> tuple[float, ...]:
    """CharLib's ramp times (ns) as transitions between the written slew thresholds (ns)."""
    return tuple(round(value * factor, DIGITS) for value in ramp)


def to_ramp(written, factor: float) -> tuple[float, ...]:
    """Transitions between the written slew thresholds (ns) as CharLib's 0-100 % ramp times (ns)."""
    return tuple(round(value / factor, DIGITS) for value in written)


# Read Liberty's group syntax

# Read the raw CharLib library

@dataclass
class Table:
    name: str
    index_1: tuple[float, ...]  # input_net_transition, ns
    index_2: tuple[float, ...]  # total_output_net_capacitance, pF
    values: tuple[tuple[str, ...], ...]  # ns, one row per index_1 point, as CharLib wrote them


@dataclass
class RawCell:
    name: str
    line: int
    input_pin: str
    output_pin: str
    tables: dict[str, Table]  # CharLib's ramp in index_1


def _numbers(item: Attribute, group: Group) -> tuple[float, ...]:
    if len(item.values) != 1:
        raise LibertyError(f"{group.where(item.line)}: {item.name} holds {len(item.values)} strings, not one")
    words = [word.strip() for word in item.values[0].split(",")]
    values = tuple(read_number(word, item.name, group.path, item.lines[0]) for word in words)
    if any(second <= first for first, second in zip(values, values[1:])):
        raise LibertyError(f"{group.where(item.line)}: {item.name} is not strictly ascending")
    return values


def read_table(group: Group, templates: dict[str, Group]) -> Table:
    """One timing table, its values checked against its index sizes."""
    if group.name not in templates:
        raise LibertyError(f"{group.where()}: {group.kind} names the template {group.name!r}, which the library "
                           "does not hold")
    check_template(templates[group.name])
    index_1 = _numbers(group.attribute("index_1", complex=True), group)
    index_2 = _numbers(group.attribute("index_2", complex=True), group)

    # Check the values against the index sizes
    item = group.attribute("values", complex=True)
    rows = tuple(tuple(word.strip() for word in row.split(",")) for row in item.values)
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        shape = " and ".join(sorted({str(len(row)) for row in rows}))
        raise LibertyError(f"{group.where(item.line)}: {group.kind} holds {len(rows)} rows of {shape} values for "
                           f"{len(index_1)} x {len(index_2)} index points")
    for row, line in zip(rows, item.lines):
        for word in row:
            read_number(word, "values", group.path, line)
    return Table(group.kind, index_1, index_2, rows)


def check_template(template: Group) -> None:
    """A delay template's variables and index points, which every table of it must match."""
    variables = tuple(template.simple(f"variable_{number}") for number in (1, 2))
    if variables != TEMPLATE_VARIABLES:
        raise LibertyError(f"{template.where()}: template {template.name} has the variables {variables}, not "
                           f"{TEMPLATE_VARIABLES}")
    for name in ("index_1", "index_2"):
        _numbers(template.attribute(name, complex=True), template)


def read_cell(group: Group, pin_map: dict[str, str], templates: dict[str, Group]) -> RawCell:
    """A wrapper cell: one input pin, one output pin whose function is that input, and its four tables."""
    pins = {pin.name: pin for pin in group.children("pin")}
    unknown = sorted(set(pins) - set(pin_map))
    missing = sorted(set(pin_map) - set(pins))
    if unknown or missing:
        raise LibertyError(f"{group.where()}: cell {group.name} has the pins {sorted(pins)}, where the map names "
                           f"{sorted(pin_map)}")
    inputs = [name for name, pin in pins.items() if pin.simple("direction") == "input"]
    outputs = [name for name, pin in pins.items() if pin.simple("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise LibertyError(f"{group.where()}: cell {group.name} has {len(inputs)} input and {len(outputs)} output "
                           "pins, not one of each")
    output = pins[outputs[0]]

    # Check the function and the arc
    if output.simple("function").strip() != inputs[0]:
        raise LibertyError(f"{output.where(output.attribute('function').line)}: pin {output.name} of "
                           f"{group.name} has the function {output.simple('function')!r}, not the buffer "
                           f"{inputs[0]!r}")
    timings = output.children("timing")
    if len(timings) != 1:
        raise LibertyError(f"{output.where()}: pin {output.name} of {group.name} holds {len(timings)} timing "
                           "groups, not one")
    timing = timings[0]
    if timing.simple("related_pin") != inputs[0]:
        raise LibertyError(f"{timing.where()}: the timing group of {group.name} is related to "
                           f"{timing.simple('related_pin')!r}, not {inputs[0]!r}")
    unknown = sorted({table.kind for table in timing.groups} - set(TABLES))
    if unknown:
        raise LibertyError(f"{timing.where()}: the timing group of {group.name} holds {', '.join(unknown)}, "
                           "which the post-step does not write")

    # Read the four tables
    tables = {}
    for name in TABLES:
        found = timing.children(name)
        if len(found) != 1:
            raise LibertyError(f"{timing.where()}: the timing group of {group.name} holds {len(found)} {name} "
                               "tables, not one")
        tables[name] = read_table(found[0], templates)
    return RawCell(group.name, group.line, inputs[0], outputs[0], tables)


def check_header(library: Group, corner: Corner) -> None:
    """Units of ns and pF, and the corner's thresholds, which CharLib measured by."""
    for name, wanted in (("time_unit", "1ns"), ("capacitive_load_unit", "1pf")):
        if library.unit(name) != wanted:
            raise LibertyError(f"{library.where()}: {name} is {library.unit(name)!r}, not {wanted!r}")
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        if not math.isclose(library.number(name), getattr(corner, name), abs_tol=1e-9):
            raise LibertyError(f"{library.where(library.attribute(name).line)}: {name} is "
                               f"{library.number(name):g}, where the kit's {corner.liberty} has "
                               f"{getattr(corner, name):g}")


# Read the kit's views

def verilog_path() -> Path:
    path = kit.pdk_root() / "libs.ref/sg13g2_io/verilog/sg13g2_io.v"
    if not path.is_file():
        raise kit.KitError(f"the io Verilog is missing: {path}")
    return path


def lef_paths() -> list[Path]:
    paths = sorted((kit.pdk_root() / "libs.ref/sg13g2_io/lef").glob("*.lef"))
    if not paths:
        raise kit.KitError(f"no io LEF in {kit.pdk_root() / 'libs.ref/sg13g2_io/lef'}")
    return paths


def kit_modules(path: Path | None = None) -> dict[str, dict[str, str]]:
    """module -> {port: direction}, in the order of the module's port list."""
    path = verilog_path() if path is None else Path(path)
    text = re.sub(r"//[^\n]*", "", path.read_text(errors="replace"))
    modules = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, flags=re.S):
        name, ports, body = match.group(1), match.group(2), match.group(3)
        directions = dict((port, direction) for direction, port in
                          re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;", body, flags=re.M))
        listed = [port.strip() for port in ports.split(",") if port.strip()]
        undeclared = [port for port in listed if port not in directions]
        if undeclared:
            raise kit.KitError(f"{path}: module {name} declares no direction of {', '.join(undeclared)}")
        modules[name] = {port: directions[port] for port in listed}
    if not modules:
        raise kit.KitError(f"{path}: no module")
    return modules


def kit_areas(paths=None) -> dict[str, float]:
    """MACRO -> SIZE x times y (um2), the same in every io LEF that holds it."""
    areas: dict[str, tuple[float, Path]] = {}
    for path in lef_paths() if paths is None else paths:
        text = Path(path).read_text(errors="replace")
        for match in re.finditer(r"^\s*MACRO\s+(\w+)\s*$(.*?)^\s*END\s+\1\s*$", text, flags=re.M | re.S):
            sizes = re.findall(r"^\s*SIZE\s+([-+0-9.eE]+)\s+BY\s+([-+0-9.eE]+)\s*;", match.group(2), flags=re.M)
            if len(sizes) != 1:
                raise kit.KitError(f"{path}: MACRO {match.group(1)} holds {len(sizes)} SIZE lines, not one")
            area = round(float(sizes[0][0]) * float(sizes[0][1]), DIGITS)
            name = match.group(1)
            if name in areas and areas[name][0] != area:
                raise kit.KitError(f"{path}: MACRO {name} has the area {area:g}, where {areas[name][1]} has "
                                   f"{areas[name][0]:g}")
            areas.setdefault(name, (area, Path(path)))
    return {name: area for name, (area, _) in areas.items()}


# Plan the written cells

@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None  # pF
    function: str | None = None
    three_state: str | None = None
    is_pad: bool = False
    related_pin: str | None = None
    tables: list[Table] = field(default_factory=list)  # index_1 in the written slew thresholds
    notes: list[str] = field(default_factory=list)


@dataclass
class WrittenCell:
    name: str
    area: float | None  # um2
    pins: list[Pin]

    def pin(self, name: str) -> Pin | None:
        return next((pin for pin in self.pins if pin.name == name), None)


def signal_ports(cell: str, modules: dict[str, dict[str, str]]) -> dict[str, str]:
    """The signal ports of an output pad cell of the kit, refused for any other cell."""
    if cell not in modules:
        raise LibertyError(f"{cell} is not a cell of the kit's io Verilog, so no wrapper can be renamed to it")
    ports = {port: direction for port, direction in modules[cell].items() if port not in SUPPLY_PORTS}
    shapes = ({"c2p", "pad"}, {"c2p", "c2p_en", "pad"}, {"c2p", "c2p_en", "pad", "p2c"})
    if set(ports) not in shapes:
        raise LibertyError(f"{cell} is not an output pad cell of the kit: its signal ports are {', '.join(ports)}")
    wrong = [port for port, direction in ports.items() if direction != PIN_DIRECTIONS[port]]
    if wrong:
        raise LibertyError(f"{cell}: the kit's Verilog declares {', '.join(f'{port} {ports[port]}' for port in wrong)}"
                           f", where {', '.join(f'{port} {PIN_DIRECTIONS[port]}' for port in wrong)} was expected")
    return ports


def _picofarad(capacitances: dict[str, float], cell: str, pin: str) -> float:
    """A measured capacitance (F) in pF, refused where missing, not finite or not positive."""
    value = capacitances.get(pin)
    if value is None:
        raise LibertyError(f"{cell}: no measured capacitance of pin {pin}")
    if not math.isfinite(value) or value <= 0:
        raise LibertyError(f"{cell}: the measured capacitance of pin {pin} is {value:g} F, not positive")
    return round(value * 1e12, DIGITS)


def plan_cell(raw: RawCell, kit_cell: str, pin_map: dict[str, str], modules, areas, capacitances,
              corner: Corner, header: HeaderChoices = HEADER) -> WrittenCell:
    """The kit cell's pins as its Verilog has them, with the raw cell's arc renamed and rescaled."""
    ports = signal_ports(kit_cell, modules)
    for raw_pin, port in ((raw.input_pin, "c2p"), (raw.output_pin, "pad")):
        if pin_map.get(raw_pin) != port:
            raise LibertyError(f"{raw.name}: pin {raw_pin} must be renamed to {port}, not to {pin_map.get(raw_pin)}")

    # Rescale index_1 of each table to the written slew thresholds
    tables = [Table(table.name, to_written(table.index_1, slew_factor(corner, TABLE_EDGE[table.name])),
                    table.index_2, table.values) for table in raw.tables.values()]

    # Lay out the pins
    cell_capacitances = capacitances.get(kit_cell, {})
    three_state = "!c2p_en" if "c2p_en" in ports else None
    pins = []
    for port in ports:
        if port == "pad":
            pin = Pin("pad", "inout" if "p2c" in ports else "output", function=pin_map[raw.input_pin],
                      three_state=three_state, is_pad=header.is_pad, related_pin=pin_map[raw.input_pin],
                      tables=tables)
            if three_state:
                pin.capacitance = _picofarad(cell_capacitances, kit_cell, "pad")
                pin.notes.append(NOT_CHARACTERISED["pad"])
        elif port == "p2c":
            pin = Pin("p2c", "output", function="pad", notes=[NOT_CHARACTERISED["p2c"]])
        else:
            pin = Pin(port, "input", capacitance=_picofarad(cell_capacitances, kit_cell, port))
        pins.append(pin)

    # Read the area
    area = None
    if header.area:
        if kit_cell not in areas:
            raise LibertyError(f"{kit_cell}: no MACRO in the kit's io LEF")
        area = areas[kit_cell]
    cell = WrittenCell(kit_cell, area, pins)
    check_cell(cell)
    return cell


def _names(expression: str) -> list[str]:
    return re.findall(r"[A-Za-z_]\w*", expression)


def check_cell(cell: WrittenCell) -> None:
    """Refuse a cell whose pins name a pin it lacks, or lack a capacitance or a table."""
    inputs = {pin.name for pin in cell.pins if pin.direction in ("input", "inout")}
    for pin in cell.pins:
        # Check the three-state enable
        if pin.three_state is not None:
            for name in _names(pin.three_state):
                if name not in inputs:
                    raise LibertyError(f"{cell.name}: pin {pin.name} is three-state on {pin.three_state!r}, but "
                                       f"the cell has no input pin {name}")
            if pin.capacitance is None:
                raise LibertyError(f"{cell.name}: three-state pin {pin.name} has no capacitance")

        # Check the function and the arc
        for name in _names(pin.function or ""):
            if name not in inputs:
                raise LibertyError(f"{cell.name}: the function {pin.function!r} of pin {pin.name} names {name}, "
                                   "which is no input of the cell")
        if pin.direction == "input" and (pin.capacitance is None or pin.capacitance <= 0):
            raise LibertyError(f"{cell.name}: input pin {pin.name} has no positive capacitance")
        if pin.tables:
            if pin.related_pin not in inputs:
                raise LibertyError(f"{cell.name}: the arc of pin {pin.name} is related to {pin.related_pin}, "
                                   "which is no input of the cell")
            names = [table.name for table in pin.tables]
            if sorted(names) != sorted(TABLES):
                raise LibertyError(f"{cell.name}: the arc of pin {pin.name} holds {', '.join(names)}, not "
                                   f"{', '.join(TABLES)}")
            for table in pin.tables:
                if len(table.values) != len(table.index_1) or \
                        any(len(row) != len(table.index_2) for row in table.values):
                    raise LibertyError(f"{cell.name}: {table.name} of pin {pin.name} does not match its "
                                       f"{len(table.index_1)} x {len(table.index_2)} index points")


# Write the Liberty

def _format(value: float) -> str:
    text = f"{round(value, DIGITS):.{DIGITS}f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def library_name(corner: Corner) -> str:
    return f"sg13g2_io_peer_{corner.liberty}"


def _templates(cells: list[WrittenCell]) -> dict[tuple, str]:
    """(index_1, index_2) -> template name, in the order the tables come."""
    names: dict[tuple, str] = {}
    shapes: dict[tuple[int, int], int] = {}
    for cell in cells:
        for pin in cell.pins:
            for table in pin.tables:
                key = (table.index_1, table.index_2)
                if key in names:
                    continue
                shape = (len(table.index_1), len(table.index_2))
                shapes[shape] = shapes.get(shape, 0) + 1
                suffix = "" if shapes[shape] == 1 else f"_{shapes[shape]}"
                names[key] = f"delay_template_{shape[0]}x{shape[1]}{suffix}"
    return names


def _index(values) -> str:
    return ", ".join(_format(value) for value in values)


def _comment(corner: Corner) -> list[str]:
    rise, fall = slew_factor(corner, "rise"), slew_factor(corner, "fall")
    factor = f"{rise:g}" if rise == fall else f"{rise:g} (rise) and {fall:g} (fall)"
    return [
        f"/* {library_name(corner)}: the kit's output pads as CharLib characterised them.",
        f"   Written by {GENERATOR}.",
        "   index_1 (input_net_transition) is CharLib's input ramp, which spans 0 to 100 %, times "
        f"{factor}, so that it is",
        f"   the transition between this library's slew thresholds ({corner.slew_lower_threshold_pct_rise:g} % "
        f"and {corner.slew_upper_threshold_pct_rise:g} %). CharLib's ramp is index_1 / {factor}.",
        "   c2p and c2p_en carry their charge over swing in transients of the kit's netlist (a 0.125 ns ramp, the pad",
        "   into 1 pF, the mean of both edges); the three-state pad carries its capacitance with the driver off at",
        f"   iovdd/2, from an AC run at {pin_caps.FREQUENCY / 1e6:g} MHz. */",
    ]


def render(cells: list[WrittenCell], corner: Corner, header: HeaderChoices = HEADER) -> str:
    """The written Liberty of the cells at one corner."""
    for cell in cells:
        check_cell(cell)
    name = library_name(corner)
    lines = _comment(corner)

    # Write the header
    lines += [
        f"library ({name}) {{",
        f'  comment : "{GENERATOR}";',
        "  delay_model : table_lookup;",
        '  bus_naming_style : "%s[%d]";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  capacitive_load_unit (1, pf);",
    ]
    for attribute in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                      "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                      "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        lines.append(f"  {attribute} : {getattr(corner, attribute):g};")
    lines += [
        f"  nom_process : {header.nom_process:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({name}) {{",
        f"    process : {header.nom_process:g};",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]
    if header.voltage_map:
        rails = {"vdd": corner.vdd, "vss": 0.0, "iovdd": corner.iovdd, "iovss": 0.0}
        lines += [f"  voltage_map ({rail}, {value:g});" for rail, value in rails.items()]

    # Write the table templates
    templates = _templates(cells)
    for (index_1, index_2), template in templates.items():
        lines += [
            f"  lu_table_template ({template}) {{",
            f"    variable_1 : {TEMPLATE_VARIABLES[0]};",
            f"    variable_2 : {TEMPLATE_VARIABLES[1]};",
            f'    index_1 ("{_index(index_1)}");',
            f'    index_2 ("{_index(index_2)}");',
            "  }",
        ]

    # Write the cells
    for cell in cells:
        lines.append(f"  cell ({cell.name}) {{")
        if header.pad_cell:
            lines.append("    pad_cell : true;")
        if cell.area is not None:
            lines.append(f"    area : {_format(cell.area)};")
        if header.pg_pin:
            for rail, kind in (("vdd", "primary_power"), ("vss", "primary_ground"), ("iovdd", "primary_power"),
                               ("iovss", "primary_ground")):
                lines += [f"    pg_pin ({rail}) {{", f"      pg_type : {kind};", f'      voltage_name : "{rail}";',
                          "    }"]
        for pin in cell.pins:
            lines += _pin_lines(pin, templates, header)
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def _pin_lines(pin: Pin, templates: dict[tuple, str], header: HeaderChoices) -> list[str]:
    lines = [f"    pin ({pin.name}) {{"]
    lines += [f"      /* {note} */" for note in pin.notes]
    lines.append(f"      direction : {pin.direction};")
    if pin.is_pad:
        lines.append("      is_pad : true;")
    if header.pg_pin:
        power, ground = PIN_RAILS[pin.name]
        lines += [f"      related_power_pin : {power};", f"      related_ground_pin : {ground};"]
    if pin.function is not None:
        lines.append(f'      function : "{pin.function}";')
    if pin.three_state is not None:
        lines.append(f'      three_state : "{pin.three_state}";')
    if pin.capacitance is not None:
        lines.append(f"      capacitance : {_format(pin.capacitance)};")
    if pin.tables:
        lines += [
            "      timing () {",
            f'        related_pin : "{pin.related_pin}";',
            "        timing_sense : positive_unate;",
            "        timing_type : combinational;",
        ]
        for table in sorted(pin.tables, key=lambda table: TABLES.index(table.name)):
            rows = [f'"{", ".join(row)}"' for row in table.values]
            lines += [
                f"        {table.name} ({templates[(table.index_1, table.index_2)]}) {{",
                f'          index_1 ("{_index(table.index_1)}");',
                f'          index_2 ("{_index(table.index_2)}");',
                "          values ( \\",
                *[f"            {row}, \\" for row in rows[:-1]],
                f"            {rows[-1]});",
                "        }",
            ]
        lines.append("      }")
    lines.append("    }")
    return lines


def write_liberty(raw_path: Path, column: str, cell_map: dict[str, tuple[str, dict[str, str]]],
                  capacitances: dict[str, dict[str, float]], out_path: Path, ramp_factor: float | None = None,
                  corner: Corner | None = None, header: HeaderChoices = HEADER, drop=frozenset()) -> Path:
    """Turn a raw CharLib library of one column into the written Liberty.

    cell_map is wrapper cell -> (kit cell, {wrapper pin: kit pin}); capacitances is kit cell -> pin -> F.
    ramp_factor, where given, is the factor the run divided its slews by, which must be the written thresholds'."""
    if column not in COLUMNS:
        raise LibertyError(f"unknown column {column!r}; the columns are {', '.join(COLUMNS)}")
    corner = kit.corners((column,))[column] if corner is None else corner
    raw_path = Path(raw_path)

    # Check the run's ramp factor against the written thresholds
    if ramp_factor is not None:
        for edge in ("rise", "fall"):
            if not math.isclose(ramp_factor, slew_factor(corner, edge), rel_tol=1e-9):
                raise LibertyError(f"{raw_path}: the run's ramp factor {ramp_factor:g} is not the {edge} edge's "
                                   f"{slew_factor(corner, edge):g} of the written slew thresholds")

    # Read the raw library
    library = parse_liberty(raw_path)
    check_header(library, corner)
    templates = {group.name: group for group in library.children("lu_table_template")}
    for template in templates.values():
        check_template(template)
    raw_cells = {group.name: group for group in library.children("cell")}
    raw_cells = {name: group for name, group in raw_cells.items() if name not in drop}
    unmapped = sorted(set(raw_cells) - set(cell_map))
    if unmapped:
        raise LibertyError(f"{raw_path}: no kit cell is given for {', '.join(unmapped)}")
    missing = sorted(set(cell_map) - set(raw_cells))
    if missing:
        raise LibertyError(f"{raw_path}: the library holds no cell {', '.join(missing)}")

    # Plan and write the cells
    modules = kit_modules()
    areas = kit_areas() if header.area else {}
    cells = []
    for wrapper, (kit_cell, pin_map) in cell_map.items():
        raw = read_cell(raw_cells[wrapper], pin_map, templates)
        try:
            cells.append(plan_cell(raw, kit_cell, pin_map, modules, areas, capacitances, corner, header))
        except LibertyError as error:
            raise LibertyError(f"{raw_path}:{raw.line}: {error}") from None
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(render(cells, corner, header))
    return out_path


def written_path(folder: Path, column: str) -> Path:
    """The written Liberty of a corner in folder, named after its library."""
    return Path(folder) / f"sg13g2_io_peer_{kit.LIBERTY_CORNERS[column][0]}.lib"


def standin_liberties(folder: Path, columns) -> Path:
    """Copies of the kit's io Liberty under the written files' names, which prove the machinery, never the product."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for column in columns:
        shutil.copyfile(kit.liberty_path(column), written_path(folder, column))
    return folder


def left_out(rows, column: str) -> tuple[set[str], bool]:
    """(cells, whole corner) that the unmet list leaves out of one corner's library, from charlib:liberty rows."""
    cells, whole = set(), False
    for row in rows:
        if row.name != "charlib" or row.check != "liberty" or row.item is None:
            continue
        parts = row.item.split("/")
        if parts == [column, "present"]:
            whole = True
        elif len(parts) == 3 and parts[1:] == [column, "present"]:
            cells.add(parts[0])
    return cells, whole


def write_libraries(build_dir: Path, columns, out_dir: Path, rows=(), stream=sys.stderr) -> dict[str, Path | None]:
    """Write each corner's Liberty into out_dir from the peer's raw libraries and pin capacitances.

    A cell or corner that a charlib:liberty row of the unmet list leaves out is not written, and a left-out corner's
    file is removed, so that no stale library stays behind."""
    written = {}
    for column in columns:
        out = written_path(out_dir, column)
        cells, whole = left_out(rows, column)
        if whole:
            out.unlink(missing_ok=True)
            written[column] = None
            print(f"[peer liberty] {column}: left out by the unmet list, {out} removed", file=stream, flush=True)
            continue
        raw = Path(build_dir) / "peer" / column / "charlib.lib"
        cell_map, factor = read_peer_json(raw.parent / "charlib.json")
        kept = {wrapper: entry for wrapper, entry in cell_map.items() if entry[0] not in cells}
        unknown = sorted(cells - {entry[0] for entry in cell_map.values()})
        if unknown:
            raise LibertyError(f"the unmet list leaves out {', '.join(unknown)} at {column}, which the peer did "
                               "not characterise")
        capacitances = pin_caps.read_capacitances(Path(build_dir) / "peer" / "pin_caps.json", column)
        written[column] = write_liberty(raw, column, kept, capacitances, out, factor, drop=set(cell_map) - set(kept))
        dropped = f", {len(cells)} left out by the unmet list" if cells else ""
        print(f"[peer liberty] {column}: {len(kept)} cells written to {out}{dropped}", file=stream, flush=True)
    return written


def read_peer_json(path: Path) -> tuple[dict[str, tuple[str, dict[str, str]]], float]:
    """(cell map, ramp factor) from the JSON the peer run writes beside its raw library."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no peer run record {path}; give --map and --ramp-factor, or run koibis peer")
    try:
        record = json.loads(path.read_text())
        cell_map = {}
        for kit_cell, wrapper in record["cells"].items():
            pins = {wrapper_pin: kit_pin for kit_pin, wrapper_pin in wrapper["pins"].items()}
            cell_map[wrapper["cell"]] = (kit_cell, pins)
        return cell_map, float(record["slew_factor"])
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError, ValueError) as error:
        raise LibertyError(f"{path}: not a peer run record with cells and slew_factor: {error!r}") from None


def _cell_map(pairs) -> dict[str, tuple[str, dict[str, str]]]:
    found = {}
    for pair in pairs:
        wrapper, _, cell = pair.partition("=")
        if not wrapper or not cell:
            raise LibertyError(f"--map takes WRAPPER=KITCELL, not {pair!r}")
        found[wrapper] = (cell, dict(WRAPPER_PINS))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m koibis.peer_liberty",
                                     description="write the CharLib peer's Liberty from a raw CharLib library")
    parser.add_argument("raw", type=Path, help="the raw CharLib library, build/peer/COLUMN/charlib.lib")
    parser.add_argument("--column", required=True, choices=COLUMNS)
    parser.add_argument("--map", action="append", metavar="WRAPPER=KITCELL",
                        help="a wrapper cell and the kit cell it stands for, its pins A and Y renamed c2p and pad "
                             "(default: the cells of charlib.json beside the raw library)")
    parser.add_argument("--capacitances", type=Path, default=Path("build/peer/pin_caps.json"),
                        help="the file python -m koibis.pin_caps writes")
    parser.add_argument("--ramp-factor", type=float,
                        help="the factor the run divided its slews by (default: charlib.json's slew_factor)")
    parser.add_argument("--out", type=Path,
                        help="the written Liberty (default: sg13g2_io_peer_CORNER.lib beside the raw library)")
    options = parser.parse_args(argv)
    try:
        capacitances = pin_caps.read_capacitances(options.capacitances, options.column)
        if options.map:
            cell_map, factor = _cell_map(options.map), options.ramp_factor
        else:
            cell_map, factor = read_peer_json(options.raw.parent / "charlib.json")
            factor = factor if options.ramp_factor is None else options.ramp_factor
        out = options.out
        if out is None:
            out = options.raw.parent / f"{library_name(kit.corners((options.column,))[options.column])}.lib"
        path = write_liberty(options.raw, options.column, cell_map, capacitances, out, factor)
    except (LibertyError, kit.KitError, FileNotFoundError, ValueError) as error:
        print(f"koibis peer_liberty: {error}", file=sys.stderr)
        return 1
    print(f"[peer liberty] {options.column}: {len(cell_map)} cells written to {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
