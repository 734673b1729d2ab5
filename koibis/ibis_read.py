"""Read back the IBIS files that koibis.ibis_write makes, strictly.

The reader knows one subset of IBIS 5.0: the keywords and subparameters that ibis_write writes, in its order of
sections (file header, [Component], [Model], [End]). Anything else is an IbisError whose message starts
"<source>:<line>: ". Nothing is guessed or filled in: a keyword the reader does not know, a number it cannot read,
a table IBIS would refuse, a missing keyword, text or a comment after [End] all stop it.

What comes back is an IbisModel, with these differences from the one written. A file holds no process, no
core supply and no threshold percentages, so IbisModel.corners maps each column to a CornerRange (vcc, temp,
vmeas, vref, vinl, vinh, liberty) instead of a Corner. vmeas and vref are None for an Input model, vinl and vinh
None for Output and 3-state; liberty comes from the "Corners: " note. For an Input model rref and cref are None:
the file holds none. The "Variant: " note gives IbisModel.variant; the "Corners: " and "Command: " notes are the
writer's own and stay out of IbisModel.notes, so render(read(path), command) with the command of the file gives
back its bytes (tests/test_ibis_io.py holds this for an I/O model with and without waveforms, an Output and an
Input model).

[Rising Waveform] and [Falling Waveform] may repeat. They come after [Ramp] and last in the [Model], all rising
ones before all falling ones, as ibis_write writes them; IbisModel.waveforms keeps their file order. Each needs
R_fixture, V_fixture, V_fixture_min and V_fixture_max before its rows; any other subparameter (C_fixture,
L_fixture, R_dut, L_dut, C_dut) is refused. Rows start at time 0, ascend, have a number in every typ cell, and a
min or max column is all numbers or all NA. A V-t table has 2 to 150 rows and a model at most 100 of them: the
caps are koibis's own, as in ibis_write.

Numbers are IBIS numbers: E notation or one scale letter (T G M k m u n p f), then optionally the unit of the
field (V, A, F, H, s, ohm). "1.5m" is 1.5e-3, "3.3V" is 3.3, "1e-3m" is an error.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from koibis.model import COLUMNS, TABLE_ORDER, IbisModel, IVTable, Ramp, RampEntry, Waveform

MODEL_TYPES = ("Input", "Output", "3-state", "I/O")
MAX_LINE = 120
MAX_ROWS = 100
MAX_WAVE_ROWS = 150  # koibis's own cap, as in ibis_write
MAX_WAVEFORMS = 100  # koibis's own cap, rising and falling together
WAVEFORMS = {"Rising Waveform": "rising", "Falling Waveform": "falling"}

# Each keyword with its section: 0 file header, 1 [Component], 2 [Model], 3 [End].
SECTIONS = {
    "IBIS Ver": 0,
    "File Name": 0,
    "File Rev": 0,
    "Source": 0,
    "Notes": 0,
    "Disclaimer": 0,
    "Component": 1,
    "Manufacturer": 1,
    "Package": 1,
    "Pin": 1,
    "Model": 2,
    "Model Spec": 2,
    "Temperature Range": 2,
    "Voltage Range": 2,
    **{name: 2 for name in TABLE_ORDER},
    "Ramp": 2,
    **{name: 2 for name in WAVEFORMS},
    "End": 3,
}
SECTION_OPENERS = {0: "IBIS Ver", 1: "Component", 2: "Model", 3: "End"}
REQUIRED = (
    "File Name",
    "File Rev",
    "Notes",
    "Component",
    "Manufacturer",
    "Package",
    "Pin",
    "Model",
    "Model Spec",
    "Temperature Range",
    "Voltage Range",
)

SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNITS = {"V": ("V",), "A": ("A",), "F": ("F",), "H": ("H",), "s": ("s",), "ohm": ("ohm", "Ohm")}
_NUMBER = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+))(?:([eE][+-]?\d+)|([TGMkmunpf]))?([A-Za-z]*)")

# [Model] subparameters written as "name = value", with their units.
EQUALS = {"Vinl": "V", "Vinh": "V", "Vmeas": "V", "Vref": "V", "Cref": "F", "Rref": "ohm"}
WORDS = {"Model_type": MODEL_TYPES, "Polarity": ("Non-Inverting",), "Enable": ("Active-High",)}
SPEC = ("Vinl", "Vinh", "Vmeas", "Vref")
PACKAGE = {"R_pkg": "ohm", "L_pkg": "H", "C_pkg": "F"}
PIN_COLUMNS = ["signal_name", "model_name", "R_pin", "L_pin", "C_pin"]
# Waveform subparameters, with their units, in the order ibis_write writes them.
FIXTURE = {"R_fixture": "ohm", "V_fixture": "V", "V_fixture_min": "V", "V_fixture_max": "V"}


class IbisError(ValueError):
    """A file the reader refuses; the message starts "<source>:<line>: "."""


@dataclass(frozen=True)
class CornerRange:
    """What an IBIS file holds of one column's corner."""

    vcc: float  # [Voltage Range], V
    temp: float  # [Temperature Range], C
    vmeas: float | None  # [Model Spec] Vmeas, V; None for Input
    vref: float | None  # [Model Spec] Vref, V; None for Input
    vinl: float | None  # [Model Spec] Vinl, V; None for Output and 3-state
    vinh: float | None
    liberty: str  # the Liberty corner named in the "Corners: " note

    # The names ibis_write reads from a Corner, so a model read back renders again.
    @property
    def iovdd(self) -> float:
        return self.vcc

    @property
    def vil(self) -> float | None:
        return self.vinl

    @property
    def vih(self) -> float | None:
        return self.vinh


