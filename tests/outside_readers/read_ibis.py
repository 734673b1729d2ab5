"""Read an IBIS file with an outside reader."""

import argparse
import contextlib
import importlib.metadata
import io
import json
import logging
import math
import re
import sys
from pathlib import Path

READERS = ("ecdtools", "pyibis-ami", "pybis2spice")
COLUMNS = ("typ", "min", "max")
TABLES = {"pulldown": "Pulldown", "pullup": "Pullup", "gnd_clamp": "GND Clamp", "power_clamp": "POWER Clamp"}
EDGES = {"rising": "dV/dt_r", "falling": "dV/dt_f"}


class ReaderFailed(Exception):
    """The reader did not import, or refused the file; the message and the causes are data."""

    def __init__(self, stage, message, causes=()):
        super().__init__(message)
        self.stage = stage
        self.causes = list(causes)


def number(value):
    return None if value is None else float(value)


def columns(values):
    return {column: number(value) for column, value in zip(COLUMNS, values)}


def message(error, path):
    """The reader's message on one line, with the file's own name for its path."""
    text = f"{type(error).__name__}: {error}"
    return " ".join(text.replace(str(path), path.name).split())


def load(stage, path, action):
    try:
        return action()
    except Exception as error:
        raise ReaderFailed(stage, message(error, path)) from None


# Read with ecdtools


def ecdtools_typminmax(values):
    return columns((values.typical, values.minimum, values.maximum))


def ecdtools_model(model):
    tables = []
    for key, name in TABLES.items():
        rows = getattr(model, key)
        if rows is not None:
            tables.append(table(name, rows))
    ramp = {"R_load": number(model.ramp.r_load)} if model.ramp is not None else None
    if ramp is not None:
        for edge, values in ((EDGES["rising"], model.ramp.dv_dt_r), (EDGES["falling"], model.ramp.dv_dt_f)):
            ramp[edge] = None if values is None else {
                column: None if entry is None else {"dv": number(entry[0]), "dt": number(entry[1])}
                for column, entry in zip(COLUMNS, values)}
    waveforms = []
    for edge, shapes in (("rising", model.rising_waveforms), ("falling", model.falling_waveforms)):
        for shape in shapes:
            waveforms.append(waveform(edge, shape.r_fixture, ecdtools_typminmax(shape.v_fixture),
                                      shape.table.samples))
    return {
        "name": model.name,
        "model_type": model.model_type,
        "tables": tables,
        "ramp": ramp,
        "c_comp": ecdtools_typminmax(model.c_comp),
        "waveforms": waveforms,
        "voltage_range": ecdtools_typminmax(model.voltage_range),
        "temperature_range": ecdtools_typminmax(model.temperature_range),
    }


def ecdtools_skips():
    """The list that gathers what ecdtools passes over, which it logs at DEBUG only."""
    skipped = []

    class Listener(logging.Handler):
        def emit(self, record):
            if record.getMessage().startswith("Unsupported"):
                skipped.append(record.getMessage())

    logger = logging.getLogger("ecdtools.ibis")
    logger.setLevel(logging.DEBUG)
    logger.addHandler(Listener())
    return skipped


def read_ecdtools(path):
    ibis = load("import", path, lambda: importlib.import_module("ecdtools.ibis"))
    skipped = ecdtools_skips()
    ibs = load("read", path, lambda: ibis.load_file(str(path), transform=True))
    return {
        "ibis_ver": ibs.ibis_version.strip(),
        "warnings": [],
        "skipped": skipped,
        "models": [ecdtools_model(model) for model in ibs.models],
    }


# Read with the parser of pyibis-ami


def pyibis_typminmax(values):
    # The parser gives [typ] alone for "typ NA NA", and typ in place of one NA.
    if values is None:
        return None
    return {column: number(values[index]) if index < len(values) else None for index, column in enumerate(COLUMNS)}


def pyibis_model(name, model):
    # Take the tables from the parsed keywords in Model._subDict, because its public I-V curves fill in every NA.
    parsed = model._subDict
    tables = [table(TABLES[key], [(voltage, *currents) for voltage, currents in parsed[key]])
              for key in parsed if key in TABLES]
    ramp = None
    if parsed.get("ramp"):
        ramp = {"R_load": number(parsed["ramp"]["load"])}
        for edge, keyword in EDGES.items():
            slopes = parsed["ramp"][edge]
            ramp[keyword] = {column: None if index >= len(slopes) or slopes[index] is None
                             else {"slope": number(slopes[index])} for index, column in enumerate(COLUMNS)}
    return {
        "name": name,
        "model_type": model.model_type,
        "tables": tables,
        "ramp": ramp,
        "c_comp": pyibis_typminmax(model.ccomp),
        "voltage_range": pyibis_typminmax(model.vrange),
        "temperature_range": pyibis_typminmax(model.trange),
        "skipped": sorted(f"[{key}]" for key, value in parsed.items() if value == "(Skipped.)"),
    }


def pyibis_causes(parser, text):
    """The [Model] and [Component] checks that failed on a second parse, in the order the parser logged them."""
    # The parser reports only where it stopped looking for [End], so take the cause from its DEBUG log.
    causes = []

    class Listener(logging.Handler):
        def emit(self, record):
            found = re.search(r"Expected `(\[(?:Model|Component)\] [^`]*)`", record.getMessage())
            if found and found.group(1) not in causes:
                causes.append(found.group(1))

    # Keep the DEBUG records off the root logger, which would print its warnings
    logger = logging.getLogger("pyibisami.ibis.parser")
    listener = Listener()
    logger.addHandler(listener)
    logger.setLevel(logging.DEBUG)
    logger.propagate = False
    try:
        parser.parse_ibis_file(text)
    finally:
        logger.removeHandler(listener)
        logger.setLevel(logging.NOTSET)
        logger.propagate = True
    return causes


