"""The released set of IBIS files."""

from __future__ import annotations

import dataclasses
import re
import shutil
import tomllib
from pathlib import Path

from . import ibis_read, ibis_write
from .model import COLUMNS, Ramp
from .pads import PADS
from .variants import VARIANTS

LEFT_OUT = "signoff/left-out"
METHOD = "signoff/method"
CONFIG = "signoff/koibis.toml"
RELEASED = "ibis"
# The command named in every file's [Notes]. It is fixed, so that a rebuild in CI gives the committed bytes.
COMMAND = "koibis build; koibis release (make study)"


class ReleaseError(RuntimeError):
    """The release cannot be made as listed."""


def cell_list(config: Path) -> list[str]:
    """The pads to release, the [library] cells of signoff/koibis.toml."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReleaseError(f"{config}: {error}") from None
    library = settings.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise ReleaseError(f"{config}: [library] cells is not a list of pad names")
    return cells


def chosen_method(root: Path) -> str:
    """The variant that `koibis study` chose, the first word of signoff/method that is not a comment."""
    path = Path(root) / METHOD
    if not path.is_file():
        raise ReleaseError(f"{path} is missing: `make study` writes it with the chosen method")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if text:
            name = text.split()[0]
            if name not in VARIANTS:
                raise ReleaseError(f"{path}:{number}: {name} is not a variant of koibis")
            return name
    raise ReleaseError(f"{path} names no method")


def write_method(root: Path, name: str, why: str) -> None:
    (Path(root) / METHOD).write_text(
        "# koibis: the chosen method, written by `koibis study` (koibis/study.py); `koibis release` copies its files.\n"
        f"{name}\n# {why}\n")


def read_left_out(path: Path) -> dict[tuple[str, str], str]:
    """The reason for each left-out (pad, column), from lines of PAD COLUMN REASON. A garbled line is an error."""
    path = Path(path)
    if not path.is_file():
        raise ReleaseError(f"{path} is missing; it lists the pad and corner pairs left out (it may hold none)")
    pairs = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split(None, 2)
        if len(words) < 3 or words[1] not in COLUMNS or not re.fullmatch(r"sg13g2_\w+", words[0]):
            raise ReleaseError(f"{path}:{number}: want 'PAD COLUMN REASON' with COLUMN one of {', '.join(COLUMNS)}")
        if words[0] not in PADS:
            raise ReleaseError(f"{path}:{number}: {words[0]} is not a pad of koibis")
        if (words[0], words[1]) in pairs:
            raise ReleaseError(f"{path}:{number}: {words[0]} {words[1]} is listed twice")
        pairs[(words[0], words[1])] = words[2]
    return pairs


def na_columns(model) -> list[str]:
    """The columns that hold NA anywhere: a table, a [Ramp] entry, C_comp, the thresholds or a V-t waveform.

    A corner that the [External Model] lacks counts as NA too."""
    found = set()
    for table in model.tables:
        found |= {column for column in COLUMNS if any(value is None for value in table.columns[column])}
    if model.ramp is not None:
        for entries in (model.ramp.rise, model.ramp.fall):
            found |= {column for column in COLUMNS if entries[column] is None}
    found |= {column for column in COLUMNS if model.c_comp.get(column) is None}
    found |= {column for column in COLUMNS if model.has_thresholds and model.thresholds.get(column) is None}
    for waveform in model.waveforms:
        found |= {column for column in COLUMNS if any(value is None for value in waveform.columns[column])}
    for scheduled in model.schedule:
        found |= {column for column in COLUMNS if any(value is None for value in scheduled.table.columns[column])}
        for entries in (scheduled.ramp.rise, scheduled.ramp.fall):
            found |= {column for column in COLUMNS if entries[column] is None}
    if model.external is not None:
        found |= {column for column in COLUMNS if column not in model.external.corners}
    return sorted(found, key=COLUMNS.index)


def refuse_na(model, path, left_out) -> None:
    """Raise ReleaseError where the model holds NA in a column that left_out does not list for its pad."""
    unlisted = [column for column in na_columns(model) if (model.pad, column) not in left_out]
    if unlisted:
        raise ReleaseError(f"{path}: NA at {', '.join(unlisted)} where {LEFT_OUT} does not list {model.pad}: a failed "
                           "run is fixed, or its pad and corner are left out by name")


def with_na(model, columns):
    """The model with NA in the given columns (never typ), whose [External Model] drops their corners."""
    if "typ" in columns:
        raise ReleaseError(f"{model.pad}: typ cannot be NA; take the pad off the cell list instead")

    def blank_table(table):
        blank = tuple([None] * len(table.voltage))
        return dataclasses.replace(table, columns={column: (blank if column in columns else values)
                                                   for column, values in table.columns.items()})

    def blank_ramp(found):
        return Ramp(found.r_load,
                    {column: (None if column in columns else entry) for column, entry in found.rise.items()},
                    {column: (None if column in columns else entry) for column, entry in found.fall.items()})

    tables = [blank_table(table) for table in model.tables]
    ramp = None if model.ramp is None else blank_ramp(model.ramp)
    schedule = [dataclasses.replace(scheduled, table=blank_table(scheduled.table), ramp=blank_ramp(scheduled.ramp))
                for scheduled in model.schedule]
    c_comp = {column: (None if column in columns else value) for column, value in model.c_comp.items()}
    thresholds = {column: (None if column in columns else value) for column, value in model.thresholds.items()}
    waveforms = []
    for waveform in model.waveforms:
        blank = tuple([None] * len(waveform.time))
        waveforms.append(dataclasses.replace(waveform, columns={column: (blank if column in columns else values)
                                                                for column, values in waveform.columns.items()}))
    external = model.external
    if external is not None:
        corners = {column: pair for column, pair in external.corners.items() if column not in columns}
        kept = {name for name, _ in corners.values()}
        external = dataclasses.replace(external, corners=corners,
                                       texts={name: text for name, text in external.texts.items() if name in kept})
    return dataclasses.replace(model, tables=tables, ramp=ramp, c_comp=c_comp, thresholds=thresholds,
                               waveforms=waveforms, schedule=schedule, external=external)


def release(root: Path, build: Path, update: bool) -> list[Path]:
    """Write the released set to build/release/, and with update to ibis/ too."""
    root, build = Path(root), Path(build)

    # Read the cell list, the method and the left-out pairs
    pads = cell_list(root / CONFIG)
    method = chosen_method(root)
    left_out = read_left_out(root / LEFT_OUT)
    strays = sorted({pad for pad, _ in left_out} - set(pads))
    if strays:
        raise ReleaseError(f"{LEFT_OUT} lists {', '.join(strays)}, which the cell list of {CONFIG} does not release")

    # The set is made aside and moved in whole, so that a failed release leaves no part of a set behind.
    target, partial = build / "release", build / "release.partial"
    for folder in (target, partial):
        if folder.exists():
            shutil.rmtree(folder)
    partial.mkdir(parents=True)

    # Copy each pad's file and the subcircuit files of its [External Model]
    written = []
    for pad in pads:
        name = ibis_write.file_name(pad)
        source = build / "ibis" / method / name
        if not source.is_file():
            raise ReleaseError(f"{source} is missing: run koibis build for {pad} first")
        try:
            model = ibis_read.read(source)
        except ibis_read.SubcircuitMissing as error:
            raise ReleaseError(f"{error.path} is missing, which the [External Model] of {source} names: run koibis "
                               f"build for {pad} again") from None
        # Only the left-out pairs get NA, so that a planted fault's rebuild reaches the file that the judge reads.
        # Any other NA, such as a failed min or max run, stops the release.
        columns = [column for column in COLUMNS if (pad, column) in left_out]
        if columns:
            model = with_na(model, columns)
            ibis_write.write(model, partial / name, COMMAND)
        else:
            shutil.copyfile(source, partial / name)
            for file in [] if model.external is None else model.external.texts:
                shutil.copyfile(source.parent / file, partial / file)
        refuse_na(ibis_read.read(partial / name), source, left_out)
        written.append(target / name)
    partial.rename(target)

    # Replace ibis/
    if update:
        folder = root / RELEASED
        folder.mkdir(exist_ok=True)
        for stale in [*folder.glob("*.ibs"), *folder.glob("*.sp")]:
            stale.unlink()
        for path in sorted(target.iterdir()):
            shutil.copyfile(path, folder / path.name)
    return written


def released_models(root: Path):
    """The committed released set: (path, model) for each ibis/*.ibs, read strictly."""
    return [(path, ibis_read.read(path)) for path in sorted((Path(root) / RELEASED).glob("*.ibs"))]
