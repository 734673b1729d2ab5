"""Write one pad's IbisModel as an IBIS 5.0 file: one [Component], one [Model].

The text is a pure function of the model and the command that made it: no date, one number format, "\\n" line
ends. A rebuild gives the same bytes, so a diff of ibis/ shows only what the data changed.

Every number goes through format_number: E notation with 6 decimals, NA for None. The writer refuses what IBIS or
koibis.ibis_read would refuse, rather than write a file that one of them turns away.

[Notes] lines: each note starts at column 18; a note too long for one line goes on at column 20. The reader joins
the deeper lines back onto their note. The last three notes are the writer's own: "Variant: ", "Corners: " and
"Command: ".

[Rising Waveform] and [Falling Waveform] follow [Ramp]: all rising ones first, then all falling ones, each edge in
the order of IbisModel.waveforms. Each holds R_fixture, V_fixture (typ), V_fixture_min and V_fixture_max, then
"time V(typ) V(min) V(max)" rows. Nothing else of the fixture is written: koibis models have no C_fixture,
L_fixture or DUT parts.
"""

from __future__ import annotations

import math
import numbers
import re
import textwrap
from pathlib import Path

from koibis.model import COLUMNS, TABLE_ORDER, IbisModel, Waveform

IBIS_VER = "5.0"
FILE_REV = "0.1"
SOURCE = "koibis: ngspice runs of the IHP SG13G2 kit netlist (sg13g2_io.spi)"
DISCLAIMER = "A study model: see the koibis README for its measured errors."
MANUFACTURER = "IHP SG13G2 open kit, characterised by koibis"

MODEL_TYPES = ("Input", "Output", "3-state", "I/O")
# The writer's own [Notes] lines; a model's notes may not start with these, or the reader could not tell them apart.
OWN_NOTES = ("Variant: ", "Corners: ", "Command: ")

MAX_LINE = 120  # IBIS line length limit
MAX_ROWS = 100  # IBIS limit for the rows of an I-V table
MAX_NAME = 40  # IBIS limit for a [Model] name and for a file base name
# koibis's own caps for V-t tables, not IBIS limits.
MAX_WAVE_ROWS = 150
MAX_WAVEFORMS = 100  # rising and falling together
WAVE_KEYWORDS = {"rising": "Rising Waveform", "falling": "Falling Waveform"}

KEY_WIDTH = 17  # keyword and subparameter column
RANGE_WIDTH = 22  # [Temperature Range] and [Voltage Range] are longer than KEY_WIDTH
CELL_WIDTH = 15  # one number with its sign and a 3-digit exponent, and a space
RAMP_WIDTH = 27  # dv/dt
NOTE_INDENT = " " * KEY_WIDTH
NOTE_MORE = " " * (KEY_WIDTH + 2)

# Characters IBIS allows in a file name (lower case only before IBIS 7.0).
_FILE_CHARS = re.compile(r"[a-z0-9_^$~!#%&\-{}()@'`]+")


def file_name(pad: str) -> str:
    """The IBIS file name of a pad: lower case, as IBIS wants, with the .ibs extension."""
    base = pad.lower()
    if not _FILE_CHARS.fullmatch(base):
        raise ValueError(f"pad {pad!r}: its lower-case name holds a character IBIS does not allow in a file name")
    if len(base) > MAX_NAME:
        raise ValueError(f"pad {pad!r}: file base name of {len(base)} characters, IBIS allows {MAX_NAME}")
    return base + ".ibs"


def format_number(x: float | None) -> str:
    """The one number format of a koibis IBIS file; NA for None."""
    if x is None:
        return "NA"
    if isinstance(x, bool) or not isinstance(x, numbers.Real):
        raise ValueError(f"not a number: {x!r}")
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"not a finite number: {x!r}")
    if x == 0.0:
        x = 0.0  # -0.0 would print as -0.000000e+00
    return f"{x:.6e}"


