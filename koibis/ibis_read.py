"""Reader of koibis IBIS files."""

from __future__ import annotations

import dataclasses
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NoReturn

from koibis.ibis_format import (
    CARRIES,
    COMMAND_NOTE,
    CORNERS_NOTE,
    D_PORTS,
    DIALECT,
    DRIVER_TABLES,
    EXTERNAL_KEYWORDS,
    IBIS_VERSION,
    MAX_LINE,
    MAX_NAME,
    MAX_ROWS,
    MAX_WAVE_ROWS,
    MAX_WAVEFORMS,
    MODEL_TYPES,
    RAMP_EDGES,
    SCHEDULE_COLUMNS,
    TABLE_ORDER,
    THRESHOLDS,
    VARIANT_NOTE,
    WAVEFORMS,
    Carries,
    c_comp_by_value,
    check_subckt_file_name,
    format_number,
    names_dialect,
    parse_number,
    subckt_ports,
    version,
)
from koibis.model import (
    COLUMNS,
    EXTERNAL_CORNERS,
    SCHEDULED_TYPES,
    ExternalModel,
    IbisModel,
    IVTable,
    Ramp,
    RampEntry,
    Scheduled,
    Waveform,
)

# Name the section openers and the keywords a file needs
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
    "C Comp Corner",
    "Model Spec",
    "Temperature Range",
    "Voltage Range",
)

# Give the subparameters their units or words
EQUALS = {"Vinl": "V", "Vinh": "V", "Vmeas": "V", "Vref": "V", "Cref": "F", "Rref": "ohm"}  # "name = value"
WORDS = {"Model_type": MODEL_TYPES, "Polarity": ("Non-Inverting",), "Enable": ("Active-High",)}
SPEC = ("Vinl", "Vinh", "Vmeas", "Vref")
PACKAGE = {"R_pkg": "ohm", "L_pkg": "H", "C_pkg": "F"}
PIN_COLUMNS = ["signal_name", "model_name", "R_pin", "L_pin", "C_pin"]
FIXTURE = {"R_fixture": "ohm", "V_fixture": "V", "V_fixture_min": "V", "V_fixture_max": "V"}  # in written order
RANGES = {"Temperature Range": None, "Voltage Range": "V"}  # keyword -> unit

# Name what a scheduled model holds
SCHEDULED_WORDS = {"Model_type": tuple(SCHEDULED_TYPES.values()), "Polarity": WORDS["Polarity"]}
SCHEDULED_TABLES = {model_type: table for table, model_type in SCHEDULED_TYPES.items()}
SCHEDULED_KEYWORDS = (*RANGES, *SCHEDULED_TYPES, "Ramp")


class IbisError(ValueError):
    """A file the reader refuses; the message starts "<source>:<line>: "."""


class SubcircuitMissing(IbisError):
    """A subcircuit file that a Corner line of [External Model] names is not beside the IBIS file."""

    def __init__(self, message: str, path: Path):
        super().__init__(message)
        self.path = path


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

    # The name ibis_write reads from a Corner, so a model read back renders again.
    @property
    def iovdd(self) -> float:
        return self.vcc


def read(path: str | Path) -> IbisModel:
    """Read one koibis IBIS file; its [File Name] must be the file's own name.

    The subcircuit files of an [External Model] are read from beside it."""
    path = Path(path)
    text = path.read_bytes().decode("latin-1")  # any byte decodes; the line check names a non-ASCII one
    return _Reader(text, str(path), path.name, path.parent).run()


def parse(text: str, source: str = "<text>") -> IbisModel:
    """Read the text of one koibis IBIS file; source names it in errors. An [External Model] comes without texts."""
    return _Reader(text, source, None, None).run()


@dataclass
class _Block:
    keyword: str
    line: int
    rest: str
    rest_column: int
    body: list[tuple[int, str]] = field(default_factory=list)


@dataclass
class _Scheduled:
    """A scheduled [Model] as it is read."""

    name: str
    line: int
    params: dict[str, tuple[int, object]] = field(default_factory=dict)
    blocks: dict[str, _Block] = field(default_factory=dict)
    table: IVTable | None = None
    ramp: Ramp | None = None

    @property
    def model_type(self) -> str:
        return self.params["Model_type"][1]


@dataclass
class _Note:
    line: int
    indent: int
    text: str


