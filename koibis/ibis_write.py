"""Writer of koibis IBIS files."""

from __future__ import annotations

import textwrap
from pathlib import Path

from koibis.ibis_format import (
    CARRIES,
    COMMAND_NOTE,
    CORNERS_NOTE,
    D_PORTS,
    DIALECT,
    DRIVER_TABLES,
    IBIS_VERSION,
    MAX_LINE,
    MAX_NAME,
    MAX_ROWS,
    MAX_WAVE_ROWS,
    MAX_WAVEFORMS,
    MODEL_TYPES,
    OWN_NOTES,
    RAMP_EDGES,
    SCHEDULE_COLUMNS,
    TABLE_ORDER,
    THRESHOLDS,
    VARIANT_NOTE,
    WAVE_KEYWORDS,
    c_comp_by_value,
    check_subckt_file_name,
    file_name,
    format_number,
    names_dialect,
    subckt_ports,
)
from koibis.model import COLUMNS, DELAYS, EXTERNAL_CORNERS, ExternalModel, IbisModel, Scheduled, Waveform

FILE_REV = "0.1"
SOURCE = "koibis: ngspice runs of the IHP SG13G2 kit netlist (sg13g2_io.spi)"
DISCLAIMER = "A study model: see the koibis README for its measured errors."
MANUFACTURER = "IHP SG13G2 open kit, characterised by koibis"

# Set the column widths
KEY_WIDTH = 17  # keyword and subparameter column
RANGE_WIDTH = 22  # [Temperature Range] and [Voltage Range] are longer than KEY_WIDTH
CELL_WIDTH = 15  # one number with its sign and a 3-digit exponent, and a space
RAMP_WIDTH = 27  # dv/dt
SCHEDULE_WIDTH = 29  # Model_name of [Driver Schedule]
NOTE_INDENT = " " * KEY_WIDTH
NOTE_MORE = " " * (KEY_WIDTH + 2)


def _value(x: float | None, where: str) -> str:
    """A number where IBIS allows no NA."""
    if x is None:
        raise ValueError(f"{where}: None where IBIS needs a number")
    try:
        return format_number(x)
    except ValueError as error:
        raise ValueError(f"{where}: {error}") from None


def render(model: IbisModel, command: str) -> str:
    """The whole text of the IBIS file of one model, with the models of its [Driver Schedule] after it.

    The subcircuit texts of an [External Model] are checked where the model holds them; write() needs them all."""
    _check_model(model, command)
    lines = []
    lines += _header(model, command)
    lines += _component(model)
    lines += _model(model)
    for scheduled in model.schedule:
        lines += _scheduled_model(model, scheduled)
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
    external = model.external
    if external is not None:
        for column, (name, _) in external.corners.items():
            if name not in external.texts:
                raise ValueError(f"{model.pad} [External Model] {column}: no text for {name}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", encoding="ascii", newline="\n") as handle:
        handle.write(text)

    # Write the subcircuit files beside it
    if external is not None:
        for name, body in external.texts.items():
            (path.parent / name).write_bytes(body.encode("ascii"))


def _check_model(model: IbisModel, command: str) -> None:
    pad = model.pad
    if model.model_type not in MODEL_TYPES:
        raise ValueError(f"{pad}: Model_type {model.model_type!r} is not one of {', '.join(MODEL_TYPES)}")
    if not _one_word(pad):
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
    _check_c_comp(model)
    _check_thresholds(model)

    # Check the keywords of the Model_type
    names = [table.name for table in model.tables]
    for name in set(names):
        if names.count(name) > 1:
            raise ValueError(f"{pad}: [{name}] appears {names.count(name)} times")
    driver = CARRIES[model.model_type].driver
    if model.waveforms and not driver:
        raise ValueError(f"{pad}: an Input model has no [Rising Waveform] or [Falling Waveform]")
    if model.waveforms and model.ramp is None:
        raise ValueError(f"{pad}: waveforms without [Ramp]; IBIS puts them after the [Ramp] of a driver")
    if model.schedule and not driver:
        raise ValueError(f"{pad}: an {model.model_type} model has no [Driver Schedule]")
    if not driver:
        for name in DRIVER_TABLES:
            if name in names:
                raise ValueError(f"{pad}: an Input model has no [{name}]")
        if model.ramp is not None:
            raise ValueError(f"{pad}: an Input model has no [Ramp]")
    else:
        # With a schedule the scheduled models carry the pad's Pulldown and Pullup.
        for name in DRIVER_TABLES:
            if model.schedule and name in names:
                raise ValueError(f"{pad}: a model with a [Driver Schedule] holds no [{name}] of its own")
            if not model.schedule and name not in names:
                raise ValueError(f"{pad}: a {model.model_type} model needs [{name}]")
        if model.ramp is None:
            raise ValueError(f"{pad}: a {model.model_type} model needs [Ramp]")
    for table in model.tables:
        _check_table(pad, table)
    if model.ramp is not None:
        _check_ramp(pad, model.ramp)
    _check_waveforms(model)
    _check_schedule(model)
    _check_external(model)

    # Check the text of the notes
    _check_text(pad, "variant", model.variant)
    _check_text(pad, "command", command)
    for note in model.notes:
        _check_text(pad, "note", note)
        if note.startswith(OWN_NOTES):
            raise ValueError(f"{pad}: note {note!r} starts like the writer's own Variant, Corners or Command line")