def _value(x: float | None, where: str) -> str:
    # A number where IBIS allows no NA.
    if x is None:
        raise ValueError(f"{where}: None where IBIS needs a number")
    try:
        return format_number(x)
    except ValueError as error:
        raise ValueError(f"{where}: {error}") from None


def render(model: IbisModel, command: str) -> str:
    """The whole text of the IBIS file of one model."""
    _check_model(model, command)
    lines = []
    lines += _header(model, command)
    lines += _component(model)
    lines += _model(model)
    lines.append("[End]")
    for number, line in enumerate(lines, 1):
        if len(line) > MAX_LINE:
            raise ValueError(f"{model.pad}: line {number} is {len(line)} characters, IBIS allows {MAX_LINE}: {line!r}")
    return "\n".join(lines) + "\n"


def write(model: IbisModel, path: str | Path, command: str) -> None:
    """Write the IBIS file of one model; the file name must be file_name(model.pad)."""
    path = Path(path)
    expected = file_name(model.pad)
    if path.name != expected:
        raise ValueError(f"{path}: the IBIS file of {model.pad} must be named {expected}")
    text = render(model, command)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", encoding="ascii", newline="\n") as handle:
        handle.write(text)


def _check_model(model: IbisModel, command: str) -> None:
    pad = model.pad
    if model.model_type not in MODEL_TYPES:
        raise ValueError(f"{pad}: Model_type {model.model_type!r} is not one of {', '.join(MODEL_TYPES)}")
    if not pad or not pad.isascii() or not pad.isprintable() or any(c.isspace() for c in pad) or "|" in pad:
        raise ValueError(f"pad name {pad!r}: IBIS wants one word of printable ASCII")
    if len(pad) > MAX_NAME:
        raise ValueError(f"pad name {pad!r}: {len(pad)} characters, IBIS allows {MAX_NAME} for a [Model] name")
    file_name(pad)
    if set(model.corners) != set(COLUMNS):
        raise ValueError(f"{pad}: corners {sorted(model.corners)}, want {list(COLUMNS)}")
    for column in COLUMNS:
        # A Corner names its own column; a swapped pair would put slow numbers under max.
        if getattr(model.corners[column], "column", column) != column:
            raise ValueError(f"{pad}: the {column} corner says it is {model.corners[column].column}")
        liberty = model.corners[column].liberty
        if not liberty or not liberty.isascii() or not liberty.isprintable() or any(c in liberty for c in " ,|"):
            raise ValueError(f"{pad} {column}: Liberty corner name {liberty!r} must be one word")
    if set(model.c_comp) != set(COLUMNS):
        raise ValueError(f"{pad}: C_comp columns {sorted(model.c_comp)}, want {list(COLUMNS)}")
    if model.c_comp["typ"] is None:
        raise ValueError(f"{pad}: C_comp typ is None; IBIS needs a typ value")

    names = [table.name for table in model.tables]
    for name in set(names):
        if names.count(name) > 1:
            raise ValueError(f"{pad}: [{name}] appears {names.count(name)} times")
    if model.waveforms and model.model_type == "Input":
        raise ValueError(f"{pad}: an Input model has no [Rising Waveform] or [Falling Waveform]")
    if model.waveforms and model.ramp is None:
        raise ValueError(f"{pad}: waveforms without [Ramp]; IBIS puts them after the [Ramp] of a driver")
    if model.model_type == "Input":
        for name in ("Pulldown", "Pullup"):
            if name in names:
                raise ValueError(f"{pad}: an Input model has no [{name}]")
        if model.ramp is not None:
            raise ValueError(f"{pad}: an Input model has no [Ramp]")
    else:
        for name in ("Pulldown", "Pullup"):
            if name not in names:
                raise ValueError(f"{pad}: a {model.model_type} model needs [{name}]")
        if model.ramp is None:
            raise ValueError(f"{pad}: a {model.model_type} model needs [Ramp]")
    for table in model.tables:
        _check_table(pad, table)
    if model.ramp is not None:
        _check_ramp(pad, model.ramp)
    _check_waveforms(model)

    _check_text(pad, "variant", model.variant)
    _check_text(pad, "command", command)
    for note in model.notes:
        _check_text(pad, "note", note)
        if note.startswith(OWN_NOTES):
            raise ValueError(f"{pad}: note {note!r} starts like the writer's own Variant, Corners or Command line")


