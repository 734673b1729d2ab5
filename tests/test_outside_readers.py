"""Outside readers of the released IBIS files."""

from __future__ import annotations

import dataclasses
import functools
import json
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from conftest import case
from koibis import ibis_read, ibis_write
from koibis.ibis_format import IBIS_VERSION, c_comp_by_value, file_name
from koibis.model import COLUMNS, DELAYS, Corner, IbisModel, IVTable, Ramp, RampEntry, Scheduled, Waveform
from test_driver_schedule_io import slice_ramp, slice_table
from test_ibis_io import COMMAND, io_model, output_model
from test_ibis_io import table as made_up_table

ROOT = Path(__file__).resolve().parents[1]
READERS_PYTHON = ROOT / ".venv-readers" / "bin" / "python"
SCRIPT = ROOT / "tests" / "outside_readers" / "read_ibis.py"
REFUSALS = ROOT / "tests" / "outside_readers" / "refusals.toml"
RELEASED = sorted((ROOT / "ibis").glob("*.ibs"))
READERS = ("ecdtools", "pyibis-ami", "pybis2spice")

# Name what each reader gives of a [Model]
# None of them gives [Model Spec] or [C Comp Corner], and pyibis-ami passes over the V-t waveforms too.
EXPOSES = {
    "ecdtools": ("model_type", "tables", "ramp", "c_comp", "waveforms", "voltage_range", "temperature_range"),
    "pyibis-ami": ("model_type", "tables", "ramp", "c_comp", "voltage_range", "temperature_range"),
    "pybis2spice": ("model_type", "tables", "ramp", "c_comp", "waveforms", "voltage_range", "temperature_range"),
}

# pyibis-ami gives typ in place of an NA min or max outside the I-V tables, and typ alone for "typ NA NA".
NA_AS_TYP = ("pyibis-ami",)

# ecdtools, and pybis2spice through it, label the file's max temperature column its minimum and the min one its maximum.
TEMPERATURE_SWAPPED = ("ecdtools", "pybis2spice")

REFUSAL_FIELDS = {"not_importable": {"reader", "message", "reason"},
                  "refusal": {"reader", "file", "message", "reason"},
                  "warning": {"reader", "file", "message", "reason"}}


# Compare to the written precision


def written(value: float | None, expected: float | None) -> bool:
    """Whether value equals expected to the 7 significant digits a file writes (%.6e); None is NA."""
    if value is None or expected is None:
        return value is None and expected is None
    if expected == 0:
        return value == 0
    exponent = int(f"{expected:.6e}".split("e")[1])
    return abs(value - expected) <= 0.5 * 10.0 ** (exponent - 6)


def typminmax(reader: str, values) -> tuple:
    """What a reader should give for a typ, min, max row outside the I-V tables."""
    typ, low, high = values
    if reader in NA_AS_TYP:
        if low is None and high is None:
            return typ, None, None
        return typ, typ if low is None else low, typ if high is None else high
    return typ, low, high


def row_problems(where: str, given: dict | None, expected: tuple) -> list[str]:
    if not isinstance(given, dict):
        return [f"{where}: not given"]
    return [f"{where} {column}: {given.get(column)!r}, koibis {want!r}"
            for column, want in zip(COLUMNS, expected) if not written(given.get(column), want)]


def rows_problems(where: str, given: dict, axis: str, points: tuple, columns: dict) -> list[str]:
    """Compare a table row by row and column by column; axis is its first column."""
    lengths = {len(given.get(key) or ()) for key in (axis,) + COLUMNS}
    if lengths != {len(points)}:
        return [f"{where}: {sorted(lengths)} rows, koibis {len(points)}"]
    problems = []
    for row, point in enumerate(points):
        if not written(given[axis][row], point):
            problems.append(f"{where} row {row + 1} {axis}: {given[axis][row]!r}, koibis {point!r}")
        for column in COLUMNS:
            if not written(given[column][row], columns[column][row]):
                problems.append(f"{where} row {row + 1} {column}: {given[column][row]!r}, "
                                f"koibis {columns[column][row]!r}")
    return problems