class _Reader:
    """One file and what has been read of it."""

    def __init__(self, text: str, source: str, actual_name: str | None, folder: Path | None):
        self.source = source
        self.actual_name = actual_name
        self.folder = folder
        lines = text.split("\n")
        if lines and lines[-1] == "":
            lines.pop()
        self.lines = [line[:-1] if line.endswith("\r") else line for line in lines]
        self.blocks: dict[str, _Block] = {}
        self.sequence: list[_Block] = []

        # Hold the file header and [Component]
        self.notes: list[str] = []
        self.variant: str | None = None
        self.corner_note = None
        self.component: str | None = None
        self.pins: list[tuple[int, str, str]] = []

        # Hold the [Model]
        self.pad: str | None = None
        self.model_type: str | None = None
        self.model_params: dict[str, tuple[int, object]] = {}
        self.c_comp: dict[str, float | None] = {}  # [C Comp Corner]
        self.spec: dict[str, tuple[int, tuple[float | None, ...]]] = {}
        self.temps: list[float] = []
        self.vccs: list[float] = []
        self.tables: dict[str, IVTable] = {}
        self.ramp = None
        self.waveforms: list[tuple[int, Waveform]] = []

        # Hold [Driver Schedule] and its models
        self.schedule: dict[str, tuple[int, tuple[float | None, ...]]] = {}  # name -> (line, delays)
        self.scheduled: dict[str, _Scheduled] = {}
        self.current: _Scheduled | None = None

        # Hold [External Model]
        self.external: ExternalModel | None = None
        self.external_open: _Block | None = None  # until its [End External Model]
        self.corner_lines: dict[str, int] = {}  # column -> line of its Corner line
        self.ports_line: int | None = None

    def fail(self, line: int, message: str) -> NoReturn:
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

    @property
    def carries(self) -> Carries:
        return CARRIES[self.model_type]

    def run(self) -> IbisModel:
        blocks = self.split()
        if not blocks:
            self.fail(max(len(self.lines), 1), "no [IBIS Ver]: not an IBIS file")
        if blocks[0].keyword != "IBIS Ver":
            self.fail(blocks[0].line, f"[{blocks[0].keyword}] before [IBIS Ver]: the file must start with [IBIS Ver]")

        # Read each keyword in its place
        self.sequence = blocks
        section = 0
        for block in blocks:
            opened = self.external_open
            if opened is not None and block.keyword != "End External Model":
                self.fail(block.line, f"[{block.keyword}] before the [End External Model] of the [External Model] "
                          f"on line {opened.line}")
            if block.keyword == "Model" and "Model" in self.blocks:
                self.open_scheduled(block)
            elif self.current is not None and block.keyword != "End":
                self.read_scheduled(block)
            else:
                section = self.place(block, section)
                self.blocks.setdefault(block.keyword, block)
                KEYWORDS[block.keyword][1](self, block)

        # Check for missing keywords
        end = self.blocks["End"].line
        for keyword in REQUIRED:
            if keyword not in self.blocks:
                self.fail(end, f"no [{keyword}]")
        return _build(self, end)

    def place(self, block: _Block, section: int) -> int:
        """Check the place of a keyword in the file; returns its section."""
        first = self.blocks.get(block.keyword)
        if first is not None and block.keyword not in WAVEFORMS:
            self.fail(block.line, f"a second [{block.keyword}]; the first is on line {first.line}")
        rank = KEYWORDS[block.keyword][0]
        last = (*WAVEFORMS, *EXTERNAL_KEYWORDS)
        if self.waveforms and rank == 2 and block.keyword not in last:
            self.fail(block.line, f"[{block.keyword}] after the waveform on line {self.waveforms[0][0]}: "
                      "waveforms come last in a [Model], before an [External Model]")
        schedule = self.blocks.get("Driver Schedule")
        if schedule is not None and rank == 2 and block.keyword not in last:
            self.fail(block.line, f"[{block.keyword}] after [Driver Schedule] on line {schedule.line}: only waveforms "
                      "and an [External Model] follow it in the pad's own [Model]")
        external = self.blocks.get("External Model")
        if external is not None and rank == 2 and block.keyword not in EXTERNAL_KEYWORDS:
            self.fail(block.line, f"[{block.keyword}] after the [External Model] on line {external.line}: it comes "
                      "last in the pad's own [Model]")
        if rank < section:
            self.fail(block.line, f"[{block.keyword}] out of place: IBIS order is header, [Component], [Model]")
        for missing in range(section + 1, rank + 1):
            if block.keyword != SECTION_OPENERS[missing]:
                self.fail(block.line, f"no [{SECTION_OPENERS[missing]}] before [{block.keyword}]")
        return rank

    def open_scheduled(self, block: _Block) -> None:
        """Start a [Model] after the pad's own, which must be one of its [Driver Schedule]."""
        schedule = self.blocks.get("Driver Schedule")
        if schedule is None:
            self.fail(block.line, f"a second [Model]; the first is on line {self.blocks['Model'].line}, and only the "
                      "models of a [Driver Schedule] may follow it")
        self.close_scheduled()
        tokens = block.rest.split()
        if len(tokens) != 1:
            self.fail(block.line, f"[Model] takes 1 name, got {len(tokens)}")
        name = tokens[0]
        if name not in self.schedule:
            self.fail(block.line, f"[Model] {name} is not named in [Driver Schedule] on line {schedule.line}")
        if name in self.scheduled:
            self.fail(block.line, f"a second [Model] {name}; the first is on line {self.scheduled[name].line}")
        model = self.current = _Scheduled(name, block.line)

        # Read the subparameters
        for number, line in block.body:
            key, value = _model_subparameter(self, number, line, model.params, SCHEDULED_WORDS, name)
            model.params[key] = (number, value)
        for key in ("Model_type", "Polarity", "C_comp"):
            if key not in model.params:
                self.fail(block.line, f"scheduled [Model] {name} has no {key}")

        # Check C_comp against the pad's own
        line, given = model.params["C_comp"]
        line_top, top = self.model_params["C_comp"]
        for column, have, want in zip(COLUMNS, given, top):
            if (have is None) != (want is None) or (have is not None and not math.isclose(have, want, rel_tol=1e-9)):
                self.fail(line, f"C_comp {column} {format_number(have)} differs from the C_comp of [Model] {self.pad} "
                          f"on line {line_top} ({format_number(want)})")

    def read_scheduled(self, block: _Block) -> None:
        """Read a keyword inside a scheduled [Model]."""
        model, keyword = self.current, block.keyword
        if KEYWORDS[keyword][0] < 2:
            self.place(block, 2)
        if keyword not in SCHEDULED_KEYWORDS:
            self.fail(block.line, f"[{keyword}] in scheduled [Model] {model.name}: it holds only [Temperature Range], "
                      "[Voltage Range], one [Pulldown] or [Pullup], and [Ramp]")
        first = model.blocks.get(keyword)
        if first is not None:
            self.fail(block.line, f"a second [{keyword}] in scheduled [Model] {model.name}; the first is on line "
                      f"{first.line}")
        model.blocks[keyword] = block

        # Check the ranges against the pad's own
        if keyword in RANGES:
            top = self.blocks[keyword]
            wanted = self.temps if keyword == "Temperature Range" else self.vccs
            for column, have, want in zip(COLUMNS, _range_values(self, block), wanted):
                if not math.isclose(have, want, rel_tol=1e-9, abs_tol=1e-12):
                    self.fail(block.line, f"[{keyword}] {column} {format_number(have)} differs from the one of [Model] "
                              f"{self.pad} on line {top.line} ({format_number(want)})")
            return

        # Read the table or the ramp
        self.no_rest(block)
        if keyword == "Ramp":
            model.ramp = _read_ramp(self, block)
            return
        wanted = SCHEDULED_TABLES[model.model_type]
        if keyword != wanted:
            self.fail(block.line, f"[{keyword}] in scheduled [Model] {model.name} of Model_type {model.model_type}, "
                      f"which holds [{wanted}] only")
        model.table = _read_table(self, block)

    def close_scheduled(self) -> None:
        model = self.current
        if model is None:
            return
        for keyword in (*RANGES, SCHEDULED_TABLES[model.model_type], "Ramp"):
            if keyword not in model.blocks:
                self.fail(model.line, f"scheduled [Model] {model.name} has no [{keyword}]")
        self.scheduled[model.name] = model
        self.current = None

    def split(self) -> list[_Block]:
        """Split the lines into keyword blocks, skipping comments and blank lines."""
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
        for known in KEYWORDS:
            if known.lower() == key:
                return known
        self.fail(line, f"unknown keyword [{name}]")