def _check_table(pad: str, table) -> None:
    where = f"{pad} [{table.name}]"
    rows = len(table.voltage)
    if rows == 0:
        raise ValueError(f"{where}: no rows")
    if rows > MAX_ROWS:
        raise ValueError(f"{where}: {rows} rows, IBIS allows {MAX_ROWS}")
    typ = table.columns["typ"]
    if typ[0] is None:
        raise ValueError(f"{where}: typ is NA in the first row")
    if typ[-1] is None:
        raise ValueError(f"{where}: typ is NA in the last row")
    for row, value in enumerate(typ, 1):
        if value is None:
            raise ValueError(f"{where}: typ is NA in row {row}; IBIS needs every typ value")


def _check_ramp(pad: str, ramp) -> None:
    for edge, entries in (("dV/dt_r", ramp.rise), ("dV/dt_f", ramp.fall)):
        if set(entries) != set(COLUMNS):
            raise ValueError(f"{pad} [Ramp] {edge}: columns {sorted(entries)}, want {list(COLUMNS)}")
        if entries["typ"] is None:
            raise ValueError(f"{pad} [Ramp] {edge}: typ is None; IBIS needs a typ value")
        for column in COLUMNS:
            entry = entries[column]
            if entry is None:
                continue
            _value(entry.dv, f"{pad} [Ramp] {edge} {column} dv")
            _value(entry.dt, f"{pad} [Ramp] {edge} {column} dt")
            # IBIS writes both edges as positive magnitudes.
            if not (entry.dv > 0 and entry.dt > 0):
                raise ValueError(f"{pad} [Ramp] {edge} {column}: dv {entry.dv!r} and dt {entry.dt!r} must be > 0")
    _value(ramp.r_load, f"{pad} [Ramp] R_load")
    if not ramp.r_load > 0:
        raise ValueError(f"{pad} [Ramp]: R_load {ramp.r_load!r} must be > 0")


def _check_waveforms(model: IbisModel) -> None:
    pad = model.pad
    if len(model.waveforms) > MAX_WAVEFORMS:
        raise ValueError(f"{pad}: {len(model.waveforms)} waveforms; koibis's own cap is {MAX_WAVEFORMS} a model")
    for index, waveform in enumerate(model.waveforms, 1):
        if not isinstance(waveform, Waveform):
            raise ValueError(f"{pad}: waveform {index} is a {type(waveform).__name__}, not a Waveform")
        _check_waveform(f"{pad} waveform {index} [{WAVE_KEYWORDS[waveform.edge]}]", waveform)


def _check_waveform(where: str, waveform: Waveform) -> None:
    _value(waveform.r_fixture, f"{where} R_fixture")
    if not waveform.r_fixture > 0:
        raise ValueError(f"{where}: R_fixture {waveform.r_fixture!r} must be > 0")
    for column in COLUMNS:
        _value(waveform.v_fixture[column], f"{where} V_fixture {column}")
    rows = len(waveform.time)
    if rows < 2:
        raise ValueError(f"{where}: {rows} row(s); a V-t table needs at least two")
    if rows > MAX_WAVE_ROWS:
        raise ValueError(f"{where}: {rows} rows; koibis's own cap for a V-t table is {MAX_WAVE_ROWS}")
    for row, time in enumerate(waveform.time, 1):
        _value(time, f"{where} row {row} time")
    if waveform.time[0] != 0.0:
        raise ValueError(f"{where}: the first time is {waveform.time[0]!r}; a waveform starts at time 0")
    for row, value in enumerate(waveform.columns["typ"], 1):
        if value is None:
            raise ValueError(f"{where}: typ is NA in row {row}; IBIS needs every typ value")
    # koibis's own rule, stricter than IBIS: a min or max column is all numbers or all NA.
    for column in ("min", "max"):
        values = waveform.columns[column]
        if any(value is None for value in values) and not all(value is None for value in values):
            row = next(row for row, value in enumerate(values, 1) if value is None)
            raise ValueError(f"{where}: {column} is NA in row {row} but not in every row; want all numbers or all NA")
        for row, value in enumerate(values, 1):
            _na(value, f"{where} row {row} {column}")