def ramp_problems(given: dict | None, ramp: Ramp | None) -> list[str]:
    if ramp is None or given is None:
        return [] if ramp is None and given is None else [f"[Ramp]: {given!r}, koibis {ramp!r}"]
    problems = [] if written(given.get("R_load"), ramp.r_load) else [
        f"[Ramp] R_load: {given.get('R_load')!r}, koibis {ramp.r_load!r}"]
    for keyword, entries in (("dV/dt_r", ramp.rise), ("dV/dt_f", ramp.fall)):
        for column in COLUMNS:
            entry, want = (given.get(keyword) or {}).get(column), entries[column]
            where = f"[Ramp] {keyword} {column}: {entry!r}, koibis {want!r}"
            if entry is None or want is None:
                same = entry is None and want is None
            elif "slope" in entry:
                same = written(entry["slope"], want.dv / want.dt)
            else:
                same = written(entry.get("dv"), want.dv) and written(entry.get("dt"), want.dt)
            if not same:
                problems.append(where)
    return problems


def waveform_problems(given: list, waveforms: list[Waveform]) -> list[str]:
    if len(given) != len(waveforms):
        return [f"{len(given)} V-t waveforms, koibis {len(waveforms)}"]
    problems = []
    for index, (shape, want) in enumerate(zip(given, waveforms), 1):
        where = f"waveform {index} ({want.edge})"
        if shape.get("edge") != want.edge:
            problems.append(f"{where}: edge {shape.get('edge')!r}")
        if not written(shape.get("R_fixture"), want.r_fixture):
            problems.append(f"{where} R_fixture: {shape.get('R_fixture')!r}, koibis {want.r_fixture!r}")
        problems += row_problems(f"{where} V_fixture", shape.get("V_fixture"),
                                 tuple(want.v_fixture[column] for column in COLUMNS))
        problems += rows_problems(where, shape, "time", want.time, want.columns)
    return problems


def model_problems(reader: str, summary: dict, model: IbisModel) -> list[str]:
    """Where a reader's summary differs from koibis's own reading of the same file."""
    names = [given.get("name") for given in summary.get("models", [])]
    if names != [model.pad]:
        return [f"models {names}, koibis [{model.pad!r}]"]
    given = summary["models"][0]
    missing = [f"gives no {key}" for key in EXPOSES[reader] if key not in given]
    if missing:
        return missing

    # Compare Model_type and the I-V tables
    problems = [] if given["model_type"] == model.model_type else [
        f"Model_type {given['model_type']!r}, koibis {model.model_type!r}"]
    tables = {table.get("name"): table for table in given["tables"]}
    if sorted(tables) != sorted(table.name for table in model.tables):
        problems.append(f"tables {sorted(tables)}, koibis {sorted(table.name for table in model.tables)}")
    for table in model.tables:
        if table.name in tables:
            problems += rows_problems(f"[{table.name}]", tables[table.name], "voltage", table.voltage, table.columns)

    # Compare [Ramp], C_comp and the waveforms
    problems += ramp_problems(given["ramp"], model.ramp)
    problems += row_problems("C_comp", given["c_comp"], typminmax(reader, c_comp_by_value(model.c_comp)))
    if "waveforms" in EXPOSES[reader]:
        problems += waveform_problems(given["waveforms"], model.waveforms)

    # Compare the ranges
    vcc = tuple(model.corners[column].vcc for column in COLUMNS)
    typ, low, high = (model.corners[column].temp for column in COLUMNS)
    temps = (typ, high, low) if reader in TEMPERATURE_SWAPPED else (typ, low, high)
    problems += row_problems("[Voltage Range]", given["voltage_range"], typminmax(reader, vcc))
    problems += row_problems("[Temperature Range]", given["temperature_range"], typminmax(reader, temps))
    return problems


# Hold the readers to the list of refusals


def load_refusals(path: Path = REFUSALS) -> dict:
    with path.open("rb") as handle:
        return tomllib.load(handle)


def refusal_list_problems(listed: dict, files: list[str]) -> list[str]:
    problems = [f"unknown table [[{kind}]]" for kind in listed if kind not in REFUSAL_FIELDS]
    seen = set()
    for kind, fields in REFUSAL_FIELDS.items():
        for entry in listed.get(kind, []):
            if set(entry) != fields:
                problems.append(f"[[{kind}]] {entry}: want the fields {', '.join(sorted(fields))}")
                continue
            if entry["reader"] not in READERS:
                problems.append(f"[[{kind}]]: unknown reader {entry['reader']!r}")
            if "file" in entry and entry["file"] not in files:
                problems.append(f"[[{kind}]]: {entry['file']} is neither in ibis/ nor a gate-sliced test file")
            if not entry["reason"].strip() or not entry["message"]:
                problems.append(f"[[{kind}]] {entry['reader']}: an empty message or reason")
            key = (kind, entry["reader"], entry.get("file"), entry["message"] if kind == "warning" else None)
            if key in seen:
                problems.append(f"[[{kind}]] {entry['reader']} {entry.get('file', '')}: listed twice")
            seen.add(key)
    return problems


