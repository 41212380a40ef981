# =============================================================================
# liberty.py  Liberty reader
# =============================================================================

from __future__ import annotations

import os
import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

from ipctune.errors import SourceError


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

TIME_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
CAP_PF  = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}


class LibertyError(SourceError):
    """A Liberty file that cannot be read, or a table that does not fit."""


@dataclass(eq=False)
class Group:
    """One Liberty group: kind ("cell"), names (its arguments) and contents.

    lines maps each attribute to the line of its last occurrence, line is the
    line of the group itself and parent the group that holds it.
    """

    kind:       str
    names:      list[str]
    attributes: dict[str, str] = field(default_factory=dict)
    complex:    list[tuple[str, list[str]]] = field(default_factory=list)
    groups:     list[Group] = field(default_factory=list)
    source:     str = "<string>"
    line:       int = 0
    lines:      dict[str, int] = field(default_factory=dict, repr=False)
    parent:     Group | None = field(default=None, repr=False)

    def __repr__(self) -> str:
        return f"<Group {self.kind} {self.names} at {self.source}:{self.line}>"

    def find(self, kind: str, name: str | None = None) -> Group | None:
        """The first child group of this kind (whose names hold name, if given)."""
        for group in self.groups:
            if group.kind == kind and (name is None or name in group.names):
                return group
        return None

    def find_all(self, kind: str) -> list[Group]:
        return [group for group in self.groups if group.kind == kind]

    def complex_attribute(self, name: str) -> list[str] | None:
        """Arguments of the last complex attribute of this name, or None."""
        for key, args in reversed(self.complex):
            if key == name:
                return args
        return None

    def walk(self):
        yield self
        for group in self.groups:
            yield from group.walk()

    def error(self, message: str, key: str | None = None) -> LibertyError:
        return LibertyError(message, self.source, self.lines.get(key, self.line))


# Tokens are (kind, value, offset): kind is "s" for a string, "w" for a word
# and the character itself for punctuation. Blanks, comments and backslash-
# newline continuations are skipped; a string may not hold a bare newline, so
# that an unterminated string is caught on its own line.
_TOKEN = re.compile(r"""
    (?:\s+|\\[ \t\r]*\n|/\*.*?\*/)*
    (?:
        "([^"\\\n]*(?:\\(?:[^\n]|[ \t\r]*\n)[^"\\\n]*)*)"
      | ([{}():;,])
      | ((?:[^\s{}():;,"\\/]|/(?!\*))+)
      | (/\*)
      | (")
      | (.)
      | (\Z)
    )""", re.VERBOSE | re.DOTALL)
_CONTINUATION = re.compile(r"\\[ \t\r]*\n")
_BAD = {4: "unterminated comment", 5: "unterminated string"}


class _Parser:
    def __init__(self, text: str, source: str):
        self.source = source
        self.newlines = [match.start() for match in re.finditer("\n", text)]
        self.tokens = []
        append = self.tokens.append
        for match in _TOKEN.finditer(text):
            index = match.lastindex
            if index == 3:
                append(("w", match.group(3), match.start(3)))
            elif index == 2:
                append((match.group(2), match.group(2), match.start(2)))
            elif index == 1:
                body = match.group(1)
                if "\\" in body:
                    body = _CONTINUATION.sub("", body).replace('\\"', '"')
                append(("s", body, match.start(1) - 1))
            elif index == 7:
                break
            else:
                message = _BAD.get(index, f"unexpected character {match.group(index)!r}")
                raise LibertyError(message, source, self.line(match.start(index)))
        self.at = 0

    def line(self, offset: int) -> int:
        return bisect_right(self.newlines, offset) + 1

    def error(self, message: str, offset: int) -> LibertyError:
        return LibertyError(message, self.source, self.line(offset))

    def take(self, what: str) -> tuple[str, str, int]:
        if self.at >= len(self.tokens):
            raise LibertyError(f"end of file where {what} was expected", self.source,
                               self.line(self.tokens[-1][2]))
        self.at += 1
        return self.tokens[self.at - 1]

    def peek(self) -> tuple[str, str, int] | None:
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def arguments(self, name: str) -> tuple[list[str], int]:
        """The arguments after an opening parenthesis, up to the closing one."""
        args: list[str] = []
        expect_value = True
        while True:
            kind, value, offset = self.take(f"')' closing {name} (")
            if kind == ")" and (not args or not expect_value):
                return args, offset
            if kind in "sw" and expect_value:
                args.append(value)
                expect_value = False
            elif kind == "," and not expect_value:
                expect_value = True
            else:
                raise self.error(f"unexpected {value!r} in the arguments of {name}", offset)

    def document(self) -> Group:
        if not self.tokens:
            raise LibertyError("empty file: no library group", self.source, 1)
        root = self.statement(None)
        token = self.peek()
        if token is not None:
            what = "unbalanced braces: '}' closes no group" if token[0] == "}" else \
                f"text after the last closing brace: {token[1]!r}"
            raise self.error(what, token[2])
        return root

    def statement(self, parent: Group | None) -> Group | None:
        """Read one attribute into parent, or a group, which is returned."""
        kind, name, start = self.take("an attribute or a group")
        if kind != "w":
            raise self.error(f"unexpected {name!r} where an attribute or a group starts", start)
        kind, _, offset = self.take(f"':' or '(' after {name}")
        if kind == ":" and parent is not None:
            kind, value, offset = self.take(f"a value of {name}")
            if kind not in "sw":
                raise self.error(f"missing value of {name}", offset)
            token = self.peek()
            if token is None or token[0] != ";":
                raise self.error(f"missing ';' after the simple attribute {name}", offset)
            self.at += 1
            parent.attributes[name] = value
            parent.lines[name] = self.line(start)
            return None
        if kind != "(":
            raise self.error(f"expected a group, found {name} at the top level"
                             if parent is None else f"expected ':' or '(' after {name}", offset)
        args, close = self.arguments(name)
        token = self.peek()
        if token is not None and token[0] == "{":
            self.at += 1
            group = Group(name, args, source=self.source, line=self.line(start), parent=parent)
            while True:
                token = self.peek()
                if token is None:
                    raise LibertyError(f"unbalanced braces: group {name} opened at line "
                                       f"{group.line} is not closed", self.source,
                                       self.line(self.tokens[-1][2]))
                if token[0] == "}":
                    self.at += 1
                    break
                self.statement(group)
            if parent is not None:
                parent.groups.append(group)
            return group
        if parent is None:
            raise self.error(f"expected a group, found {name} at the top level", start)
        # A complex attribute ends at ';', which Liberty lets a line end stand for.
        if token is not None and token[0] == ";":
            self.at += 1
        elif token is not None and self.line(token[2]) == self.line(close):
            raise self.error(f"missing ';' after the complex attribute {name}", close)
        parent.complex.append((name, args))
        parent.lines[name] = self.line(start)
        return None


