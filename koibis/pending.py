"""Guard on the unmet list."""

from __future__ import annotations

import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

PENDING = "signoff/pending"

# An accuracy check or a planted fault never stands on the unmet list: a model that misses is left out instead
ACCURACY_CHECKS = ("spec", "arcs", "reference", "faults")

# Rows that signoff's models page allows for a part left out of a written Liberty
LEFT_OUT_LIBERTY = (re.compile(r"[^/]+/[^/]+/present"), re.compile(r"[^/]+/present"))

_KEY_PART = re.compile(r"[A-Za-z0-9_.*/+-]+")


class PendingError(ValueError):
    """The unmet list cannot be read."""


@dataclass(frozen=True)
class Row:
    number: int
    key: str
    name: str
    check: str
    item: str | None
    reason: str

    @property
    def line(self) -> str:
        return f"{self.key}  {self.reason}"


def parse(text: str, path: str = PENDING) -> list[Row]:
    """The rows of the list, KEY then a reason, where KEY is NAME:CHECK or NAME:CHECK:ITEM."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        words = stripped.split(None, 1)
        key = words[0]
        parts = key.split(":", 2)
        if len(words) < 2 or len(parts) < 2 or not all(_KEY_PART.fullmatch(part) for part in parts):
            raise PendingError(f"{path}:{number}: not a row of KEY (NAME:CHECK or NAME:CHECK:ITEM) and its reason: "
                               f"{stripped[:100]}")
        rows.append(Row(number, key, parts[0], parts[1], parts[2] if len(parts) == 3 else None, words[1].strip()))
    return rows


def accuracy_rows(rows) -> list[Row]:
    """The rows that would put an accuracy check or a planted fault on the list, wildcards included."""
    found = []
    for row in rows:
        check = row.check.lower()
        if any(fnmatch.fnmatchcase(name, check) for name in ACCURACY_CHECKS):
            found.append(row)
    return found


def liberty_rows(rows) -> list[Row]:
    """The rows for a cell or corner left out of a written Liberty."""
    return [row for row in rows if row.check == "liberty" and row.item is not None
            and any(pattern.fullmatch(row.item) for pattern in LEFT_OUT_LIBERTY)]


def check(path: Path) -> list[Row]:
    """The rows of the list at path; an accuracy or fault row, a garbled row or a missing file is an error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"{path}: {error.strerror or error}") from None
    rows = parse(text, str(path))
    forbidden = accuracy_rows(rows)
    if forbidden:
        listed = "\n".join(f"  {path}:{row.number}: {row.line}" for row in forbidden)
        raise PendingError(f"{path} holds {len(forbidden)} row(s) of an accuracy check or a planted fault "
                           f"({', '.join(ACCURACY_CHECKS)}), which never stand on the unmet list; leave the pad, "
                           f"corner or cell out and list it by name instead:\n{listed}")
    return rows