def record_problems(summary: dict, listed: dict, name: str | None = None) -> list[str]:
    """Where a reader's import, refusal or warnings differ from what refusals.toml lists under name (the file's own)."""
    reader, name = summary["reader"], name or summary["file"]
    imports = [entry["message"] for entry in listed.get("not_importable", []) if entry["reader"] == reader]
    refusals = [entry["message"] for entry in listed.get("refusal", [])
                if (entry["reader"], entry["file"]) == (reader, name)]
    warnings = [entry["message"] for entry in listed.get("warning", [])
                if (entry["reader"], entry["file"]) == (reader, name)]

    # Check the import
    if not summary["importable"]:
        if imports != [summary["import_error"]]:
            return [f"{reader} does not import: {summary['import_error']!r}; refusals.toml lists {imports!r} "
                    "under [[not_importable]]"]
        if refusals or warnings:
            return [f"refusals.toml lists what {reader} says of {name}, but {reader} does not import"]
        return []
    problems = [f"{reader} imports now; take it off [[not_importable]] in refusals.toml"] if imports else []

    # Check the refusal and the warnings
    if summary["ok"] and refusals:
        problems.append(f"{reader} reads {name} now; take its [[refusal]] off refusals.toml")
    if not summary["ok"] and refusals != [summary["error"]]:
        problems.append(f"{reader} refuses {name}: {summary['error']!r}; refusals.toml lists {refusals!r}")
    problems += [f"{reader} warns of {name}: {warning!r}; not in refusals.toml" for warning in summary.get("warnings", [])
                 if warning not in warnings]
    problems += [f"{reader} no longer warns of {name}: {warning!r}; take it off refusals.toml" for warning in warnings
                 if warning not in summary.get("warnings", [])]
    return problems


# Run a reader in .venv-readers


def run_script(*args: str) -> subprocess.CompletedProcess:
    if not READERS_PYTHON.exists():
        pytest.fail("no .venv-readers: make it with `make readers`", pytrace=False)
    if not SCRIPT.exists():
        pytest.fail(f"no {SCRIPT.relative_to(ROOT)}: restore it, then run `make readers`", pytrace=False)
    return subprocess.run([str(READERS_PYTHON), str(SCRIPT), *args], capture_output=True, text=True)


@functools.cache
def read_with(reader: str, path: Path) -> dict:
    result = run_script(reader, str(path))
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        pytest.fail(f"read_ibis.py {reader} {path.name} crashed with exit {result.returncode}: {last}", pytrace=False)
    return json.loads(result.stdout)


@functools.cache
def koibis_reading(path: Path) -> IbisModel:
    return ibis_read.read(path)


CASES = [(reader, path) for path in RELEASED for reader in READERS] or [(reader, None) for reader in READERS]


@pytest.mark.parametrize(("reader", "path"), CASES,
                         ids=[f"{reader}-{path.name if path else 'none'}" for reader, path in CASES])
def test_outside_reader(reader, path):
    if path is None:
        pytest.fail("no ibis/*.ibs: there is no released file to read", pytrace=False)

    # Read the file and hold the outcome to the list
    summary = read_with(reader, path)
    problems = record_problems(summary, load_refusals())
    assert not problems, "\n".join(problems)
    model = koibis_reading(path)
    if model.schedule:
        hold_gate_sliced(reader, summary, model, path.name)
        return
    assert summary["causes"] == [], f"{reader} on {path.name}: causes {summary['causes']}, koibis expects none"
    if not summary["importable"]:
        print(f"{reader} {summary['version']} does not import, as listed: {summary['import_error']}")
        return
    if not summary["ok"]:
        print(f"{reader} {summary['version']} refuses {path.name}, as listed: {summary['error']}")
        return

    # Compare what it gives with koibis's own reading
    assert float(summary["ibis_ver"]) == float(IBIS_VERSION), f"[IBIS Ver] read as {summary['ibis_ver']}"
    problems = model_problems(reader, summary, model)
    assert not problems, f"{len(problems)} differences from koibis, the first ones:\n" + "\n".join(problems[:12])
    given = summary["models"][0]
    rows = sum(len(table["voltage"]) for table in given["tables"])
    print(f"{reader} {summary['version']} reads {path.name}: {len(given['tables'])} tables ({rows} rows), "
          f"{', '.join(key for key in EXPOSES[reader] if key != 'tables')} agree with koibis; "
          f"passes over {', '.join(summary['skipped']) or 'nothing'}")


