"""Liberty files as groups and attributes."""

from __future__ import annotations

import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    """A Liberty file that cannot be read, or a Liberty that the project refuses to write."""


# A string may go on past a backslash that ends its line, though not onto a line that begins with a quote, so
# that a values row left open fails on its own line.
_TOKEN = re.compile(r"""
    (?P<blank>[ \t\r\f\n]+|\\[ \t]*\r?\n|/\*.*?\*/)
  | (?P<string>"[^"\\\n]*(?:\\(?:[ \t]*\r?\n(?![ \t]*"))?[^"\\\n]*)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
  | (?P<other>.)
""", re.S | re.X)


@dataclass
class Attribute:
    name: str
    values: tuple[str, ...]
    line: int
    complex: bool  # name (a, b); rather than name : a;
    lines: tuple[int, ...] = ()  # the line of each value


@dataclass
class Group:
    kind: str
    args: tuple[str, ...]
    line: int
    path: Path
    attributes: list[Attribute] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def where(self, line: int | None = None) -> str:
        return f"{self.path}:{self.line if line is None else line}"

    def children(self, kind: str, name: str | None = None) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def holds(self, name: str, complex: bool = False) -> bool:
        return any(item.name == name and item.complex == complex for item in self.attributes)

    def attribute(self, name: str, complex: bool = False) -> Attribute:
        found = [item for item in self.attributes if item.name == name and item.complex == complex]
        if len(found) != 1:
            raise LibertyError(f"{self.where()}: {self.kind} ({self.name}) holds {len(found)} {name} attributes, "
                               "not one")
        return found[0]

    def simple(self, name: str, default: str | None = None) -> str:
        """The value of a simple attribute held once, or default where the group holds none."""
        if default is not None and not self.holds(name):
            return default
        return self.attribute(name).values[0]

    def number(self, name: str, default: float | None = None) -> float:
        if default is not None and not self.holds(name):
            return default
        item = self.attribute(name)
        return read_number(item.values[0], name, self.path, item.line)

    def arguments(self, name: str) -> tuple[str, ...]:
        return self.attribute(name, complex=True).values

    def rows(self, name: str) -> tuple[tuple[float, ...], ...]:
        """The numbers of a complex attribute, one row per argument ("1, 2, 3"), each checked on its own line."""
        item = self.attribute(name, complex=True)
        return tuple(tuple(read_number(word.strip(), name, self.path, line) for word in value.split(","))
                     for value, line in zip(item.values, item.lines))

    def unit(self, name: str) -> str:
        """A unit as '1ns' or '1pf', whether written simple (capacitive_load_unit : "1pF") or complex
        (capacitive_load_unit (1, pf))."""
        items = [item for item in self.attributes if item.name == name]
        if len(items) != 1:
            raise LibertyError(f"{self.where()}: the {self.kind} holds {len(items)} {name} attributes, not one")
        return "".join(items[0].values).replace(" ", "").lower()


def read_number(word: str, name: str, path: Path, line: int) -> float:
    try:
        value = float(word)
    except ValueError:
        raise LibertyError(f"{path}:{line}: {name} holds {word!r}, not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{path}:{line}: {name} holds {word!r}, not a finite number")
    return value


def _tokens(text: str, path: Path) -> list[tuple[str, str, int]]:
    """(kind, text, line) of every token, comments and blanks left out."""
    found, starts = [], [match.end() for match in re.finditer("\n", text)]
    for match in _TOKEN.finditer(text):
        kind, word, line = match.lastgroup, match.group(), bisect.bisect_right(starts, match.start()) + 1
        if kind == "other":
            why = ", a string left open at the end of its line" if word == '"' else ""
            raise LibertyError(f"{path}:{line}: cannot read {text[match.start():][:30].splitlines()[0]!r}{why}")
        if kind != "blank":
            found.append((kind, re.sub(r"\\[ \t]*\r?\n", "", word[1:-1]) if kind == "string" else word, line))
    found.append(("end", "", len(starts) + 1))
    return found