# Read the file header


def _ibis_ver(reader: _Reader, block: _Block) -> None:
    # An older version is named at the first keyword it lacks, which says more than its number alone.
    (text,) = reader.one_line(block)
    found = version(text)
    if found is not None and found < version(IBIS_VERSION):
        newer = next((later for later in reader.sequence if later.keyword == "C Comp Corner"), None)
        if newer is not None:
            reader.fail(newer.line, f"[C Comp Corner] under [IBIS Ver] {text} (line {block.line}): IBIS defines it "
                        f"from {IBIS_VERSION} on")
    if found != version(IBIS_VERSION):
        reader.fail(block.line, f"[IBIS Ver] {text}: koibis reads IBIS {IBIS_VERSION} only")


def _file_name(reader: _Reader, block: _Block) -> None:
    (name,) = reader.one_line(block)
    if name != name.lower() or not name.endswith(".ibs"):
        reader.fail(block.line, f"[File Name] {name}: IBIS wants a lower-case name ending .ibs")
    if reader.actual_name is not None and name != reader.actual_name:
        reader.fail(block.line, f"[File Name] {name} differs from the file's name {reader.actual_name}")


def _file_rev(reader: _Reader, block: _Block) -> None:
    reader.one_line(block)


def _source(reader: _Reader, block: _Block) -> None:
    if not block.rest and not block.body:
        reader.fail(block.line, f"[{block.keyword}] is empty")


def _notes(reader: _Reader, block: _Block) -> None:
    for note in _join_notes(block):
        if "|" in note.text:
            reader.fail(note.line, "'|' inside a note: IBIS reads it as a comment")
        if note.text.startswith(VARIANT_NOTE):
            reader.variant = note.text.removeprefix(VARIANT_NOTE).strip()
        elif note.text.startswith(CORNERS_NOTE):
            reader.corner_note = _corners_note(reader, note)
        elif not note.text.startswith(COMMAND_NOTE):
            reader.notes.append(note.text)
    if not reader.variant:
        reader.fail(block.line, f"no {VARIANT_NOTE!r} line in [Notes]")
    if reader.corner_note is None:
        reader.fail(block.line, f"no {CORNERS_NOTE!r} line in [Notes]")


def _join_notes(block: _Block) -> list[_Note]:
    """The notes of [Notes], each with its deeper lines joined on."""
    notes: list[_Note] = []
    if block.rest:
        notes.append(_Note(block.line, block.rest_column, block.rest))
    for number, line in block.body:
        line = line.expandtabs()
        indent = len(line) - len(line.lstrip())
        if notes and indent > notes[-1].indent:
            notes[-1].text += " " + line.strip()
        else:
            notes.append(_Note(number, indent, line.strip()))
    return notes


def _corners_note(reader: _Reader, note: _Note):
    """The line of the "Corners: " note and, for each column, its Liberty corner, vcc and temperature."""
    parts = note.text.removeprefix(CORNERS_NOTE).split(", ")
    corners = {}
    for part, column in zip(parts, COLUMNS):
        tokens = part.split()
        if len(parts) != 3 or len(tokens) != 6 or tokens[0] != column or tokens[3:6:2] != ["V", "C"]:
            reader.fail(note.line, f"garbled Corners note: want '{column} <liberty> <vcc> V <temp> C' a column")
        vcc, temp = reader.number(note.line, tokens[2], None), reader.number(note.line, tokens[4], None)
        corners[column] = (tokens[1], vcc, temp)
    return note.line, corners


# Read [Component]


def _component(reader: _Reader, block: _Block) -> None:
    (reader.component,) = reader.one_line(block)


def _manufacturer(reader: _Reader, block: _Block) -> None:
    reader.one_line(block, None)


def _column_row(reader: _Reader, number: int, text: str, known, keyword: str, seen) -> list[str]:
    """The words of a subparameter row with typ, min and max, named once and known to the keyword."""
    tokens = text.split()
    if tokens[0] not in known:
        reader.fail(number, f"unknown subparameter {tokens[0]!r} in [{keyword}]")
    if len(tokens) != 4:
        reader.fail(number, f"{tokens[0]}: {len(tokens) - 1} columns, want typ, min and max")
    if tokens[0] in seen:
        reader.fail(number, f"a second {tokens[0]}")
    return tokens


def _package(reader: _Reader, block: _Block) -> None:
    reader.no_rest(block)
    seen = set()
    for number, line in block.body:
        tokens = _column_row(reader, number, line, PACKAGE, "Package", seen)
        seen.add(tokens[0])
        values = [reader.number(number, token, PACKAGE[tokens[0]], na=i > 0) for i, token in enumerate(tokens[1:])]
        # IbisModel holds no package, so a nonzero one could not be carried.
        if any(value not in (None, 0.0) for value in values):
            reader.fail(number, f"{tokens[0]} is not zero: koibis models hold no package")
    for name in PACKAGE:
        if name not in seen:
            reader.fail(block.line, f"[Package] has no {name}")