def test_refusal_list():
    problems = refusal_list_problems(load_refusals(), [path.name for path in RELEASED] + list(SLICED_FILES.values()))
    assert not problems, "\n".join(problems)


# Read a gate-sliced file

SLICED = "gate-sliced"  # the folder of the written files, and how refusals.toml names them


def two_slices_a_device(pad: str) -> list[Scheduled]:
    return [
        Scheduled(f"{pad}_pd1", slice_table("Pulldown", 1.3e-3, (-3.3, 0.0, 1.65, 6.6)), slice_ramp(1),
                  None, 1.2e-10, 2.3e-10, None),
        Scheduled(f"{pad}_pd2", slice_table("Pulldown", 2.9e-3, (-3.3, 0.0, 3.3, 6.6)), slice_ramp(2),
                  None, 1.9e-10, 3.1e-10, None),
        Scheduled(f"{pad}_pu1", slice_table("Pullup", -1.7e-3, (-3.3, -0.4, 0.0, 2.1, 4.0, 6.6)), slice_ramp(3),
                  3.4e-10, None, None, 1.7e-10),
        Scheduled(f"{pad}_pu2", slice_table("Pullup", -2.3e-3, (-3.3, 0.0, 1.65, 6.6)), slice_ramp(4),
                  4.1e-10, None, None, 2.6e-10),
    ]


def sliced_output_pad() -> IbisModel:
    model = output_model()
    clamps = [made_up_table("GND Clamp", -2.9e-4), made_up_table("POWER Clamp", 3.7e-4)]
    return dataclasses.replace(model, variant=SLICED, tables=clamps, schedule=two_slices_a_device(model.pad))


def sliced_io_pad() -> IbisModel:
    model, pad = io_model(), "sg13g2_IOPadInOut30mA"
    clamps = [table for table in model.tables if table.name.endswith("Clamp")]
    return dataclasses.replace(model, pad=pad, variant=SLICED, tables=clamps, schedule=two_slices_a_device(pad))


SLICED_PADS = {"output": sliced_output_pad, "io": sliced_io_pad}
SLICED_FILES = {kind: f"{SLICED}/{file_name(make().pad)}" for kind, make in SLICED_PADS.items()}

# Name what each reader makes of a gate-sliced file: the file, its [Driver Schedule] and its scheduled models
# These are observed, not required. A reader that starts to give the schedule fails the test, and its delays are
# then to be compared with koibis's.
SLICED_READING = {
    "ecdtools": ("reads it", "passes over it", "gives them"),
    "pyibis-ami": ("refuses it", "not read", "not read"),
    "pybis2spice": ("does not import", "not read", "not read"),
}

# pyibis-ami reports only that it found no [End]; its DEBUG log gives the cause.
SLICED_CAUSES = {"pyibis-ami": ["[Model] {pad}: Missing I-V curves!"]}


def sliced_reading(summary: dict, model: IbisModel) -> tuple[str, str, str]:
    """What a reader made of a gate-sliced file, in the words of SLICED_READING."""
    if not summary["importable"]:
        return "does not import", "not read", "not read"
    if not summary["ok"]:
        return "refuses it", "not read", "not read"
    passed_over = any("driver schedule" in entry.lower().replace("_", " ") for entry in summary["skipped"])
    names = {given.get("name") for given in summary["models"]}
    wanted = {scheduled.name for scheduled in model.schedule}
    if wanted <= names:
        models = "gives them"
    else:
        models = "gives some" if wanted & names else "gives none"
    return "reads it", "passes over it" if passed_over else "does not list it as passed over", models


def scheduled_model(model: IbisModel, scheduled: Scheduled) -> IbisModel:
    """A scheduled model as the [Model] it is written as, with the pad's C_comp and ranges."""
    return dataclasses.replace(model, pad=scheduled.name, model_type=scheduled.model_type, tables=[scheduled.table],
                               ramp=scheduled.ramp, waveforms=[], schedule=[])


def sliced_problems(reader: str, summary: dict, model: IbisModel) -> list[str]:
    """Where a reader's models of a gate-sliced file differ from koibis's own reading of it."""
    given = {entry.get("name"): entry for entry in summary["models"]}
    names = [model.pad] + [scheduled.name for scheduled in model.schedule]
    problems = [] if list(given) == names else [f"models {list(given)}, koibis {names}"]

    # Compare the pad's own model
    if model.pad in given:
        problems += [f"{model.pad}: {problem}" for problem in model_problems(reader, {"models": [given[model.pad]]},
                                                                             model)]

    # Compare each scheduled model as a model of its own
    for scheduled in model.schedule:
        if scheduled.name in given:
            problems += [f"{scheduled.name}: {problem}" for problem in model_problems(
                reader, {"models": [given[scheduled.name]]}, scheduled_model(model, scheduled))]
    return problems