def read_pyibis_ami(path):
    parser = load("import", path, lambda: importlib.import_module("pyibisami.ibis.parser"))
    text = path.read_text(encoding="utf-8")

    # Keep the parser's warnings off stderr, since its result lists them
    logging.getLogger("pyibisami").setLevel(logging.ERROR)
    outcome, parsed = load("read", path, lambda: parser.parse_ibis_file(text))
    if outcome != "Success!":
        raise ReaderFailed("read", " ".join(outcome.split()), pyibis_causes(parser, text))

    models = [pyibis_model(name, model) for name, model in parsed["models"].items()]
    skipped = sorted(f"[{key}]" for key, value in parsed.items() if value == "(Skipped.)")
    for model in models:
        skipped += [f"[Model] {model['name']}: {keyword}" for keyword in model.pop("skipped")]
    return {
        "ibis_ver": str(parsed["ibis_ver"]),
        "warnings": list(parsed["warnings"]),
        "skipped": skipped,
        "models": models,
    }


# Read with pybis2spice, through ecdtools


def pybis2spice_values(values):
    if values is None:
        return None
    return {column: None if value is None or math.isnan(value) else float(value)
            for column, value in zip(COLUMNS, values)}


def pybis2spice_rows(rows):
    return [[None if value is None or math.isnan(value) else float(value) for value in row] for row in rows]


def read_pybis2spice(path):
    ibis = load("import", path, lambda: importlib.import_module("ecdtools.ibis"))
    data_model = load("import", path, lambda: importlib.import_module("pybis2spice.data_model"))
    skipped = ecdtools_skips()
    ibs = load("read", path, lambda: ibis.load_file(str(path), transform=True))

    # DataModel prints what it refuses and carries on, so its output is the refusal.
    models = []
    for model in ibs.models:
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            data = load("read", path, lambda: data_model.DataModel(ibs, model.name, ibs.components[0].name))
        if printed.getvalue().strip():
            raise ReaderFailed("read", " ".join(printed.getvalue().split()))

        tables = []
        for key, attribute in (("pulldown", "iv_pulldown"), ("pullup", "iv_pullup"), ("gnd_clamp", "iv_gnd_clamp"),
                               ("power_clamp", "iv_pwr_clamp")):
            rows = getattr(data, attribute)
            if rows is not None:
                tables.append(table(TABLES[key], pybis2spice_rows(rows)))
        ramp = None
        if data.ramp is not None:
            rise, fall, r_load = data.ramp
            ramp = {"R_load": number(r_load)}
            for keyword, entries in ((EDGES["rising"], rise), (EDGES["falling"], fall)):
                ramp[keyword] = {column: None if math.isnan(entry[0]) else {"dv": float(entry[0]),
                                                                             "dt": float(entry[1])}
                                 for column, entry in zip(COLUMNS, entries)}
        waveforms = [waveform(edge, shape.r_fix, pybis2spice_values(shape.v_fix), pybis2spice_rows(shape.data))
                     for edge, shapes in (("rising", data.vt_rising), ("falling", data.vt_falling))
                     for shape in shapes]
        models.append({
            "name": data.model_name,
            "model_type": model.model_type,
            "tables": tables,
            "ramp": ramp,
            "c_comp": pybis2spice_values(data.c_comp),
            "waveforms": waveforms,
            "voltage_range": pybis2spice_values(data.v_range),
            "temperature_range": pybis2spice_values(data.temp_range),
        })
    return {"ibis_ver": ibs.ibis_version.strip(), "warnings": [], "skipped": skipped, "models": models}


# Shape the tables and waveforms


def table(name, rows):
    rows = [tuple(number(value) for value in row) for row in rows]
    result = {"name": name, "voltage": [row[0] for row in rows]}
    for index, column in enumerate(COLUMNS, 1):
        result[column] = [row[index] if index < len(row) else None for row in rows]
    return result


def waveform(edge, r_fixture, v_fixture, samples):
    shaped = table(edge, samples)
    return {"edge": edge, "R_fixture": number(r_fixture), "V_fixture": v_fixture, "time": shaped["voltage"],
            **{column: shaped[column] for column in COLUMNS}}


READ = {"ecdtools": read_ecdtools, "pyibis-ami": read_pyibis_ami, "pybis2spice": read_pybis2spice}


def installed(reader):
    try:
        return importlib.metadata.version(reader)
    except importlib.metadata.PackageNotFoundError:
        return None


def summary(reader, path):
    result = {"reader": reader, "version": installed(reader), "file": path.name,
              "importable": True, "import_error": None, "ok": False, "error": None, "causes": []}
    try:
        result.update(READ[reader](path))
        result["ok"] = True
    except ReaderFailed as failure:
        if failure.stage == "import":
            result.update(importable=False, import_error=str(failure))
        else:
            result.update(error=str(failure), causes=failure.causes)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read an IBIS file with an outside reader; print a JSON summary.")
    parser.add_argument("reader", choices=READERS)
    parser.add_argument("file", type=Path)
    args = parser.parse_args(argv)
    if not args.file.is_file():
        parser.error(f"no file {args.file}")
    print(json.dumps(summary(args.reader, args.file), indent=1, allow_nan=False))
    return 0


if __name__ == "__main__":
    sys.exit(main())