def _pin(reader: _Reader, block: _Block) -> None:
    if block.rest.split() not in (PIN_COLUMNS[:2], PIN_COLUMNS):
        reader.fail(block.line, f"[Pin] columns {block.rest!r}: want signal_name model_name [R_pin L_pin C_pin]")
    names = set()
    for number, line in block.body:
        tokens = line.split()
        if len(tokens) == 6:
            reader.fail(number, "pin R_pin, L_pin and C_pin: koibis models hold no package")
        if len(tokens) != 3:
            reader.fail(number, f"a [Pin] row of {len(tokens)} columns, want pin, signal_name, model_name")
        if tokens[0] in names:
            reader.fail(number, f"pin {tokens[0]} twice")
        names.add(tokens[0])
        reader.pins.append((number, tokens[0], tokens[2]))
    if not reader.pins:
        reader.fail(block.line, "[Pin] has no pins")


# Read [Model] and its subparameters


def _model(reader: _Reader, block: _Block) -> None:
    tokens = block.rest.split()
    if len(tokens) != 1:
        reader.fail(block.line, f"[Model] takes 1 name, got {len(tokens)}")
    reader.pad = tokens[0]
    if reader.pad != reader.component:
        reader.fail(block.line, f"[Model] {reader.pad} differs from [Component] {reader.component}: one pad a file")

    # Read the subparameters
    for number, line in block.body:
        name, value = _model_subparameter(reader, number, line, reader.model_params, WORDS)
        reader.model_params[name] = (number, value)
    for name in ("Model_type", "Polarity", "C_comp"):
        if name not in reader.model_params:
            reader.fail(block.line, f"[Model] {reader.pad} has no {name}")

    # Check them against the Model_type
    reader.model_type = reader.model_params["Model_type"][1]
    wanted = reader.carries.subparameters
    for name in ("Enable",) + tuple(EQUALS):
        if name in wanted and name not in reader.model_params:
            reader.fail(block.line, f"[Model] {reader.pad} of Model_type {reader.model_type} has no {name}")
        if name not in wanted and name in reader.model_params:
            reader.fail(reader.model_params[name][0], f"{name} on a model of Model_type {reader.model_type}")


def _model_subparameter(reader: _Reader, number: int, line: str, params: dict, words: dict,
                        scheduled: str | None = None) -> tuple[str, object]:
    """One subparameter of a [Model]; scheduled names a scheduled model, which takes only words and C_comp."""
    text = line.strip()
    match = re.fullmatch(r"(\S+?)\s*=\s*(\S+)", text)
    name = match.group(1) if match else text.split()[0]
    if scheduled is not None and name not in (*words, "C_comp"):
        reader.fail(number, f"{name} in scheduled [Model] {scheduled}: it holds only Model_type, Polarity and C_comp")
    if name in params:
        reader.fail(number, f"a second {name} (the first is on line {params[name][0]})")
    if name in EQUALS:
        if match is None:
            reader.fail(number, f"{name} wants '{name} = <value>'")
        return name, reader.number(number, match.group(2), EQUALS[name])
    if name in words:
        tokens = text.split()
        if len(tokens) != 2 or tokens[1] not in words[name]:
            reader.fail(number, f"{text!r}: want {name} followed by one of {', '.join(words[name])}")
        return name, tokens[1]
    if name == "C_comp":
        tokens = text.split()
        if len(tokens) != 4:
            reader.fail(number, f"C_comp: {len(tokens) - 1} columns, want typ, min and max")
        values = tuple(reader.number(number, token, "F", na=i > 0) for i, token in enumerate(tokens[1:]))
        if None not in values[1:] and values[1] > values[2]:
            reader.fail(number, f"C_comp min {tokens[2]} exceeds max {tokens[3]}: min holds the smallest value")
        return name, values
    reader.fail(number, f"unknown subparameter {name!r} in [Model]")


def _c_comp_corner(reader: _Reader, block: _Block) -> None:
    reader.no_rest(block)
    if "Model Spec" in reader.blocks:
        reader.fail(block.line, f"[C Comp Corner] after [Model Spec] (line {reader.blocks['Model Spec'].line}): "
                    "koibis puts it right after the C_comp row of [Model]")

    # Read each corner's own C_comp
    seen = set()
    for number, line in block.body:
        tokens = _column_row(reader, number, line, ("C_comp",), "C Comp Corner", seen)
        seen.add(tokens[0])
        for i, (column, token) in enumerate(zip(COLUMNS, tokens[1:])):
            value = reader.number(number, token, "F", na=i > 0)
            if value is not None and not value > 0:
                reader.fail(number, f"C_comp {column} of {token}: a capacitance is above zero")
            reader.c_comp[column] = value
        row = number
    if not seen:
        reader.fail(block.line, "[C Comp Corner] has no C_comp")

    # Check the C_comp row of [Model] against it
    line, given = reader.model_params["C_comp"]
    what = {"typ": "the typ value", "min": "the smallest value", "max": "the largest value"}
    for column, have, want in zip(COLUMNS, given, c_comp_by_value(reader.c_comp)):
        if (have is None) != (want is None) or (have is not None and not math.isclose(have, want, rel_tol=1e-9)):
            reader.fail(line, f"C_comp {column} {format_number(have)} is not {what[column]} of [C Comp Corner] on "
                        f"line {row} ({format_number(want)})")


def _model_spec(reader: _Reader, block: _Block) -> None:
    reader.no_rest(block)
    wanted = reader.carries.subparameters
    for number, line in block.body:
        tokens = line.split()
        if tokens[0] not in SPEC:
            reader.fail(number, f"unknown subparameter {tokens[0]!r} in [Model Spec]")
        if len(tokens) != 4:
            reader.fail(number, f"{tokens[0]}: {len(tokens) - 1} columns, want typ, min and max")
        if tokens[0] in reader.spec:
            reader.fail(number, f"a second {tokens[0]}")
        if tokens[0] not in wanted:
            reader.fail(number, f"{tokens[0]} on a model of Model_type {reader.model_type}")
        # A corner whose thresholds were not measured is NA in both rows.
        na = tokens[0] in THRESHOLDS
        values = tuple(reader.number(number, token, "V", na=na and i > 0) for i, token in enumerate(tokens[1:]))
        line_typ, typ = reader.model_params[tokens[0]]
        if not math.isclose(values[0], typ, rel_tol=1e-9, abs_tol=1e-15):
            reader.fail(number, f"{tokens[0]} typ {tokens[1]} differs from [Model] {tokens[0]} on line {line_typ}")
        reader.spec[tokens[0]] = (number, values)
    for name in SPEC:
        if name in wanted and name not in reader.spec:
            reader.fail(block.line, f"[Model Spec] has no {name}")

    # Check Vinl below Vinh in each corner
    if reader.carries.thresholds:
        (line_low, lows), (line_high, highs) = (reader.spec[name] for name in THRESHOLDS)
        line = max(line_low, line_high)
        for column, low, high in zip(COLUMNS, lows, highs):
            if (low is None) != (high is None):
                reader.fail(line, f"Vinl and Vinh: {column} is NA in one row only (lines {line_low} and {line_high})")
            if low is not None and not low < high:
                reader.fail(line, f"{column} Vinl {format_number(low)} V is not below Vinh {format_number(high)} V "
                            f"(lines {line_low} and {line_high})")