def hold_gate_sliced(reader: str, summary: dict, model: IbisModel, name: str) -> None:
    """Hold a reader's outcome on a gate-sliced file to SLICED_READING and SLICED_CAUSES, then compare its models."""
    causes = [cause.format(pad=model.pad) for cause in SLICED_CAUSES.get(reader, [])]
    assert summary["causes"] == causes, f"{reader} on {name}: causes {summary['causes']}, listed {causes}"
    reading = sliced_reading(summary, model)
    assert reading == SLICED_READING[reader], f"{reader} on {name}: {reading}, listed {SLICED_READING[reader]}"
    print(f"{reader} {summary['version']} on {name}: {reading[0]}; [Driver Schedule]: {reading[1]}; "
          f"scheduled models: {reading[2]}; {summary['import_error'] or summary['error'] or 'no refusal'}")
    if not summary["ok"]:
        return

    # Compare every model it gives with koibis's own reading
    assert float(summary["ibis_ver"]) == float(IBIS_VERSION), f"[IBIS Ver] read as {summary['ibis_ver']}"
    problems = sliced_problems(reader, summary, model)
    assert not problems, f"{len(problems)} differences from koibis, the first ones:\n" + "\n".join(problems[:12])
    types = Counter(given["model_type"] for given in summary["models"][1:])
    rows = sum(len(table["voltage"]) for given in summary["models"] for table in given["tables"])
    print(f"{reader} gives {model.pad} with {', '.join(table['name'] for table in summary['models'][0]['tables'])}, "
          f"C_comp and [Ramp], and {', '.join(f'{count} {kind}' for kind, count in sorted(types.items()))} models; "
          f"all {rows} table rows and every [Ramp] agree with koibis")


SLICED_CASES = [(reader, kind) for kind in SLICED_PADS for reader in READERS]


@pytest.mark.parametrize(("reader", "kind"), SLICED_CASES, ids=[f"{reader}-{kind}" for reader, kind in SLICED_CASES])
def test_outside_reader_on_a_gate_sliced_file(reader, kind, tmp_path):
    model = SLICED_PADS[kind]()
    path = tmp_path / SLICED / file_name(model.pad)
    ibis_write.write(model, path, COMMAND)
    name = SLICED_FILES[kind]

    # Read the file and hold the outcome to the list
    summary = read_with(reader, path)
    problems = record_problems(summary, load_refusals(), name)
    assert not problems, "\n".join(problems)
    hold_gate_sliced(reader, summary, koibis_reading(path), name)



def test_gate_sliced_values_all_differ():
    for kind, make in SLICED_PADS.items():
        model = make()
        tables = model.tables + [scheduled.table for scheduled in model.schedule]
        currents = [value for table in tables for column in COLUMNS for value in table.columns[column]]
        delays = [getattr(scheduled, delay) for scheduled in model.schedule for delay in DELAYS]
        delays = [delay for delay in delays if delay is not None]
        ramps = [(entry.dv, entry.dt) for scheduled in model.schedule
                 for entries in (scheduled.ramp.rise, scheduled.ramp.fall) for entry in entries.values() if entry]
        for what, values in (("currents", currents), ("delays", delays), ("ramps", ramps)):
            assert len(set(values)) == len(values), f"{kind}: two {what} are equal"
        print(f"{kind}: {len(currents)} currents, {len(delays)} delays and {len(ramps)} ramps, all different")


def test_sliced_reading():
    model = sliced_output_pad()
    summary = {"importable": True, "ok": True, "skipped": ["Unsupported keyword [Driver Schedule]."],
               "models": [{"name": model.pad}] + [{"name": scheduled.name} for scheduled in model.schedule]}
    assert sliced_reading(summary, model) == ("reads it", "passes over it", "gives them")

    # Tell a missing model and a schedule not listed as passed over
    summary["models"].pop()
    summary["skipped"] = ["[Model] x: [driver_schedule]"]
    assert sliced_reading(summary, model) == ("reads it", "passes over it", "gives some")
    summary["models"] = summary["models"][:1]
    summary["skipped"] = []
    assert sliced_reading(summary, model) == ("reads it", "does not list it as passed over", "gives none")
    assert sliced_reading({**summary, "ok": False}, model) == ("refuses it", "not read", "not read")
    assert sliced_reading({**summary, "importable": False}, model) == ("does not import", "not read", "not read")


