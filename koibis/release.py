"""koibis release: the released set, a plain copy of the chosen method's file for each listed pad.

The pads are the [library] cells of signoff/koibis.toml. A pad and corner in the committed signoff/left-out gets
NA in that corner's columns; no other verdict is applied, so a planted fault's rebuild lands in the very file that
the judge reads. Any other NA (a failed min or max run) stops the release: such a pair is either fixed or listed
in signoff/left-out, never shipped silently.

The chosen method is the one that signoff/method names; `koibis study` writes that file. The release is written to
build/release/. ibis/ is updated only with --update, which developers and the faults'
builds use; CI never does, so [[rebuilt]] compares the committed ibis/ with a fresh build/release/.
"""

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
# The command named in every file's [Notes]: fixed, so a rebuild in CI gives the committed bytes.
COMMAND = "koibis build; koibis release (make study)"


class ReleaseError(RuntimeError):
    """The release cannot be made as listed."""


def cell_list(config: Path) -> list[str]:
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
    """The variant that `koibis study` chose (signoff/method, first word of its first line that is no comment)."""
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
    """(pad, column) -> reason. Lines: PAD COLUMN REASON; '#' starts a comment. A garbled line is an error."""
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
            raise ReleaseError(f"{path}:{number}: {words[0]} is not a pad of the brief")
        if (words[0], words[1]) in pairs:
            raise ReleaseError(f"{path}:{number}: {words[0]} {words[1]} is listed twice")
        pairs[(words[0], words[1])] = words[2]
    return pairs


def na_columns(model) -> list[str]:
    """The columns that hold NA anywhere: a table, a [Ramp] entry or C_comp."""
    found = set()
    for table in model.tables:
        found |= {column for column in COLUMNS if any(value is None for value in table.columns[column])}
    if model.ramp is not None:
        for entries in (model.ramp.rise, model.ramp.fall):
            found |= {column for column in COLUMNS if entries[column] is None}
    found |= {column for column in COLUMNS if model.c_comp.get(column) is None}
    return sorted(found, key=COLUMNS.index)


def refuse_na(model, path, left_out) -> None:
    unlisted = [column for column in na_columns(model) if (model.pad, column) not in left_out]
    if unlisted:
        raise ReleaseError(f"{path}: NA at {', '.join(unlisted)} where {LEFT_OUT} does not list {model.pad}: a failed "
                           "run is fixed, or its pad and corner are left out by name")


def with_na(model, columns):
    """The model with NA in the given columns (never typ)."""
    if "typ" in columns:
        raise ReleaseError(f"{model.pad}: typ cannot be NA; take the pad off the cell list instead")
    tables = [dataclasses.replace(table, columns={c: (tuple([None] * len(table.voltage)) if c in columns else values)
                                                  for c, values in table.columns.items()}) for table in model.tables]
    ramp = None
    if model.ramp is not None:
        ramp = Ramp(model.ramp.r_load, {c: (None if c in columns else e) for c, e in model.ramp.rise.items()},
                    {c: (None if c in columns else e) for c, e in model.ramp.fall.items()})
    c_comp = {c: (None if c in columns else value) for c, value in model.c_comp.items()}
    return dataclasses.replace(model, tables=tables, ramp=ramp, c_comp=c_comp)


def release(root: Path, build: Path, update: bool) -> list[Path]:
    root, build = Path(root), Path(build)
    pads = cell_list(root / CONFIG)
    method = chosen_method(root)
    left_out = read_left_out(root / LEFT_OUT)
    strays = sorted({pad for pad, _ in left_out} - set(pads))
    if strays:
        raise ReleaseError(f"{LEFT_OUT} lists {', '.join(strays)}, which the cell list of {CONFIG} does not release")
    # Made aside and moved in whole, so a failed release leaves no part of a set behind.
    target, partial = build / "release", build / "release.partial"
    for folder in (target, partial):
        if folder.exists():
            shutil.rmtree(folder)
    partial.mkdir(parents=True)
    written = []
    for pad in pads:
        name = ibis_write.file_name(pad)
        source = build / "ibis" / method / name
        if not source.is_file():
            raise ReleaseError(f"{source} is missing: run koibis build for {pad} first")
        model = ibis_read.read(source)
        columns = [column for column in COLUMNS if (pad, column) in left_out]
        if columns:
            model = with_na(model, columns)
            ibis_write.write(model, partial / name, COMMAND)
        else:
            shutil.copyfile(source, partial / name)
        refuse_na(ibis_read.read(partial / name), source, left_out)
        written.append(target / name)
    partial.rename(target)
    if update:
        folder = root / RELEASED
        folder.mkdir(exist_ok=True)
        for stale in folder.glob("*.ibs"):
            stale.unlink()
        for path in written:
            shutil.copyfile(path, folder / path.name)
    return written


def released_models(root: Path):
    """The committed released set: (path, model) for each ibis/*.ibs, read strictly."""
    return [(path, ibis_read.read(path)) for path in sorted((Path(root) / RELEASED).glob("*.ibs"))]