def _temperature_range(reader: _Reader, block: _Block) -> None:
    reader.temps = _range_values(reader, block)


def _voltage_range(reader: _Reader, block: _Block) -> None:
    reader.vccs = _range_values(reader, block)


def _range_values(reader: _Reader, block: _Block) -> list[float]:
    return [reader.number(block.line, token, RANGES[block.keyword]) for token in reader.one_line(block, 3)]


# Read the I-V tables and [Ramp]


def _table(reader: _Reader, block: _Block) -> None:
    reader.no_rest(block)
    name = block.keyword
    if not reader.carries.driver and name in DRIVER_TABLES:
        reader.fail(block.line, f"[{name}] on an Input model")
    table = _read_table(reader, block)

    # Check the order of the tables
    later = [other for other in reader.tables if TABLE_ORDER.index(other) > TABLE_ORDER.index(name)]
    if later:
        reader.fail(block.line, f"[{name}] after [{later[0]}]: the tables come in the order {', '.join(TABLE_ORDER)}")
    reader.tables[name] = table


def _read_table(reader: _Reader, block: _Block) -> IVTable:
    name, rows = block.keyword, block.body
    if not rows:
        reader.fail(block.line, f"[{name}] has no rows")

    # Read the rows
    voltages, columns = [], {column: [] for column in COLUMNS}
    for index, (number, line) in enumerate(rows):
        if index == MAX_ROWS:
            reader.fail(number, f"[{name}] has {len(rows)} rows, IBIS allows {MAX_ROWS}")
        tokens = line.split()
        if len(tokens) != 4:
            reader.fail(number, f"a row of {len(tokens)} columns, want voltage, typ, min and max")
        voltage = reader.number(number, tokens[0], "V")
        if voltages and voltage <= voltages[-1]:
            reader.fail(number, f"voltage {tokens[0]} not above the row before: voltages must ascend")
        if tokens[1] == "NA":
            where = "the first typ row" if index == 0 else "the last typ row" if index == len(rows) - 1 else "typ"
            reader.fail(number, f"NA in {where} of [{name}]: IBIS needs every typ value")
        voltages.append(voltage)
        for column, token in zip(COLUMNS, tokens[1:]):
            columns[column].append(reader.number(number, token, "A", na=True))
    return IVTable(name, tuple(voltages), {column: tuple(values) for column, values in columns.items()})


def _ramp(reader: _Reader, block: _Block) -> None:
    reader.no_rest(block)
    if not reader.carries.driver:
        reader.fail(block.line, "[Ramp] on an Input model")
    reader.ramp = _read_ramp(reader, block)


def _read_ramp(reader: _Reader, block: _Block) -> Ramp:
    edges, r_load = {}, None
    for number, line in block.body:
        text = line.strip()

        # Read R_load
        match = re.fullmatch(r"R_load\s*=\s*(\S+)", text)
        if match:
            if r_load is not None:
                reader.fail(number, "a second R_load")
            r_load = reader.number(number, match.group(1), "ohm")
            if not r_load > 0:
                reader.fail(number, f"R_load of {match.group(1)}: a load resistance is above 0 ohm")
            continue

        # Read dV/dt_r or dV/dt_f
        tokens = _column_row(reader, number, text, RAMP_EDGES, "Ramp", edges)
        if tokens[1] == "NA":
            reader.fail(number, f"{tokens[0]} typ is NA: IBIS needs a typ value")
        edges[tokens[0]] = {column: _ramp_entry(reader, number, token) for column, token in zip(COLUMNS, tokens[1:])}

    for name in RAMP_EDGES:
        if name not in edges:
            reader.fail(block.line, f"[Ramp] has no {name}")
    if r_load is None:
        reader.fail(block.line, "[Ramp] has no R_load")
    rise, fall = RAMP_EDGES
    return Ramp(r_load=r_load, rise=edges[rise], fall=edges[fall])


def _ramp_entry(reader: _Reader, line: int, text: str) -> RampEntry | None:
    if text == "NA":
        return None
    parts = text.split("/")
    if len(parts) != 2:
        reader.fail(line, f"garbled ramp entry {text!r}: want dv/dt")
    dv, dt = reader.number(line, parts[0], "V"), reader.number(line, parts[1], "s")
    if not (dv > 0 and dt > 0):
        reader.fail(line, f"ramp entry {text!r}: dv and dt must be above zero")
    return RampEntry(dv=dv, dt=dt)


# Read [Rising Waveform] and [Falling Waveform]