# Check the script on garbled and missing input


def test_script_reports_a_refusal(tmp_path):
    path = tmp_path / "garbled.ibs"
    path.write_text(case("ibis_garbled.ibs").read_text())
    for reader in ("ecdtools", "pyibis-ami"):
        result = run_script(reader, str(path))
        assert result.returncode == 0, result.stderr
        summary = json.loads(result.stdout)
        assert summary["ok"] is False and summary["error"], summary
        print(f"{reader} refuses a garbled file: {summary['error']}")


def test_script_stops_on_missing_input(tmp_path):
    assert run_script("pyibis-ami", str(tmp_path / "none.ibs")).returncode != 0
    assert run_script("nokit-reader", str(RELEASED[0] if RELEASED else tmp_path)).returncode != 0


# Check the comparison itself

PAD = "sg13g2_IOPadOut16mA"


def small_model() -> IbisModel:
    def corner(column, vcc, temp):
        return Corner(column, f"{column}_corner", "tt", 1.2, vcc, temp, 50, 50, 50, 50, 20, 80, 20, 80, 0.8, 2.0)

    volts = (-3.3, 0.0, 1.65, 6.6)
    tables = [IVTable(name, volts, {column: tuple(sign * 1.234567e-3 * (row + 1) * (index + 1) for row in range(4))
                                    for index, column in enumerate(COLUMNS)})
              for name, sign in (("Pulldown", 1.0), ("Pullup", -1.0))]
    rise = {"typ": RampEntry(1.98, 1.2e-10), "min": RampEntry(1.8, 2.1e-10), "max": RampEntry(2.16, 9e-11)}
    fall = {"typ": RampEntry(1.97, 1.1e-10), "min": RampEntry(1.79, 2.3e-10), "max": RampEntry(2.15, 8e-11)}
    shape = Waveform("rising", 50.0, {"typ": 0.0, "min": 0.0, "max": 0.0}, (0.0, 1e-10, 2e-10),
                     {"typ": (0.0, 1.5, 3.3), "min": (0.0, 1.2, 3.0), "max": (0.0, 1.8, 3.6)})
    corners = {"typ": corner("typ", 3.3, 25.0), "min": corner("min", 3.0, 125.0), "max": corner("max", 3.6, -40.0)}
    return IbisModel(PAD, "Output", "full-vt", corners, {"typ": 3e-12, "min": 3.5e-12, "max": 2.8e-12}, tables,
                     Ramp(50.0, rise, fall), waveforms=[shape])


def summary_of(model: IbisModel, reader: str) -> dict:
    """A summary as a reader that reads every written digit would give it."""
    def rows(axis, points, columns):
        return {axis: list(points), **{column: list(columns[column]) for column in COLUMNS}}

    def typ_min_max(values):
        return dict(zip(COLUMNS, typminmax(reader, values)))

    typ, low, high = (model.corners[column].temp for column in COLUMNS)
    given = {
        "name": model.pad,
        "model_type": model.model_type,
        "tables": [{"name": table.name, **rows("voltage", table.voltage, table.columns)} for table in model.tables],
        "ramp": {"R_load": model.ramp.r_load,
                 **{keyword: {column: None if entry is None else {"dv": entry.dv, "dt": entry.dt}
                              for column, entry in entries.items()}
                    for keyword, entries in (("dV/dt_r", model.ramp.rise), ("dV/dt_f", model.ramp.fall))}},
        "c_comp": typ_min_max(c_comp_by_value(model.c_comp)),
        "waveforms": [{"edge": shape.edge, "R_fixture": shape.r_fixture, "V_fixture": dict(shape.v_fixture),
                       **rows("time", shape.time, shape.columns)} for shape in model.waveforms],
        "voltage_range": typ_min_max(tuple(model.corners[column].vcc for column in COLUMNS)),
        "temperature_range": typ_min_max((typ, high, low) if reader in TEMPERATURE_SWAPPED else (typ, low, high)),
    }
    return {"reader": reader, "models": [given]}


def test_written_precision():
    assert written(1.234567e-3, 1.234567e-3)
    for offset in (0.49e-9, -0.49e-9):
        assert written(1.234567e-3 + offset, 1.234567e-3)
    for offset in (0.51e-9, -0.51e-9):
        assert not written(1.234567e-3 + offset, 1.234567e-3)
    assert not written(1e-30, 0.0) and written(0.0, 0.0)
    assert not written(None, 0.0) and not written(0.0, None) and written(None, None)