def _check_c_comp(model: IbisModel) -> None:
    pad = model.pad
    if set(model.c_comp) != set(COLUMNS):
        raise ValueError(f"{pad}: C_comp columns {sorted(model.c_comp)}, want {list(COLUMNS)}")
    if model.c_comp["typ"] is None:
        raise ValueError(f"{pad}: C_comp typ is None; IBIS needs a typ value")
    for column in COLUMNS:
        value = model.c_comp[column]
        if value is not None:
            _value(value, f"{pad} C_comp {column}")
            if not value > 0:
                raise ValueError(f"{pad}: C_comp {column} of {value!r} F; a capacitance is above zero")


def _check_thresholds(model: IbisModel) -> None:
    pad, thresholds = model.pad, model.thresholds
    if not CARRIES[model.model_type].thresholds:
        if any(pair is not None for pair in thresholds.values()):
            raise ValueError(f"{pad}: Model_type {model.model_type} has no receiver, so it takes no Vinl or Vinh")
        return
    if set(thresholds) != set(COLUMNS):
        raise ValueError(f"{pad}: Vinl and Vinh columns {sorted(thresholds)}, want {list(COLUMNS)}")
    if thresholds["typ"] is None:
        raise ValueError(f"{pad}: no typ Vinl and Vinh; a {model.model_type} model needs its measured thresholds")
    for column in COLUMNS:
        pair = thresholds[column]
        if pair is None:
            continue
        if not isinstance(pair, tuple) or len(pair) != 2:
            raise ValueError(f"{pad} {column}: thresholds {pair!r}, want (Vinl, Vinh)")
        vinl, vinh = pair
        _value(vinl, f"{pad} Vinl {column}")
        _value(vinh, f"{pad} Vinh {column}")
        if not vinl < vinh:
            raise ValueError(f"{pad} {column}: Vinl {vinl!r} V is not below Vinh {vinh!r} V")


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
    for edge, entries in zip(RAMP_EDGES, (ramp.rise, ramp.fall)):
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
    # A min or max column is all numbers or all NA, a koibis rule stricter than IBIS.
    for column in ("min", "max"):
        values = waveform.columns[column]
        if any(value is None for value in values) and not all(value is None for value in values):
            row = next(row for row, value in enumerate(values, 1) if value is None)
            raise ValueError(f"{where}: {column} is NA in row {row} but not in every row; want all numbers or all NA")
        for row, value in enumerate(values, 1):
            _na(value, f"{where} row {row} {column}")


def _check_schedule(model: IbisModel) -> None:
    pad = model.pad
    names = set()
    for index, scheduled in enumerate(model.schedule, 1):
        if not isinstance(scheduled, Scheduled):
            raise ValueError(f"{pad}: scheduled model {index} is a {type(scheduled).__name__}, not a Scheduled")

        # Check the name
        name = scheduled.name
        if not isinstance(name, str) or not _one_word(name):
            raise ValueError(f"{pad}: scheduled model name {name!r}: IBIS wants one word of printable ASCII")
        if len(name) > MAX_NAME:
            raise ValueError(f"{pad}: scheduled model name {name!r}: {len(name)} characters, IBIS allows {MAX_NAME} "
                             "for a [Model] name")
        if name == pad:
            raise ValueError(f"{pad}: scheduled model {name} has the name of the pad's own [Model]")
        if name in names:
            raise ValueError(f"{pad}: scheduled model {name} twice in [Driver Schedule]")
        names.add(name)

        # Check the table, the ramp and the delays
        where = f"{pad} scheduled model {name}"
        _check_table(where, scheduled.table)
        _check_ramp(where, scheduled.ramp)
        for delay, column in zip(DELAYS, SCHEDULE_COLUMNS):
            value = getattr(scheduled, delay)
            if value is not None:
                _value(value, f"{where} {column}")
                if value < 0:
                    raise ValueError(f"{where}: {column} of {value!r} s; a delay is never negative")