def _waveform(reader: _Reader, block: _Block) -> None:
    reader.no_rest(block)
    keyword, edge = block.keyword, WAVEFORMS[block.keyword]
    _check_waveform_place(reader, block, edge)

    # Read the fixture and the rows
    fixture: dict[str, tuple[int, float]] = {}
    times, columns = [], {column: [] for column in COLUMNS}
    for number, line in block.body:
        text = line.strip()
        name = re.split(r"[\s=]", text, maxsplit=1)[0]
        # Tell a subparameter (a word) from a row (a time)
        if not name:
            reader.fail(number, f"[{keyword}]: {text!r} is neither a subparameter nor a row")
        if name[0].isalpha() and name != "NA":
            _fixture_subparameter(reader, keyword, number, text, name, fixture, rows=len(times))
        else:
            _waveform_row(reader, keyword, number, text, times, columns)

    # Check the fixture and the rows
    for name in FIXTURE:
        if name not in fixture:
            reader.fail(block.line, f"[{keyword}] has no {name}")
    line_r, r_fixture = fixture["R_fixture"]
    if not r_fixture > 0:
        reader.fail(line_r, f"R_fixture {r_fixture!r}: a fixture resistance is above zero")
    if len(times) < 2:
        reader.fail(block.line, f"[{keyword}] has {len(times)} row(s): a V-t table needs at least two")
    for column in ("min", "max"):
        first_na = columns[column][0][1] is None
        for number, value in columns[column]:
            if (value is None) != first_na:
                reader.fail(number, f"{column} is NA in some rows of [{keyword}] only: want all numbers or all NA")

    waveform = Waveform(
        edge=edge,
        r_fixture=r_fixture,
        v_fixture={"typ": fixture["V_fixture"][1], "min": fixture["V_fixture_min"][1],
                   "max": fixture["V_fixture_max"][1]},
        time=tuple(times),
        columns={column: tuple(value for _, value in values) for column, values in columns.items()},
    )
    reader.waveforms.append((block.line, waveform))


def _check_waveform_place(reader: _Reader, block: _Block, edge: str) -> None:
    keyword = block.keyword
    if not reader.carries.driver:
        reader.fail(block.line, f"[{keyword}] on an Input model")
    if reader.ramp is None:
        reader.fail(block.line, f"[{keyword}] before [Ramp]: IBIS puts the waveforms after [Ramp]")
    if len(reader.waveforms) == MAX_WAVEFORMS:
        reader.fail(block.line, f"waveform {MAX_WAVEFORMS + 1}: koibis's own cap is {MAX_WAVEFORMS} a model")
    falling = next((line for line, waveform in reader.waveforms if waveform.edge == "falling"), None)
    if edge == "rising" and falling is not None:
        reader.fail(block.line, f"[{keyword}] after the [Falling Waveform] on line {falling}: rising ones come first")


def _fixture_subparameter(reader: _Reader, keyword: str, number: int, text: str, name: str, fixture: dict,
                          rows: int) -> None:
    if name not in FIXTURE:
        reader.fail(number, f"unknown subparameter {name!r} in [{keyword}]")
    match = re.fullmatch(rf"{name}\s*=\s*(\S+)", text)
    if match is None:
        reader.fail(number, f"{name} wants '{name} = <value>'")
    if name in fixture:
        reader.fail(number, f"a second {name} (the first is on line {fixture[name][0]})")
    if rows:
        reader.fail(number, f"{name} after the rows of [{keyword}]: the fixture comes first")
    fixture[name] = (number, reader.number(number, match.group(1), FIXTURE[name]))


def _waveform_row(reader: _Reader, keyword: str, number: int, text: str, times: list[float], columns: dict) -> None:
    if len(times) == MAX_WAVE_ROWS:
        reader.fail(number, f"[{keyword}] has over {MAX_WAVE_ROWS} rows, koibis's own cap for a V-t table")
    tokens = text.split()
    if len(tokens) != 4:
        reader.fail(number, f"a row of {len(tokens)} columns, want time, typ, min and max")
    time = reader.number(number, tokens[0], "s")
    if not times and time != 0.0:
        reader.fail(number, f"first time {tokens[0]}: a waveform starts at time 0")
    if times and time <= times[-1]:
        reader.fail(number, f"time {tokens[0]} not above the row before: times must ascend")
    if tokens[1] == "NA":
        reader.fail(number, f"NA in typ of [{keyword}]: IBIS needs every typ value")
    times.append(time)
    for column, token in zip(COLUMNS, tokens[1:]):
        columns[column].append((number, reader.number(number, token, "V", na=True)))


# Read [Driver Schedule]


def _driver_schedule(reader: _Reader, block: _Block) -> None:
    reader.no_rest(block)
    if not reader.carries.driver:
        reader.fail(block.line, f"[Driver Schedule] on an {reader.model_type} model")
    if reader.ramp is None:
        reader.fail(block.line, "[Driver Schedule] before [Ramp]: koibis puts it after the pad's own [Ramp]")
    for keyword in ("C Comp Corner", "Model Spec", *RANGES):
        if keyword not in reader.blocks:
            reader.fail(block.line, f"no [{keyword}] before [Driver Schedule]: only waveforms may follow it")
    # The scheduled models carry the pad's Pulldown and Pullup, so its own would drive twice.
    for keyword in DRIVER_TABLES:
        if keyword in reader.tables:
            reader.fail(reader.blocks[keyword].line, f"[{keyword}] in [Model] {reader.pad}, which has a "
                        f"[Driver Schedule] on line {block.line}: its scheduled models hold the pad's [{keyword}]")

    # Read the rows
    for number, line in block.body:
        tokens = line.split()
        if len(tokens) != 5:
            reader.fail(number, f"a [Driver Schedule] row of {len(tokens)} columns, want Model_name, "
                        f"{', '.join(SCHEDULE_COLUMNS)}")
        name = tokens[0]
        if len(name) > MAX_NAME:
            reader.fail(number, f"scheduled model name {name}: {len(name)} characters, IBIS allows {MAX_NAME}")
        if name == reader.pad:
            reader.fail(number, f"scheduled model {name} is the pad's own [Model]")
        if name in reader.schedule:
            reader.fail(number, f"scheduled model {name} twice; the first is on line {reader.schedule[name][0]}")
        delays = []
        for column, token in zip(SCHEDULE_COLUMNS, tokens[1:]):
            delay = reader.number(number, token, "s", na=True)
            if delay is not None and delay < 0:
                reader.fail(number, f"{column} of {token}: a delay is never negative")
            delays.append(delay)
        if all(delay is None for delay in delays):
            reader.fail(number, f"every delay of {name} is NA, so it never switches")
        reader.schedule[name] = (number, tuple(delays))
    if not reader.schedule:
        reader.fail(block.line, "[Driver Schedule] has no rows")