def test_model_problems_of_a_true_reading():
    model = small_model()
    for reader in READERS:
        assert model_problems(reader, summary_of(model, reader), model) == []


def test_model_problems_catch_a_digit():
    model = small_model()
    value = model.tables[1].columns["max"][2]
    unit = 10.0 ** (int(f"{value:.6e}".split("e")[1]) - 6)
    for offset in (0.4 * unit, -0.4 * unit, 0.6 * unit, -0.6 * unit):
        summary = summary_of(model, "ecdtools")
        summary["models"][0]["tables"][1]["max"][2] += offset
        expected = [] if abs(offset) < unit / 2 else [f"[Pullup] row 3 max: {value + offset!r}, koibis {value!r}"]
        assert model_problems("ecdtools", summary, model) == expected


def test_model_problems_catch_na_either_way():
    model = small_model()
    summary = summary_of(model, "pyibis-ami")
    summary["models"][0]["tables"][0]["min"][1] = None
    assert len(model_problems("pyibis-ami", summary, model)) == 1

    # Put NA in koibis's min column and a number in the reader's
    blank = dataclasses.replace(model.tables[0], columns={**model.tables[0].columns, "min": (None,) * 4})
    na_model = dataclasses.replace(model, tables=[blank, model.tables[1]])
    summary = summary_of(model, "pyibis-ami")
    assert len(model_problems("pyibis-ami", summary, na_model)) == 4
    assert model_problems("pyibis-ami", summary_of(na_model, "pyibis-ami"), na_model) == []


def test_model_problems_catch_missing_parts():
    model = small_model()
    summary = summary_of(model, "ecdtools")
    del summary["models"][0]["tables"][1]
    assert model_problems("ecdtools", summary, model) == ["tables ['Pulldown'], koibis ['Pulldown', 'Pullup']"]

    summary = summary_of(model, "ecdtools")
    summary["models"][0]["tables"][0]["typ"].pop()
    assert model_problems("ecdtools", summary, model) == ["[Pulldown]: [3, 4] rows, koibis 4"]

    summary = summary_of(model, "ecdtools")
    del summary["models"][0]["waveforms"]
    assert model_problems("ecdtools", summary, model) == ["gives no waveforms"]

    summary = summary_of(model, "ecdtools")
    summary["models"][0]["name"] = "sg13g2_IOPadIn"
    assert len(model_problems("ecdtools", summary, model)) == 1


def test_model_problems_catch_ramp_c_comp_and_ranges():
    model = small_model()
    summary = summary_of(model, "ecdtools")
    summary["models"][0]["ramp"]["dV/dt_f"]["min"]["dt"] = 2.300003e-10
    assert len(model_problems("ecdtools", summary, model)) == 1

    # Give the slope as pyibis-ami does
    summary = summary_of(model, "pyibis-ami")
    for entries in (summary["models"][0]["ramp"]["dV/dt_r"], summary["models"][0]["ramp"]["dV/dt_f"]):
        for column, entry in entries.items():
            entries[column] = {"slope": entry["dv"] / entry["dt"]}
    assert model_problems("pyibis-ami", summary, model) == []
    summary["models"][0]["ramp"]["dV/dt_r"]["max"]["slope"] *= 1.000001
    assert len(model_problems("pyibis-ami", summary, model)) == 1

    # Give C_comp and the temperatures in the other order
    summary = summary_of(model, "ecdtools")
    summary["models"][0]["c_comp"] = {"typ": 3e-12, "min": 3.5e-12, "max": 2.8e-12}
    assert len(model_problems("ecdtools", summary, model)) == 2
    assert len(model_problems("pyibis-ami", summary_of(model, "ecdtools"), model)) == 2


def test_c_comp_na_rules():
    model = dataclasses.replace(small_model(), c_comp={"typ": 3e-12, "min": None, "max": None})
    for reader in READERS:
        assert model_problems(reader, summary_of(model, reader), model) == []
    summary = summary_of(model, "pyibis-ami")
    summary["models"][0]["c_comp"] = {"typ": 3e-12, "min": 3e-12, "max": 3e-12}
    assert model_problems("pyibis-ami", summary, model) == ["C_comp min: 3e-12, koibis None",
                                                            "C_comp max: 3e-12, koibis None"]