def _check_external(model: IbisModel) -> None:
    pad, external = model.pad, model.external
    if external is None:
        return
    where = f"{pad} [External Model]"
    if not isinstance(external, ExternalModel):
        raise ValueError(f"{where}: a {type(external).__name__}, not an ExternalModel")

    # Check the ports
    ports = tuple(external.ports)
    if not ports:
        raise ValueError(f"{where}: no ports")
    for port in ports:
        if not isinstance(port, str) or not _one_word(port):
            raise ValueError(f"{where}: port {port!r}: IBIS wants one word of printable ASCII")
        if ports.count(port) > 1:
            raise ValueError(f"{where}: port {port} twice")

    # Check the corners and their subcircuits
    unknown = sorted(set(external.corners) - set(COLUMNS))
    if unknown:
        raise ValueError(f"{where}: corners {unknown}, want some of {list(COLUMNS)}")
    if "typ" not in external.corners:
        raise ValueError(f"{where}: no typ corner; IBIS needs a Corner Typ line")
    for column, (name, circuit) in external.corners.items():
        try:
            check_subckt_file_name(name)
        except ValueError as error:
            raise ValueError(f"{where} {column}: {error}") from None
        if not isinstance(circuit, str) or not _one_word(circuit):
            raise ValueError(f"{where} {column}: circuit name {circuit!r} must be one word")
        text = external.texts.get(name)
        if text is None:
            continue
        if not isinstance(text, str) or not text.isascii():
            raise ValueError(f"{where} {name}: the text is not ASCII")
        try:
            found = subckt_ports(text, circuit)
        except ValueError as error:
            raise ValueError(f"{where} {name}: {error}") from None
        if found != ports:
            raise ValueError(f"{where} {name}: .subckt {circuit} has the ports {' '.join(found)}, not the Ports "
                             f"{' '.join(ports)}")
    named = {name for name, _ in external.corners.values()}
    for name in external.texts:
        if name not in named:
            raise ValueError(f"{where}: a text for {name}, which no corner names")

    # Check the D_to_A lines
    for d_port, port in external.d_to_a.items():
        if d_port not in D_PORTS:
            raise ValueError(f"{where}: D_to_A {d_port}, want {' or '.join(D_PORTS)}")
        if port not in ports:
            raise ValueError(f"{where}: D_to_A {d_port} drives {port}, which is not a port")
        if port == external.reference:
            raise ValueError(f"{where}: D_to_A {d_port} drives {port}, the reference port")
    if "D_drive" not in external.d_to_a:
        raise ValueError(f"{where}: no D_to_A D_drive")
    enable = CARRIES[model.model_type].enable
    if enable and "D_enable" not in external.d_to_a:
        raise ValueError(f"{where}: no D_to_A D_enable, which Model_type {model.model_type} needs")
    if not enable and "D_enable" in external.d_to_a:
        raise ValueError(f"{where}: D_to_A D_enable on Model_type {model.model_type}, which has no enable")
    if len(set(external.d_to_a.values())) != len(external.d_to_a):
        raise ValueError(f"{where}: D_drive and D_enable drive the same port")
    if external.reference not in ports:
        raise ValueError(f"{where}: reference {external.reference!r} is not a port")
    for name in ("vlow", "vhigh", "trise", "tfall"):
        _value(getattr(external, name), f"{where} {name}")
    if not external.vhigh > external.vlow:
        raise ValueError(f"{where}: vhigh {external.vhigh!r} V is not above vlow {external.vlow!r} V")
    if not (external.trise > 0 and external.tfall > 0):
        raise ValueError(f"{where}: trise {external.trise!r} and tfall {external.tfall!r} must be > 0")

    # Check that the notes name the dialect
    if not names_dialect(model.notes):
        raise ValueError(f"{where}: no note names {DIALECT}, whose dialect the subcircuits are written in")