# Read [External Model]


def _external_model(reader: _Reader, block: _Block) -> None:
    reader.no_rest(block)
    reader.external_open = block
    names = {name: column for column, name in EXTERNAL_CORNERS.items()}
    language = ports = None
    corners: dict[str, tuple[int, str, str]] = {}  # column -> (line, file name, circuit name)
    rows: list[tuple[int, list[str]]] = []
    for number, line in block.body:
        tokens = line.split()
        key = tokens[0]
        if key == "Language":
            if language is not None:
                reader.fail(number, f"a second Language (the first is on line {language})")
            if tokens[1:] != ["SPICE"]:
                reader.fail(number, f"Language {' '.join(tokens[1:])}: koibis writes SPICE subcircuits only")
            language = number
        elif key == "Corner":
            if len(tokens) != 4 or tokens[1] not in names:
                reader.fail(number, f"garbled Corner line: want Corner, one of {', '.join(names)}, a file name and a "
                            "circuit name")
            column = names[tokens[1]]
            if column in corners:
                reader.fail(number, f"a second Corner {tokens[1]} (the first is on line {corners[column][0]})")
            try:
                check_subckt_file_name(tokens[2])
            except ValueError as error:
                reader.fail(number, str(error))
            corners[column] = (number, tokens[2], tokens[3])
        elif key == "Ports":
            if ports is not None:
                reader.fail(number, f"a second Ports line (the first is on line {ports[0]})")
            if len(tokens) == 1:
                reader.fail(number, "Ports names no port")
            twice = next((port for port in tokens[1:] if tokens[1:].count(port) > 1), None)
            if twice is not None:
                reader.fail(number, f"port {twice} twice on the Ports line")
            ports = (number, tuple(tokens[1:]))
        elif key == "D_to_A":
            if len(tokens) != 9:
                reader.fail(number, f"a D_to_A line of {len(tokens) - 1} fields, want d_port, port1, port2, vlow, "
                            "vhigh, trise, tfall and corner_name")
            rows.append((number, tokens))
        else:
            reader.fail(number, f"{key!r} in [External Model]: it holds Language, Corner, Ports and D_to_A lines only")

    # Check what the block needs
    if language is None:
        reader.fail(block.line, "[External Model] has no Language")
    if "typ" not in corners:
        reader.fail(block.line, "[External Model] has no Corner Typ")
    if ports is None:
        reader.fail(block.line, "[External Model] has no Ports line")
    reader.corner_lines = {column: corners[column][0] for column in COLUMNS if column in corners}
    reader.ports_line = ports[0]

    # Read the D_to_A lines
    seen: dict[tuple[str, str], int] = {}
    first: dict[str, tuple[int, str]] = {}  # d_port -> (line, port) of its first D_to_A line
    common = None  # (line, port2, vlow, vhigh, trise, tfall) of the first D_to_A line
    for number, tokens in rows:
        d_port, port, reference, name = tokens[1], tokens[2], tokens[3], tokens[8]
        if d_port not in D_PORTS:
            reader.fail(number, f"d_port {d_port}: want {' or '.join(D_PORTS)}")
        if d_port == "D_enable" and not reader.carries.enable:
            reader.fail(number, f"D_to_A D_enable on a model of Model_type {reader.model_type}, which has no enable")
        for found in (port, reference):
            if found not in ports[1]:
                reader.fail(number, f"port {found} is not on the Ports line (line {ports[0]})")
        if port == reference:
            reader.fail(number, f"D_to_A {d_port} drives {port} against itself")
        values = [reader.number(number, token, unit) for token, unit in zip(tokens[4:8], ("V", "V", "s", "s"))]
        if not values[1] > values[0]:
            reader.fail(number, f"vhigh {tokens[5]} is not above vlow {tokens[4]}")
        if not (values[2] > 0 and values[3] > 0):
            reader.fail(number, f"trise {tokens[6]} and tfall {tokens[7]} must be above zero")
        if name not in names:
            reader.fail(number, f"corner {name}: want one of {', '.join(names)}")
        if names[name] not in corners:
            reader.fail(number, f"D_to_A of corner {name}, which has no Corner line")
        if (d_port, name) in seen:
            reader.fail(number, f"a second D_to_A {d_port} {name} (the first is on line {seen[(d_port, name)]})")
        seen[(d_port, name)] = number

        # Check it against the first line of its d_port and the first line of all
        line, driven = first.setdefault(d_port, (number, port))
        if port != driven:
            reader.fail(number, f"D_to_A {d_port} {name} drives {port}, but line {line} drives {driven}")
        common = common or (number, reference, *values)
        if reference != common[1] or not all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(values, common[2:])):
            reader.fail(number, f"D_to_A {d_port} {name}: port2, vlow, vhigh, trise or tfall differs from line "
                        f"{common[0]}, and every corner takes the same values")
    if len(first) == 2 and first["D_drive"][1] == first["D_enable"][1]:
        reader.fail(first["D_enable"][0], "D_drive and D_enable drive the same port")

    # Check that each Corner line has its D_to_A lines
    wanted = D_PORTS if reader.carries.enable else D_PORTS[:1]
    for column, (number, _, _) in corners.items():
        for d_port in wanted:
            if (d_port, EXTERNAL_CORNERS[column]) not in seen:
                reader.fail(number, f"Corner {EXTERNAL_CORNERS[column]} has no D_to_A {d_port} line")

    # Hold the model, without the texts of its files
    _, reference, vlow, vhigh, trise, tfall = common
    reader.external = ExternalModel(
        corners={column: corners[column][1:] for column in COLUMNS if column in corners},
        ports=ports[1],
        d_to_a={d_port: first[d_port][1] for d_port in D_PORTS if d_port in first},
        reference=reference,
        vlow=vlow,
        vhigh=vhigh,
        trise=trise,
        tfall=tfall,
    )


def _end_external_model(reader: _Reader, block: _Block) -> None:
    if reader.external_open is None:
        reader.fail(block.line, "[End External Model] without an [External Model] before it")
    reader.no_rest(block)
    if block.body:
        reader.fail(block.body[0][0], "a line after [End External Model]")
    reader.external_open = None