def parse_liberty(text: str, source: str = "<string>") -> Group:
    """Parse Liberty text; every table is checked against its indices."""
    library = _Parser(text, source).document()
    for group in library.walk():
        if any(key == "values" for key, _ in group.complex):
            table(group)
    return library


def read_liberty(path: str | os.PathLike) -> Group:
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise LibertyError(f"cannot read: {error.strerror or error}", path) from None
    return parse_liberty(text, str(path))


def _numbers(group: Group, key: str, args: list[str]) -> list[list[float]]:
    rows = []
    for number, arg in enumerate(args, 1):
        row = []
        for item in arg.split(","):
            try:
                row.append(float(item))
            except ValueError:
                where = f"row {number} of {key}" if len(args) > 1 else key
                raise group.error(f"{group.kind}: {where} holds {item.strip()!r}, "
                                  f"not a number", key) from None
        rows.append(row)
    return rows


def template(group: Group) -> Group | None:
    """The lu_table_template (or other template) that a table group names."""
    if not group.names:
        return None
    root = group
    while root.parent is not None:
        root = root.parent
    for candidate in root.groups:
        if candidate.kind.endswith("template") and candidate.names == group.names[:1]:
            return candidate
    return None


def table(group: Group) -> tuple[list[float], list[float] | None, list[list[float]]]:
    """index_1, index_2 (None for a one-index table) and the rows of values.

    The indices come from the group, or else from the template it names.
    """
    lookup = template(group)
    indices = []
    for key in ("index_1", "index_2", "index_3"):
        args, owner = group.complex_attribute(key), group
        if args is None and lookup is not None:
            args, owner = lookup.complex_attribute(key), lookup
        if args is None:
            break
        row = [value for values in _numbers(owner, key, args) for value in values]
        indices.append(row)
    args = group.complex_attribute("values")
    if args is None:
        raise group.error(f"{group.kind} has no values")
    values = _numbers(group, "values", args)
    if indices:
        *outer, inner = indices
        rows = 1
        for index in outer:
            rows *= len(index)
        if len(values) != rows:
            raise group.error(f"{group.kind}: values has {len(values)} rows, "
                              f"its indices need {rows}", "values")
        for number, row in enumerate(values, 1):
            if len(row) != len(inner):
                raise group.error(f"{group.kind}: row {number} of values has {len(row)} "
                                  f"entries, index_{len(indices)} has {len(inner)}", "values")
    index_1 = indices[0] if indices else []
    index_2 = indices[1] if len(indices) > 1 else None
    return index_1, index_2, values


def number(text: str | None) -> float | None:
    """The value of a numeric attribute, or None for one that is missing or garbled."""
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def units(library: Group) -> tuple[float, float]:
    """Factors from the library's time and capacitance units to ns and pF."""
    unit = library.attributes.get("time_unit", "1ns")
    match = re.fullmatch(r"\s*([\d.eE+-]*)\s*([a-z]+)\s*", unit.lower())
    size = number(match.group(1) or "1") if match else None
    if size is None or match.group(2) not in TIME_NS:
        raise library.error(f"time_unit {unit!r} is not understood", "time_unit")
    load = library.complex_attribute("capacitive_load_unit") or ["1", "pf"]
    scale = number(load[0]) if len(load) == 2 else None
    if scale is None or load[1].lower() not in CAP_PF:
        raise library.error(f"capacitive_load_unit {load} is not understood",
                            "capacitive_load_unit")
    return size * TIME_NS[match.group(2)], scale * CAP_PF[load[1].lower()]