def _one_word(name: str) -> bool:
    return (bool(name) and name.isascii() and name.isprintable() and not any(c.isspace() for c in name)
            and "|" not in name)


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
    notes = list(model.notes) + [VARIANT_NOTE + model.variant, CORNERS_NOTE + corners, COMMAND_NOTE + command]
    wrapper = textwrap.TextWrapper(
        width=MAX_LINE,
        initial_indent=NOTE_INDENT,
        subsequent_indent=NOTE_MORE,
        break_long_words=False,
        break_on_hyphens=False,
    )
    # Keep every line of a note from starting with a bracket, which an IBIS reader takes for a keyword when it
    # stands first on a line (pyibis-ami ended the file at "[External Model]" on a continuation line). The space
    # before a bracket is held as \x00 while wrapping, so a line never breaks there.
    lines = []
    for note in notes:
        if note.startswith("["):
            raise ValueError(f"{model.pad}: a note starts with a bracket, which a reader takes for a keyword: "
                             f"{note[:40]!r}")
        lines += [line.replace("\x00", " ") for line in wrapper.wrap(note.replace(" [", "\x00["))]
    lines[0] = _key("[Notes]", lines[0][KEY_WIDTH:])
    return lines


def _header(model: IbisModel, command: str) -> list[str]:
    return [
        _key("[IBIS Ver]", IBIS_VERSION),
        _key("[File Name]", file_name(model.pad)),
        _key("[File Rev]", FILE_REV),
        _key("[Source]", SOURCE),
        *_notes(model, command),
        _key("[Disclaimer]", DISCLAIMER),
    ]


def _component(model: IbisModel) -> list[str]:
    # koibis models the die pad only, so the package is zero and min and max follow typ.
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
    carries = CARRIES[model.model_type]
    typ = model.corners["typ"]

    def spec(name: str, attribute: str) -> str:
        cells = [_value(getattr(model.corners[column], attribute), f"{pad} {name} {column}") for column in COLUMNS]
        return _column_row(name, cells)

    # Write the subparameters
    lines = [
        _key("[Model]", pad),
        _key("Model_type", model.model_type),
        _key("Polarity", "Non-Inverting"),
    ]
    if carries.enable:
        lines.append(_key("Enable", "Active-High"))
    if carries.thresholds:
        vinl, vinh = model.thresholds["typ"]
        lines.append(f"Vinl = {format_number(vinl)}")
        lines.append(f"Vinh = {format_number(vinh)}")
    if carries.driver:
        lines.append(f"Vmeas = {_value(typ.vmeas, f'{pad} Vmeas')}")
        lines.append(f"Cref = {_value(model.cref, f'{pad} Cref')}")
        lines.append(f"Rref = {_value(model.rref, f'{pad} Rref')}")
        lines.append(f"Vref = {_value(typ.vref, f'{pad} Vref')}")
    lines.append(_column_header("variable"))
    lines.append(_column_row("C_comp", [format_number(value) for value in c_comp_by_value(model.c_comp)]))

    # Write C_comp by corner
    # The C_comp row orders min and max by value, so it can pair a corner's tables with another corner's capacitance.
    # A simulator that reads [C Comp Corner] takes its values instead. It follows the C_comp row, as in the example
    # of the ibis-macro thread that quotes its rules.
    lines.append("[C Comp Corner]")
    lines.append(_column_header("variable"))
    lines.append(_column_row("C_comp", [format_number(model.c_comp[column]) for column in COLUMNS]))

    # Write the corners
    lines.append("[Model Spec]")
    lines.append(_column_header("variable"))
    if carries.thresholds:
        pairs = [model.thresholds[column] for column in COLUMNS]
        for index, name in enumerate(THRESHOLDS):
            lines.append(_column_row(name, [format_number(None if pair is None else pair[index]) for pair in pairs]))
    if carries.driver:
        lines += [spec("Vmeas", "vmeas"), spec("Vref", "vref")]
    lines += _ranges(model)

    # Write the I-V tables
    for name in TABLE_ORDER:
        table = model.table(name)
        if table is not None:
            lines += _iv_table(pad, table)

    # Write [Ramp] and [Driver Schedule], then the rising and the falling waveforms
    if model.ramp is not None:
        lines += _ramp(model.ramp)
    if model.schedule:
        lines += _driver_schedule(model)
    for edge in WAVE_KEYWORDS:
        lines += [line for waveform in model.waveforms if waveform.edge == edge for line in _waveform(waveform)]

    # Write [External Model]
    if model.external is not None:
        lines += _external(model.external)
    return lines