def _external_texts(reader: _Reader, external: ExternalModel) -> dict[str, str]:
    """The text of each subcircuit file beside the IBIS file, checked against its Corner line and Ports."""
    texts = {}
    for column, (name, circuit) in external.corners.items():
        line = reader.corner_lines[column]
        path = reader.folder / name
        if name not in texts:
            if not path.is_file():
                raise SubcircuitMissing(f"{reader.source}:{line}: {name} is missing beside the IBIS file", path)
            try:
                texts[name] = path.read_bytes().decode("ascii")
            except UnicodeDecodeError:
                reader.fail(line, f"{name}: a character that is not ASCII")
        try:
            found = subckt_ports(texts[name], circuit)
        except ValueError as error:
            reader.fail(line, f"{name}: {error}")
        if found != external.ports:
            reader.fail(line, f"{name}: .subckt {circuit} has the ports {' '.join(found)}, not those of the Ports "
                        f"line on line {reader.ports_line}")
    return texts


def _end(reader: _Reader, block: _Block) -> None:
    reader.close_scheduled()
    schedule = reader.blocks.get("Driver Schedule")
    for name, (number, _) in reader.schedule.items():
        if name not in reader.scheduled:
            reader.fail(schedule.line, f"no [Model] {name}, which [Driver Schedule] names on line {number}")


# Give each keyword its section (0 file header, 1 [Component], 2 [Model], 3 [End]) and its reader
KEYWORDS = {
    "IBIS Ver": (0, _ibis_ver),
    "File Name": (0, _file_name),
    "File Rev": (0, _file_rev),
    "Source": (0, _source),
    "Notes": (0, _notes),
    "Disclaimer": (0, _source),
    "Component": (1, _component),
    "Manufacturer": (1, _manufacturer),
    "Package": (1, _package),
    "Pin": (1, _pin),
    "Model": (2, _model),
    "C Comp Corner": (2, _c_comp_corner),
    "Model Spec": (2, _model_spec),
    "Temperature Range": (2, _temperature_range),
    "Voltage Range": (2, _voltage_range),
    **{name: (2, _table) for name in TABLE_ORDER},
    "Ramp": (2, _ramp),
    "Driver Schedule": (2, _driver_schedule),
    **{name: (2, _waveform) for name in WAVEFORMS},
    "External Model": (2, _external_model),
    "End External Model": (2, _end_external_model),
    "End": (3, _end),
}


# Build the model


def _build(reader: _Reader, end: int) -> IbisModel:
    _check_drivers_and_pins(reader, end)
    params = {name: value for name, (_, value) in reader.model_params.items()}
    thresholds = {}
    if reader.carries.thresholds:
        lows, highs = (reader.spec[name][1] for name in THRESHOLDS)
        thresholds = {column: None if low is None else (low, high) for column, low, high in zip(COLUMNS, lows, highs)}

    # Check the notes and the files of [External Model]
    external = reader.external
    if external is not None:
        if not names_dialect(reader.notes):
            reader.fail(reader.blocks["Notes"].line, f"no note names {DIALECT}, whose dialect the subcircuits of the "
                        f"[External Model] on line {reader.blocks['External Model'].line} are written in")
        if reader.folder is not None:
            external = dataclasses.replace(external, texts=_external_texts(reader, external))
    return IbisModel(
        pad=reader.pad,
        model_type=reader.model_type,
        variant=reader.variant,
        corners=_corner_ranges(reader),
        c_comp={column: reader.c_comp[column] for column in COLUMNS},
        tables=[reader.tables[name] for name in TABLE_ORDER if name in reader.tables],
        ramp=reader.ramp,
        rref=params.get("Rref"),
        cref=params.get("Cref"),
        notes=reader.notes,
        waveforms=[waveform for _, waveform in reader.waveforms],
        thresholds=thresholds,
        schedule=[
            Scheduled(name, reader.scheduled[name].table, reader.scheduled[name].ramp, *delays)
            for name, (_, delays) in reader.schedule.items()
        ],
        external=external,
    )


def _check_drivers_and_pins(reader: _Reader, end: int) -> None:
    if reader.carries.driver:
        # With a schedule the scheduled models hold the tables.
        needed = ("Ramp",) if reader.schedule else DRIVER_TABLES + ("Ramp",)
        for keyword in needed:
            if keyword not in reader.blocks:
                reader.fail(end, f"no [{keyword}]: a {reader.model_type} model needs one")
    for number, pin, model in reader.pins:
        if model in reader.schedule:
            reader.fail(number, f"pin {pin} uses scheduled model {model}: the pin of the pad uses [Model] {reader.pad}")
        if model not in ("POWER", "GND", "NC", reader.pad):
            reader.fail(number, f"pin {pin} uses model {model}, which this file does not hold")
    if not any(model == reader.pad for _, _, model in reader.pins):
        reader.fail(reader.blocks["Pin"].line, f"no pin uses [Model] {reader.pad}")


def _corner_ranges(reader: _Reader) -> dict[str, CornerRange]:
    """The corners of the file, with the "Corners: " note checked against the ranges."""
    note_line, noted = reader.corner_note
    corners = {}
    for index, column in enumerate(COLUMNS):
        liberty, vcc, temp = noted[column]
        if not math.isclose(vcc, reader.vccs[index], rel_tol=1e-9):
            reader.fail(note_line, f"Corners note {column} vcc {vcc} differs from [Voltage Range]")
        if not math.isclose(temp, reader.temps[index], rel_tol=1e-9, abs_tol=1e-12):
            reader.fail(note_line, f"Corners note {column} temp {temp} differs from [Temperature Range]")

        def spec(name):
            return reader.spec[name][1][index] if name in reader.spec else None

        corners[column] = CornerRange(
            vcc=reader.vccs[index],
            temp=reader.temps[index],
            vmeas=spec("Vmeas"),
            vref=spec("Vref"),
            vinl=spec("Vinl"),
            vinh=spec("Vinh"),
            liberty=liberty,
        )
    return corners