class _Parser:
    def __init__(self, text: str, path: Path):
        self.path = path
        self.tokens = _tokens(text, path)
        self.at = 0

    def peek(self) -> tuple[str, str, int]:
        return self.tokens[self.at]

    def take(self, what: str) -> tuple[str, str, int]:
        kind, word, line = self.tokens[self.at]
        if kind != "punct" or word != what:
            shown = "the end of the file" if kind == "end" else repr(word)
            raise LibertyError(f"{self.path}:{line}: expected {what!r}, found {shown}")
        self.at += 1
        return kind, word, line

    def value(self) -> tuple[str, int]:
        kind, word, line = self.tokens[self.at]
        if kind not in ("word", "string"):
            shown = "the end of the file" if kind == "end" else repr(word)
            raise LibertyError(f"{self.path}:{line}: expected a value, found {shown}")
        self.at += 1
        return word, line

    def end(self, name: str, line: int) -> None:
        """The ';' that ends the statement of name begun on line."""
        kind, word, found = self.tokens[self.at]
        if kind != "punct" or word != ";":
            shown = "the end of the file" if kind == "end" else f"{word!r} on line {found}"
            raise LibertyError(f"{self.path}:{line}: {name} is not ended by ';', but by {shown}")
        self.at += 1

    def statements(self, into: Group | None, opened: int | None) -> list[Group]:
        """Read attributes and groups up to the closing brace, or the end of the file where opened is None."""
        groups: list[Group] = []
        while True:
            kind, word, line = self.peek()
            if kind == "end":
                if opened is not None:
                    named = f"{into.kind} {into.name}" if into.name else into.kind
                    raise LibertyError(f"{self.path}:{opened}: the group opened here is not closed ({named})")
                return groups
            if kind == "punct" and word == "}":
                if opened is None:
                    raise LibertyError(f"{self.path}:{line}: '}}' closes no group")
                self.at += 1
                return groups
            if kind != "word":
                raise LibertyError(f"{self.path}:{line}: expected an attribute or group name, found {word!r}")
            self.at += 1
            name = word

            # Read a simple attribute
            follow_kind, follow, follow_line = self.peek()
            if follow_kind == "punct" and follow == ":":
                self.at += 1
                value, value_line = self.value()
                self.end(name, line)
                if into is None:
                    raise LibertyError(f"{self.path}:{line}: attribute {name} lies outside every group")
                into.attributes.append(Attribute(name, (value,), line, False, (value_line,)))
                continue
            if not (follow_kind == "punct" and follow == "("):
                shown = "the end of the file" if follow_kind == "end" else repr(follow)
                raise LibertyError(f"{self.path}:{follow_line}: expected ':' or '(' after {name}, found {shown}")

            # Read the arguments of a complex attribute or a group
            self.at += 1
            args = []
            if self.peek()[1] != ")" or self.peek()[0] != "punct":
                args.append(self.value())
                while self.peek()[0] == "punct" and self.peek()[1] == ",":
                    self.at += 1
                    args.append(self.value())
            self.take(")")
            follow_kind, follow, follow_line = self.peek()
            if follow_kind == "punct" and follow == ";":
                self.at += 1
                if into is None:
                    raise LibertyError(f"{self.path}:{line}: attribute {name} lies outside every group")
                into.attributes.append(Attribute(name, tuple(word for word, _ in args), line, True,
                                                 tuple(at for _, at in args)))
            elif follow_kind == "punct" and follow == "{":
                self.at += 1
                group = Group(name, tuple(word for word, _ in args), line, self.path)
                self.statements(group, line)
                (into.groups if into is not None else groups).append(group)
            else:
                shown = "the end of the file" if follow_kind == "end" else repr(follow)
                raise LibertyError(f"{self.path}:{follow_line}: expected ';' or '{{' after {name} (...), "
                                   f"found {shown}")


def parse_liberty(path: Path) -> Group:
    """The library group of a Liberty file. An unread line fails with the file and line."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    groups = _Parser(path.read_text(errors="replace"), path).statements(None, None)
    if not groups:
        raise LibertyError(f"{path}: the file holds no library group")
    stray = [group for group in groups if group.kind != "library"] + groups[1:]
    if stray:
        raise LibertyError(f"{stray[0].where()}: {stray[0].kind} ({stray[0].name}) lies at the top level, where the "
                           "file holds one library group and nothing else")
    return groups[0]