def _ranges(model: IbisModel) -> list[str]:
    pad, widths = model.pad, [RANGE_WIDTH] + [CELL_WIDTH] * 2
    temps = [_value(model.corners[column].temp, f"{pad} temperature {column}") for column in COLUMNS]
    vccs = [_value(model.corners[column].iovdd, f"{pad} iovdd {column}") for column in COLUMNS]
    return [_cells(["[Temperature Range]"] + temps, widths), _cells(["[Voltage Range]"] + vccs, widths)]


def _iv_table(pad: str, table) -> list[str]:
    lines = [f"[{table.name}]", _column_header("Voltage", [f"I({column})" for column in COLUMNS])]
    for row, voltage in enumerate(table.voltage):
        where = f"{pad} [{table.name}] row {row + 1}"
        cells = [_na(table.columns[column][row], f"{where} {column}") for column in COLUMNS]
        lines.append(_column_row(_value(voltage, f"{where} voltage"), cells))
    return lines


def _driver_schedule(model: IbisModel) -> list[str]:
    widths = [SCHEDULE_WIDTH] + [CELL_WIDTH] * 3
    lines = ["[Driver Schedule]", _cells(["| Model_name", *SCHEDULE_COLUMNS], widths)]
    for scheduled in model.schedule:
        delays = [format_number(getattr(scheduled, delay)) for delay in DELAYS]
        lines.append(_cells([scheduled.name, *delays], widths))
    return lines


def _scheduled_model(model: IbisModel, scheduled: Scheduled) -> list[str]:
    # Copy C_comp and the ranges from the pad's own [Model], because a slice is a part of the same pad.
    return [
        _key("[Model]", scheduled.name),
        _key("Model_type", scheduled.model_type),
        _key("Polarity", "Non-Inverting"),
        _column_header("variable"),
        _column_row("C_comp", [format_number(value) for value in c_comp_by_value(model.c_comp)]),
        *_ranges(model),
        *_iv_table(f"{model.pad} scheduled model {scheduled.name}", scheduled.table),
        *_ramp(scheduled.ramp),
    ]


def _external(external: ExternalModel) -> list[str]:
    columns = [column for column in COLUMNS if column in external.corners]
    values = [format_number(getattr(external, name)) for name in ("vlow", "vhigh", "trise", "tfall")]
    lines = ["[External Model]", "Language SPICE", "| Corner  corner_name  file_name  circuit_name"]
    for column in columns:
        name, circuit = external.corners[column]
        lines.append(f"Corner {EXTERNAL_CORNERS[column]} {name} {circuit}")
    lines += ["| Ports, in the subcircuit's order", "Ports " + " ".join(external.ports)]
    lines.append("| D_to_A  d_port  port1  port2  vlow  vhigh  trise  tfall  corner_name")
    for d_port in D_PORTS:
        if d_port in external.d_to_a:
            for column in columns:
                cells = [d_port, external.d_to_a[d_port], external.reference, *values, EXTERNAL_CORNERS[column]]
                lines.append(" ".join(["D_to_A", *cells]))
    lines.append("[End External Model]")
    return lines


def _na(x: float | None, where: str) -> str:
    """A number or NA."""
    return "NA" if x is None else _value(x, where)


def _ramp(ramp) -> list[str]:
    widths = [KEY_WIDTH, RAMP_WIDTH, RAMP_WIDTH]

    def entry(value):
        return "NA" if value is None else f"{format_number(value.dv)}/{format_number(value.dt)}"

    edges = [
        _cells([edge] + [entry(entries[column]) for column in COLUMNS], widths)
        for edge, entries in zip(RAMP_EDGES, (ramp.rise, ramp.fall))
    ]
    return ["[Ramp]", _cells(["| variable"] + list(COLUMNS), widths), *edges, f"R_load = {format_number(ramp.r_load)}"]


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
        cells = [format_number(waveform.columns[column][row]) for column in COLUMNS]
        lines.append(_column_row(format_number(time), cells))
    return lines
