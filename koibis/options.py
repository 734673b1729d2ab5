"""Command-line options of the koibis commands."""

from __future__ import annotations

import argparse


class OptionError(ValueError):
    """A list of names on the command line names something unknown, or nothing."""


def names(text: str | None, known, what: str) -> list[str]:
    """The comma-separated names of text, all of them known; every known name when text is None."""
    if text is None:
        return list(known)
    found = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in found if name not in known]
    if unknown or not found:
        raise OptionError(f"unknown {what} {', '.join(unknown) or '(none given)'}; known: {', '.join(known)}")
    return found


def jobs(value: str) -> int:
    """An argparse type: a whole number of 1 or more."""
    try:
        count = int(value)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"--jobs takes a whole number of 1 or more, not {value!r}")
    return count