def _check_text(pad: str, what: str, text: str) -> None:
    # The reader joins wrapped lines with one space, so only single-spaced text comes back as it went in.
    if not isinstance(text, str) or not text:
        raise ValueError(f"{pad}: empty {what}")
    if not text.isascii() or not text.isprintable():
        raise ValueError(f"{pad}: {what} {text!r} is not printable ASCII")
    if " ".join(text.split()) != text:
        raise ValueError(f"{pad}: {what} {text!r} has leading, trailing or repeated spaces")
    if "|" in text:
        raise ValueError(f"{pad}: {what} {text!r} holds '|', the IBIS comment character")


def _cells(cells, widths) -> str:
    # Every cell but the last is padded to its width and keeps at least one space after it.
    parts = [str(cell).ljust(width - 1) + " " for cell, width in zip(cells[:-1], widths)]
    return "".join(parts) + str(cells[-1])


def _key(keyword: str, value: str = "") -> str:
    return _cells([keyword, value], [KEY_WIDTH]).rstrip()


def _column_row(name: str, cells) -> str:
    return _cells([name] + list(cells), [KEY_WIDTH] + [CELL_WIDTH] * 2)


def _column_header(first: str, heads=COLUMNS) -> str:
    return _cells([f"| {first}"] + list(heads), [KEY_WIDTH] + [CELL_WIDTH] * 2)


def _notes(model: IbisModel, command: str) -> list[str]:
    corners = ", ".join(
        f"{column} {model.corners[column].liberty} {format_number(model.corners[column].iovdd)} V "
        f"{format_number(model.corners[column].temp)} C"
        for column in COLUMNS
    )
    notes = list(model.notes) + [f"Variant: {model.variant}", f"Corners: {corners}", f"Command: {command}"]
    wrapper = textwrap.TextWrapper(
        width=MAX_LINE,
        initial_indent=NOTE_INDENT,
        subsequent_indent=NOTE_MORE,
        break_long_words=False,
        break_on_hyphens=False,
    )
    lines = [line for note in notes for line in wrapper.wrap(note)]
    lines[0] = _key("[Notes]", lines[0][KEY_WIDTH:])
    return lines


def _header(model: IbisModel, command: str) -> list[str]:
    return [
        _key("[IBIS Ver]", IBIS_VER),
        _key("[File Name]", file_name(model.pad)),
        _key("[File Rev]", FILE_REV),
        _key("[Source]", SOURCE),
        *_notes(model, command),
        _key("[Disclaimer]", DISCLAIMER),
    ]


def _component(model: IbisModel) -> list[str]:
    # koibis models the die pad only: the package is zero, and min and max follow typ.
    zero = ["0.000000e+00", "NA", "NA"]
    return [
        _key("[Component]", model.pad),
        _key("[Manufacturer]", MANUFACTURER),
        "[Package]",
        _column_header("variable"),
        _column_row("R_pkg", zero),
        _column_row("L_pkg", zero),
        _column_row("C_pkg", zero),
        "[Pin]  signal_name  model_name     R_pin  L_pin  C_pin",
        _cells(["pad", "pad", model.pad], [7, 13]),
        _cells(["iovdd", "iovdd", "POWER"], [7, 13]),
        _cells(["iovss", "iovss", "GND"], [7, 13]),
    ]