def test_sliced_problems():
    model = sliced_output_pad()

    def true_summary():
        parts = [model] + [scheduled_model(model, scheduled) for scheduled in model.schedule]
        return {"models": [summary_of(part, "ecdtools")["models"][0] for part in parts]}

    assert sliced_problems("ecdtools", true_summary(), model) == []

    # Catch a digit, a Model_type and a table of a scheduled model
    summary = true_summary()
    summary["models"][2]["tables"][0]["typ"][1] *= 1.000001
    assert len(sliced_problems("ecdtools", summary, model)) == 1
    summary = true_summary()
    summary["models"][3]["model_type"] = "Output"
    assert sliced_problems("ecdtools", summary, model) == [
        f"{model.pad}_pu1: Model_type 'Output', koibis 'Open_source'"]
    summary = true_summary()
    summary["models"][1]["tables"][0]["name"] = "Pullup"
    assert sliced_problems("ecdtools", summary, model) == [
        f"{model.pad}_pd1: tables ['Pullup'], koibis ['Pulldown']"]

    # Catch a missing model and models out of order
    summary = true_summary()
    del summary["models"][4]
    assert len(sliced_problems("ecdtools", summary, model)) == 1
    summary = true_summary()
    summary["models"][1:3] = summary["models"][2:0:-1]
    assert len(sliced_problems("ecdtools", summary, model)) == 1


def test_record_problems():
    name = "sg13g2_iopadout16ma.ibs"
    listed = {"refusal": [{"reader": "ecdtools", "file": name, "message": "ParseError: at line 9", "reason": "r"}],
              "not_importable": [{"reader": "pybis2spice", "message": "SyntaxError: x", "reason": "r"}],
              "warning": [{"reader": "pyibis-ami", "file": name, "message": "Vinl is odd", "reason": "r"}]}

    def summary(reader, ok=True, error=None, importable=True, import_error=None, warnings=()):
        return {"reader": reader, "file": name, "ok": ok, "error": error, "importable": importable,
                "import_error": import_error, "warnings": list(warnings)}

    # Take what is listed
    assert record_problems(summary("ecdtools", False, "ParseError: at line 9"), listed) == []
    assert record_problems(summary("pybis2spice", False, importable=False, import_error="SyntaxError: x"),
                           listed) == []
    assert record_problems(summary("pyibis-ami", warnings=["Vinl is odd"]), listed) == []

    # Refuse what differs from the list, both ways
    assert len(record_problems(summary("ecdtools", False, "ParseError: at line 10"), listed)) == 1
    assert len(record_problems(summary("ecdtools"), listed)) == 1
    assert len(record_problems(summary("pyibis-ami", False, "expected: [End]"), listed)) == 2
    assert len(record_problems(summary("pyibis-ami"), listed)) == 1
    assert len(record_problems(summary("pyibis-ami", warnings=["Vinl is odd", "Vinh too"]), listed)) == 1
    assert len(record_problems(summary("pybis2spice"), listed)) == 1
    assert len(record_problems(summary("pybis2spice", False, importable=False, import_error="SyntaxError: y"),
                               listed)) == 1
    assert len(record_problems(summary("ecdtools", False, importable=False, import_error="ImportError: z"),
                               listed)) == 1

    # Hold a gate-sliced file to the name the list gives it
    sliced = {"refusal": [{"reader": "pyibis-ami", "file": f"gate-sliced/{name}", "message": "m", "reason": "r"}]}
    assert record_problems(summary("pyibis-ami", False, "m"), sliced, f"gate-sliced/{name}") == []
    assert len(record_problems(summary("pyibis-ami", False, "m"), sliced)) == 1
    assert len(record_problems(summary("pyibis-ami"), sliced, f"gate-sliced/{name}")) == 1


def test_refusal_list_problems():
    good = {"reader": "ecdtools", "file": "a.ibs", "message": "m", "reason": "why"}
    assert refusal_list_problems({"refusal": [good]}, ["a.ibs"]) == []
    assert len(refusal_list_problems({"refusal": [good]}, ["b.ibs"])) == 1
    assert len(refusal_list_problems({"refusal": [good, good]}, ["a.ibs"])) == 1
    assert len(refusal_list_problems({"refusal": [{**good, "reason": " "}]}, ["a.ibs"])) == 1
    assert len(refusal_list_problems({"refusal": [{**good, "reader": "nokit"}]}, ["a.ibs"])) == 1
    assert len(refusal_list_problems({"refusal": [{"reader": "ecdtools", "file": "a.ibs"}]}, ["a.ibs"])) == 1
    assert len(refusal_list_problems({"refusals": []}, [])) == 1