def parse_number(text: str, unit: str | None = None) -> float:
    """An IBIS number; unit is the one unit suffix the field may carry. Raises ValueError."""
    match = _NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(f"garbled number {text!r}")
    mantissa, exponent, scale, suffix = match.groups()
    if suffix and (unit is None or suffix not in UNITS[unit]):
        allowed = "no unit" if unit is None else f"unit {unit}"
        raise ValueError(f"garbled number {text!r}: {suffix!r} after the number, this field takes {allowed}")
    value = float(mantissa + (exponent or "")) * SCALE.get(scale, 1.0)
    if not math.isfinite(value):
        raise ValueError(f"number {text!r} is out of range")
    return value


def read(path: str | Path) -> IbisModel:
    """Read one koibis IBIS file; its [File Name] must be the file's own name."""
    path = Path(path)
    text = path.read_bytes().decode("latin-1")  # any byte decodes; the line check names a non-ASCII one
    return _Reader(text, str(path), path.name).run()


def parse(text: str, source: str = "<text>") -> IbisModel:
    """Read the text of one koibis IBIS file; source names it in errors."""
    return _Reader(text, source, None).run()


@dataclass
class _Block:
    keyword: str
    line: int
    rest: str
    rest_column: int
    body: list[tuple[int, str]] = field(default_factory=list)


@dataclass
class _Note:
    line: int
    indent: int
    text: str