def _model(model: IbisModel) -> list[str]:
    pad = model.pad
    corners = [model.corners[column] for column in COLUMNS]
    typ = model.corners["typ"]

    def spec(name: str, attribute: str) -> str:
        cells = [_value(getattr(model.corners[column], attribute), f"{pad} {name} {column}") for column in COLUMNS]
        return _column_row(name, cells)

    lines = [
        _key("[Model]", pad),
        _key("Model_type", model.model_type),
        _key("Polarity", "Non-Inverting"),
    ]
    if model.has_enable:
        lines.append(_key("Enable", "Active-High"))
    if model.has_thresholds:
        lines.append(f"Vinl = {_value(typ.vil, f'{pad} Vinl')}")
        lines.append(f"Vinh = {_value(typ.vih, f'{pad} Vinh')}")
    if model.model_type != "Input":
        lines.append(f"Vmeas = {_value(typ.vmeas, f'{pad} Vmeas')}")
        lines.append(f"Cref = {_value(model.cref, f'{pad} Cref')}")
        lines.append(f"Rref = {_value(model.rref, f'{pad} Rref')}")
        lines.append(f"Vref = {_value(typ.vref, f'{pad} Vref')}")
    lines.append(_column_header("variable"))
    lines.append(_column_row("C_comp", [_na(model.c_comp[column], f"{pad} C_comp {column}") for column in COLUMNS]))

    lines.append("[Model Spec]")
    lines.append(_column_header("variable"))
    if model.has_thresholds:
        lines += [spec("Vinl", "vil"), spec("Vinh", "vih")]
    if model.model_type != "Input":
        lines += [spec("Vmeas", "vmeas"), spec("Vref", "vref")]

    temps = [_value(corner.temp, f"{pad} temperature {column}") for column, corner in zip(COLUMNS, corners)]
    vccs = [_value(corner.iovdd, f"{pad} iovdd {column}") for column, corner in zip(COLUMNS, corners)]
    lines.append(_cells(["[Temperature Range]"] + temps, [RANGE_WIDTH] + [CELL_WIDTH] * 2))
    lines.append(_cells(["[Voltage Range]"] + vccs, [RANGE_WIDTH] + [CELL_WIDTH] * 2))

    for name in TABLE_ORDER:
        table = model.table(name)
        if table is None:
            continue
        lines.append(f"[{name}]")
        lines.append(_column_header("Voltage", [f"I({column})" for column in COLUMNS]))
        for row, voltage in enumerate(table.voltage):
            where = f"{pad} [{name}] row {row + 1}"
            cells = [_na(table.columns[column][row], f"{where} {column}") for column in COLUMNS]
            lines.append(_column_row(_value(voltage, f"{where} voltage"), cells))

    if model.ramp is not None:
        lines += _ramp(model.ramp)
    for edge in WAVE_KEYWORDS:
        lines += [line for waveform in model.waveforms if waveform.edge == edge for line in _waveform(waveform)]
    return lines


def _na(x: float | None, where: str) -> str:
    # A number or NA.
    return "NA" if x is None else _value(x, where)


def _ramp(ramp) -> list[str]:
    widths = [KEY_WIDTH, RAMP_WIDTH, RAMP_WIDTH]

    def entry(value):
        return "NA" if value is None else f"{format_number(value.dv)}/{format_number(value.dt)}"

    return [
        "[Ramp]",
        _cells(["| variable"] + list(COLUMNS), widths),
        _cells(["dV/dt_r"] + [entry(ramp.rise[column]) for column in COLUMNS], widths),
        _cells(["dV/dt_f"] + [entry(ramp.fall[column]) for column in COLUMNS], widths),
        f"R_load = {format_number(ramp.r_load)}",
    ]


def _waveform(waveform: Waveform) -> list[str]:
    v_fixture = waveform.v_fixture
    lines = [
        f"[{WAVE_KEYWORDS[waveform.edge]}]",
        f"R_fixture = {format_number(waveform.r_fixture)}",
        f"V_fixture = {format_number(v_fixture['typ'])}",
        f"V_fixture_min = {format_number(v_fixture['min'])}",
        f"V_fixture_max = {format_number(v_fixture['max'])}",
        _column_header("time", [f"V({column})" for column in COLUMNS]),
    ]
    for row, time in enumerate(waveform.time):
        lines.append(_column_row(format_number(time), [format_number(waveform.columns[c][row]) for c in COLUMNS]))
    return lines