class _Reader:
    def __init__(self, text: str, source: str, actual_name: str | None):
        self.source = source
        self.actual_name = actual_name
        lines = text.split("\n")
        if lines and lines[-1] == "":
            lines.pop()
        self.lines = [line[:-1] if line.endswith("\r") else line for line in lines]
        self.blocks: dict[str, _Block] = {}
        self.model_params: dict[str, tuple[int, object]] = {}
        self.spec: dict[str, tuple[int, tuple[float, float, float]]] = {}
        self.tables: dict[str, IVTable] = {}
        self.pins: list[tuple[int, str, str]] = []
        self.corner_note = None
        self.ramp = None
        self.waveforms: list[tuple[int, Waveform]] = []

    def fail(self, line: int, message: str):
        raise IbisError(f"{self.source}:{line}: {message}")

    def number(self, line: int, text: str, unit: str | None, na: bool = False) -> float | None:
        if text == "NA":
            if na:
                return None
            self.fail(line, "NA where a number is needed")
        try:
            return parse_number(text, unit)
        except ValueError as error:
            self.fail(line, str(error))

    # Layout of the file.

    def run(self) -> IbisModel:
        blocks = self.split()
        if not blocks:
            self.fail(max(len(self.lines), 1), "no [IBIS Ver]: not an IBIS file")
        if blocks[0].keyword != "IBIS Ver":
            self.fail(blocks[0].line, f"[{blocks[0].keyword}] before [IBIS Ver]: the file must start with [IBIS Ver]")
        section = 0
        for block in blocks:
            first = self.blocks.get(block.keyword)
            if first is not None and block.keyword not in WAVEFORMS:
                self.fail(block.line, f"a second [{block.keyword}]; the first is on line {first.line}")
            rank = SECTIONS[block.keyword]
            if self.waveforms and rank == 2 and block.keyword not in WAVEFORMS:
                self.fail(block.line, f"[{block.keyword}] after the waveform on line {self.waveforms[0][0]}: "
                          "waveforms come last in a [Model]")
            if rank < section:
                self.fail(block.line, f"[{block.keyword}] out of place: IBIS order is header, [Component], [Model]")
            for missing in range(section + 1, rank + 1):
                if block.keyword != SECTION_OPENERS[missing]:
                    self.fail(block.line, f"no [{SECTION_OPENERS[missing]}] before [{block.keyword}]")
            section = rank
            self.blocks.setdefault(block.keyword, block)
            getattr(self, "do_" + block.keyword.lower().replace(" ", "_"))(block)
        end = self.blocks["End"].line
        for keyword in REQUIRED:
            if keyword not in self.blocks:
                self.fail(end, f"no [{keyword}]")
        return self.build(end)

    def split(self) -> list[_Block]:
        blocks: list[_Block] = []
        end = None
        for number, line in enumerate(self.lines, 1):
            if not line.isascii() or not line.replace("\t", " ").isprintable():
                self.fail(number, "a character that is not printable ASCII")
            if len(line) > MAX_LINE:
                self.fail(number, f"line of {len(line)} characters, IBIS allows {MAX_LINE}")
            text = line.strip()
            if end is not None:
                if text:
                    self.fail(number, f"text after [End] (line {end})")
                continue
            if not text or text.startswith("|"):
                continue
            if line.startswith("["):
                match = re.fullmatch(r"\[([^\]]+)\]\s*(.*?)\s*", line)
                if match is None:
                    self.fail(number, f"garbled keyword line {line!r}")
                keyword = self.keyword(number, match.group(1))
                blocks.append(_Block(keyword, number, match.group(2), match.start(2)))
                if keyword == "End":
                    if match.group(2):
                        self.fail(number, "text after [End]")
                    end = number
            elif not blocks:
                self.fail(number, "text before [IBIS Ver]")
            else:
                blocks[-1].body.append((number, line))
        if blocks and end is None:
            self.fail(max(len(self.lines), 1), "no [End]: the file stops early")
        return blocks

    def keyword(self, line: int, name: str) -> str:
        # IBIS keywords ignore case and do not tell "_" from " ".
        key = " ".join(name.replace("_", " ").split()).lower()
        for known in SECTIONS:
            if known.lower() == key:
                return known
        self.fail(line, f"unknown keyword [{name}]")

    def one_line(self, block: _Block, words: int | None = 1) -> list[str]:
        if block.body:
            self.fail(block.body[0][0], f"a line [{block.keyword}] does not take")
        tokens = block.rest.split()
        if words is not None and len(tokens) != words:
            self.fail(block.line, f"[{block.keyword}] takes {words} value(s), got {len(tokens)}")
        if words is None and not tokens:
            self.fail(block.line, f"[{block.keyword}] is empty")
        return tokens

    def no_rest(self, block: _Block) -> None:
        if block.rest:
            self.fail(block.line, f"text after [{block.keyword}]: {block.rest!r}")

    # File header.

    def do_ibis_ver(self, block):
        (version,) = self.one_line(block)
        if version != "5.0":
            self.fail(block.line, f"[IBIS Ver] {version}: koibis reads IBIS 5.0 only")

    def do_file_name(self, block):
        (name,) = self.one_line(block)
        if name != name.lower() or not name.endswith(".ibs"):
            self.fail(block.line, f"[File Name] {name}: IBIS wants a lower-case name ending .ibs")
        if self.actual_name is not None and name != self.actual_name:
            self.fail(block.line, f"[File Name] {name} differs from the file's name {self.actual_name}")

    def do_file_rev(self, block):
        self.one_line(block)

    def do_source(self, block):
        if not block.rest and not block.body:
            self.fail(block.line, "[Source] is empty")

    do_disclaimer = do_source

    def do_notes(self, block):
        notes: list[_Note] = []
        if block.rest:
            notes.append(_Note(block.line, block.rest_column, block.rest))
        for number, line in block.body:
            line = line.expandtabs()
            indent = len(line) - len(line.lstrip())
            # A line set deeper than its note's first line goes on with that note.
            if notes and indent > notes[-1].indent:
                notes[-1].text += " " + line.strip()
            else:
                notes.append(_Note(number, indent, line.strip()))
        self.notes, self.variant, self.liberty = [], None, None
        for note in notes:
            if "|" in note.text:
                self.fail(note.line, "'|' inside a note: IBIS reads it as a comment")
            if note.text.startswith("Variant: "):
                self.variant = note.text.removeprefix("Variant: ").strip()
            elif note.text.startswith("Corners: "):
                self.corner_note = self.parse_corners(note)
            elif not note.text.startswith("Command: "):
                self.notes.append(note.text)
        if not self.variant:
            self.fail(block.line, "no 'Variant: ' line in [Notes]")
        if self.corner_note is None:
            self.fail(block.line, "no 'Corners: ' line in [Notes]")

    def parse_corners(self, note: _Note):
        parts = note.text.removeprefix("Corners: ").split(", ")
        corners = {}
        for part, column in zip(parts, COLUMNS):
            tokens = part.split()
            if len(parts) != 3 or len(tokens) != 6 or tokens[0] != column or tokens[3:6:2] != ["V", "C"]:
                self.fail(note.line, f"garbled Corners note: want '{column} <liberty> <vcc> V <temp> C' a column")
            vcc, temp = self.number(note.line, tokens[2], None), self.number(note.line, tokens[4], None)
            corners[column] = (tokens[1], vcc, temp)
        return note.line, corners

    # [Component].

    def do_component(self, block):
        (self.component,) = self.one_line(block)

    def do_manufacturer(self, block):
        self.one_line(block, None)

    def do_package(self, block):
        self.no_rest(block)
        seen = set()
        for number, line in block.body:
            tokens = line.split()
            if tokens[0] not in PACKAGE:
                self.fail(number, f"unknown subparameter {tokens[0]!r} in [Package]")
            if len(tokens) != 4:
                self.fail(number, f"{tokens[0]}: {len(tokens) - 1} columns, want typ, min and max")
            if tokens[0] in seen:
                self.fail(number, f"a second {tokens[0]}")
            seen.add(tokens[0])
            values = [self.number(number, token, PACKAGE[tokens[0]], na=i > 0) for i, token in enumerate(tokens[1:])]
            # IbisModel has no package: a nonzero one could not be carried.
            if any(value not in (None, 0.0) for value in values):
                self.fail(number, f"{tokens[0]} is not zero: koibis models hold no package")
        for name in PACKAGE:
            if name not in seen:
                self.fail(block.line, f"[Package] has no {name}")

    def do_pin(self, block):
        if block.rest.split() not in (PIN_COLUMNS[:2], PIN_COLUMNS):
            self.fail(block.line, f"[Pin] columns {block.rest!r}: want signal_name model_name [R_pin L_pin C_pin]")
        names = set()
        for number, line in block.body:
            tokens = line.split()
            if len(tokens) == 6:
                self.fail(number, "pin R_pin, L_pin and C_pin: koibis models hold no package")
            if len(tokens) != 3:
                self.fail(number, f"a [Pin] row of {len(tokens)} columns, want pin, signal_name, model_name")
            if tokens[0] in names:
                self.fail(number, f"pin {tokens[0]} twice")
            names.add(tokens[0])
            self.pins.append((number, tokens[0], tokens[2]))
        if not self.pins:
            self.fail(block.line, "[Pin] has no pins")

    # [Model].

    def do_model(self, block):
        tokens = block.rest.split()
        if len(tokens) != 1:
            self.fail(block.line, f"[Model] takes 1 name, got {len(tokens)}")
        self.pad = tokens[0]
        if self.pad != self.component:
            self.fail(block.line, f"[Model] {self.pad} differs from [Component] {self.component}: one pad a file")
        for number, line in block.body:
            text = line.strip()
            match = re.fullmatch(r"(\S+?)\s*=\s*(\S+)", text)
            name = match.group(1) if match else text.split()[0]
            if name in self.model_params:
                self.fail(number, f"a second {name} (the first is on line {self.model_params[name][0]})")
            if name in EQUALS:
                if match is None:
                    self.fail(number, f"{name} wants '{name} = <value>'")
                value = self.number(number, match.group(2), EQUALS[name])
            elif name in WORDS:
                tokens = text.split()
                if len(tokens) != 2 or tokens[1] not in WORDS[name]:
                    self.fail(number, f"{text!r}: want {name} followed by one of {', '.join(WORDS[name])}")
                value = tokens[1]
            elif name == "C_comp":
                tokens = text.split()
                if len(tokens) != 4:
                    self.fail(number, f"C_comp: {len(tokens) - 1} columns, want typ, min and max")
                value = tuple(self.number(number, token, "F", na=i > 0) for i, token in enumerate(tokens[1:]))
            else:
                self.fail(number, f"unknown subparameter {name!r} in [Model]")
            self.model_params[name] = (number, value)
        for name in ("Model_type", "Polarity", "C_comp"):
            if name not in self.model_params:
                self.fail(block.line, f"[Model] {self.pad} has no {name}")
        self.model_type = self.model_params["Model_type"][1]
        wanted = self.wanted()
        for name in ("Enable",) + tuple(EQUALS):
            if name in wanted and name not in self.model_params:
                self.fail(block.line, f"[Model] {self.pad} of Model_type {self.model_type} has no {name}")
            if name not in wanted and name in self.model_params:
                self.fail(self.model_params[name][0], f"{name} on a model of Model_type {self.model_type}")

    def wanted(self) -> set[str]:
        # What each Model_type carries, as ibis_write writes it.
        names = set()
        if self.model_type in ("3-state", "I/O"):
            names.add("Enable")
        if self.model_type in ("Input", "I/O"):
            names |= {"Vinl", "Vinh"}
        if self.model_type != "Input":
            names |= {"Vmeas", "Vref", "Rref", "Cref"}
        return names

    def do_model_spec(self, block):
        self.no_rest(block)
        for number, line in block.body:
            tokens = line.split()
            if tokens[0] not in SPEC:
                self.fail(number, f"unknown subparameter {tokens[0]!r} in [Model Spec]")
            if len(tokens) != 4:
                self.fail(number, f"{tokens[0]}: {len(tokens) - 1} columns, want typ, min and max")
            if tokens[0] in self.spec:
                self.fail(number, f"a second {tokens[0]}")
            if tokens[0] not in self.wanted():
                self.fail(number, f"{tokens[0]} on a model of Model_type {self.model_type}")
            values = tuple(self.number(number, token, "V") for token in tokens[1:])
            line_typ, typ = self.model_params[tokens[0]]
            if not math.isclose(values[0], typ, rel_tol=1e-9, abs_tol=1e-15):
                self.fail(number, f"{tokens[0]} typ {tokens[1]} differs from [Model] {tokens[0]} on line {line_typ}")
            self.spec[tokens[0]] = (number, values)
        for name in SPEC:
            if name in self.wanted() and name not in self.spec:
                self.fail(block.line, f"[Model Spec] has no {name}")

    def do_temperature_range(self, block):
        self.temps = [self.number(block.line, token, None) for token in self.one_line(block, 3)]

    def do_voltage_range(self, block):
        self.vccs = [self.number(block.line, token, "V") for token in self.one_line(block, 3)]

    def do_table(self, block):
        self.no_rest(block)
        if self.model_type == "Input" and block.keyword in ("Pulldown", "Pullup"):
            self.fail(block.line, f"[{block.keyword}] on an Input model")
        rows = block.body
        if not rows:
            self.fail(block.line, f"[{block.keyword}] has no rows")
        voltages, columns = [], {column: [] for column in COLUMNS}
        for index, (number, line) in enumerate(rows):
            if index == MAX_ROWS:
                self.fail(number, f"[{block.keyword}] has {len(rows)} rows, IBIS allows {MAX_ROWS}")
            tokens = line.split()
            if len(tokens) != 4:
                self.fail(number, f"a row of {len(tokens)} columns, want voltage, typ, min and max")
            voltage = self.number(number, tokens[0], "V")
            if voltages and voltage <= voltages[-1]:
                self.fail(number, f"voltage {tokens[0]} not above the row before: voltages must ascend")
            if tokens[1] == "NA":
                where = "the first typ row" if index == 0 else "the last typ row" if index == len(rows) - 1 else "typ"
                self.fail(number, f"NA in {where} of [{block.keyword}]: IBIS needs every typ value")
            voltages.append(voltage)
            for column, token in zip(COLUMNS, tokens[1:]):
                columns[column].append(self.number(number, token, "A", na=True))
        later = [name for name in self.tables if TABLE_ORDER.index(name) > TABLE_ORDER.index(block.keyword)]
        if later:
            self.fail(block.line, f"[{block.keyword}] after [{later[0]}]: the tables come in the order "
                                  f"{', '.join(TABLE_ORDER)}")
        table = IVTable(block.keyword, tuple(voltages), {column: tuple(values) for column, values in columns.items()})
        self.tables[block.keyword] = table

    do_pulldown = do_pullup = do_gnd_clamp = do_power_clamp = do_table

    def do_ramp(self, block):
        self.no_rest(block)
        if self.model_type == "Input":
            self.fail(block.line, "[Ramp] on an Input model")
        edges, r_load = {}, None
        for number, line in block.body:
            text = line.strip()
            match = re.fullmatch(r"R_load\s*=\s*(\S+)", text)
            if match:
                if r_load is not None:
                    self.fail(number, "a second R_load")
                r_load = self.number(number, match.group(1), "ohm")
                if not r_load > 0:
                    self.fail(number, f"R_load of {match.group(1)}: a load resistance is above 0 ohm")
                continue
            tokens = text.split()
            if tokens[0] not in ("dV/dt_r", "dV/dt_f"):
                self.fail(number, f"unknown subparameter {tokens[0]!r} in [Ramp]")
            if len(tokens) != 4:
                self.fail(number, f"{tokens[0]}: {len(tokens) - 1} columns, want typ, min and max")
            if tokens[0] in edges:
                self.fail(number, f"a second {tokens[0]}")
            if tokens[1] == "NA":
                self.fail(number, f"{tokens[0]} typ is NA: IBIS needs a typ value")
            edges[tokens[0]] = {column: self.ramp_entry(number, token) for column, token in zip(COLUMNS, tokens[1:])}
        for name in ("dV/dt_r", "dV/dt_f"):
            if name not in edges:
                self.fail(block.line, f"[Ramp] has no {name}")
        if r_load is None:
            self.fail(block.line, "[Ramp] has no R_load")
        self.ramp = Ramp(r_load=r_load, rise=edges["dV/dt_r"], fall=edges["dV/dt_f"])

    def ramp_entry(self, line: int, text: str) -> RampEntry | None:
        if text == "NA":
            return None
        parts = text.split("/")
        if len(parts) != 2:
            self.fail(line, f"garbled ramp entry {text!r}: want dv/dt")
        dv, dt = self.number(line, parts[0], "V"), self.number(line, parts[1], "s")
        if not (dv > 0 and dt > 0):
            self.fail(line, f"ramp entry {text!r}: dv and dt must be above zero")
        return RampEntry(dv=dv, dt=dt)

    def do_waveform(self, block):
        self.no_rest(block)
        keyword, edge = block.keyword, WAVEFORMS[block.keyword]
        if self.model_type == "Input":
            self.fail(block.line, f"[{keyword}] on an Input model")
        if self.ramp is None:
            self.fail(block.line, f"[{keyword}] before [Ramp]: IBIS puts the waveforms after [Ramp]")
        if len(self.waveforms) == MAX_WAVEFORMS:
            self.fail(block.line, f"waveform {MAX_WAVEFORMS + 1}: koibis's own cap is {MAX_WAVEFORMS} a model")
        falling = next((line for line, waveform in self.waveforms if waveform.edge == "falling"), None)
        if edge == "rising" and falling is not None:
            self.fail(block.line, f"[{keyword}] after the [Falling Waveform] on line {falling}: rising ones come first")
        fixture: dict[str, tuple[int, float]] = {}
        times, columns = [], {column: [] for column in COLUMNS}
        rows = 0
        for number, line in block.body:
            text = line.strip()
            name = re.split(r"[\s=]", text, maxsplit=1)[0]
            # A time is a number; a word is a subparameter.
            if name[0].isalpha() and name != "NA":
                if name not in FIXTURE:
                    self.fail(number, f"unknown subparameter {name!r} in [{keyword}]")
                match = re.fullmatch(rf"{name}\s*=\s*(\S+)", text)
                if match is None:
                    self.fail(number, f"{name} wants '{name} = <value>'")
                if name in fixture:
                    self.fail(number, f"a second {name} (the first is on line {fixture[name][0]})")
                if rows:
                    self.fail(number, f"{name} after the rows of [{keyword}]: the fixture comes first")
                fixture[name] = (number, self.number(number, match.group(1), FIXTURE[name]))
                continue
            rows += 1
            if rows > MAX_WAVE_ROWS:
                self.fail(number, f"[{keyword}] has over {MAX_WAVE_ROWS} rows, koibis's own cap for a V-t table")
            tokens = text.split()
            if len(tokens) != 4:
                self.fail(number, f"a row of {len(tokens)} columns, want time, typ, min and max")
            time = self.number(number, tokens[0], "s")
            if not times and time != 0.0:
                self.fail(number, f"first time {tokens[0]}: a waveform starts at time 0")
            if times and time <= times[-1]:
                self.fail(number, f"time {tokens[0]} not above the row before: times must ascend")
            if tokens[1] == "NA":
                self.fail(number, f"NA in typ of [{keyword}]: IBIS needs every typ value")
            times.append(time)
            for column, token in zip(COLUMNS, tokens[1:]):
                columns[column].append((number, self.number(number, token, "V", na=True)))
        for name in FIXTURE:
            if name not in fixture:
                self.fail(block.line, f"[{keyword}] has no {name}")
        line_r, r_fixture = fixture["R_fixture"]
        if not r_fixture > 0:
            self.fail(line_r, f"R_fixture {r_fixture!r}: a fixture resistance is above zero")
        if rows < 2:
            self.fail(block.line, f"[{keyword}] has {rows} row(s): a V-t table needs at least two")
        for column in ("min", "max"):
            first_na = columns[column][0][1] is None
            for number, value in columns[column]:
                if (value is None) != first_na:
                    self.fail(number, f"{column} is NA in some rows of [{keyword}] only: want all numbers or all NA")
        waveform = Waveform(
            edge=edge,
            r_fixture=r_fixture,
            v_fixture={"typ": fixture["V_fixture"][1], "min": fixture["V_fixture_min"][1],
                       "max": fixture["V_fixture_max"][1]},
            time=tuple(times),
            columns={column: tuple(value for _, value in values) for column, values in columns.items()},
        )
        self.waveforms.append((block.line, waveform))

    do_rising_waveform = do_falling_waveform = do_waveform

    def do_end(self, block):
        pass

    # The model.

    def build(self, end: int) -> IbisModel:
        if self.model_type != "Input":
            for keyword in ("Pulldown", "Pullup", "Ramp"):
                if keyword not in self.blocks:
                    self.fail(end, f"no [{keyword}]: a {self.model_type} model needs one")
        for number, pin, model in self.pins:
            if model not in ("POWER", "GND", "NC", self.pad):
                self.fail(number, f"pin {pin} uses model {model}, which this file does not hold")
        if not any(model == self.pad for _, _, model in self.pins):
            self.fail(self.blocks["Pin"].line, f"no pin uses [Model] {self.pad}")

        note_line, noted = self.corner_note
        corners = {}
        for index, column in enumerate(COLUMNS):
            liberty, vcc, temp = noted[column]
            if not math.isclose(vcc, self.vccs[index], rel_tol=1e-9):
                self.fail(note_line, f"Corners note {column} vcc {vcc} differs from [Voltage Range]")
            if not math.isclose(temp, self.temps[index], rel_tol=1e-9, abs_tol=1e-12):
                self.fail(note_line, f"Corners note {column} temp {temp} differs from [Temperature Range]")

            def spec(name):
                return self.spec[name][1][index] if name in self.spec else None

            corners[column] = CornerRange(
                vcc=self.vccs[index],
                temp=self.temps[index],
                vmeas=spec("Vmeas"),
                vref=spec("Vref"),
                vinl=spec("Vinl"),
                vinh=spec("Vinh"),
                liberty=liberty,
            )
        params = {name: value for name, (_, value) in self.model_params.items()}
        return IbisModel(
            pad=self.pad,
            model_type=self.model_type,
            variant=self.variant,
            corners=corners,
            c_comp=dict(zip(COLUMNS, params["C_comp"])),
            tables=[self.tables[name] for name in TABLE_ORDER if name in self.tables],
            ramp=self.ramp,
            rref=params.get("Rref"),
            cref=params.get("Cref"),
            notes=self.notes,
            waveforms=[waveform for _, waveform in self.waveforms],
        )
