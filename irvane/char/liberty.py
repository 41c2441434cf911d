# ------------------------------------------------------------------------------
# liberty.py: Liberty reader for the leaf-cell timing views
# ------------------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Tuple

__all__ = ["LibertyError", "Group", "Table", "Arc", "parse", "read", "find_cell", "pins",
           "timing_arcs", "time_unit"]

# groups whose child groups are tables
TABLE_PARENTS = {"timing": "lu_table_template", "internal_power": "power_lut_template"}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

TOKEN = re.compile(r"""
      (?P<space>    \s+ | \\[ \t]*\r?\n )
    | (?P<comment>  /\*.*?\*/ | //[^\n]* )
    | (?P<string>   "(?:[^"\\\n] | \\\r?\n | \\.)*" )
    | (?P<punct>    [{}():;,] )
    | (?P<word>     [^\s{}():;,"\\]+ )
""", re.VERBOSE | re.DOTALL)


class LibertyError(ValueError):
    """The Liberty text cannot be read."""


@dataclass
class Group:
    kind: str
    names: Tuple[str, ...]
    line: int
    attributes: Dict[str, str] = field(default_factory=dict)
    complex: Dict[str, List[Tuple[str, ...]]] = field(default_factory=dict)
    groups: List["Group"] = field(default_factory=list)
    table: Optional["Table"] = None

    def children(self, kind: str) -> List["Group"]:
        return [group for group in self.groups if group.kind == kind]


@dataclass(frozen=True)
class Table:
    index_1: Tuple[float, ...]
    index_2: Tuple[float, ...]
    values: Tuple[Tuple[float, ...], ...]

    def middle(self) -> float:
        """Entry at index len // 2 on each axis."""
        row = self.values[len(self.values) // 2]
        return row[len(row) // 2]


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: Optional[str]
    tables: Dict[str, Table]
    line: int


# ------------------------------------------------------------------------------
# tokens
# ------------------------------------------------------------------------------

def _tokens(text: str, source: str):
    line = 1
    at = 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            if text[at] == '"':
                raise LibertyError(f"{source}:{line}: unterminated string")
            raise LibertyError(f"{source}:{line}: unexpected character {text[at]!r}")
        kind = match.lastgroup
        value = match.group()

        # an unterminated comment falls through to the word rule
        if kind == "word" and value.startswith("/*"):
            raise LibertyError(f"{source}:{line}: unterminated comment")

        if kind == "string":
            yield "string", re.sub(r"\\\r?\n", "", value[1:-1]), line
        elif kind in ("punct", "word"):
            yield kind, value, line
        line += value.count("\n")
        at = match.end()
    yield "end", "", line


class _Reader:
    def __init__(self, text: str, source: str):
        self.source = source
        self.tokens = list(_tokens(text, source))
        self.at = 0

    def peek(self):
        return self.tokens[self.at]

    def take(self):
        token = self.tokens[self.at]
        if token[0] != "end":
            self.at += 1
        return token

    def fail(self, message: str, line: int):
        raise LibertyError(f"{self.source}:{line}: {message}")

    def expect(self, punct: str):
        kind, value, line = self.take()
        if kind != "punct" or value != punct:
            self.fail(f"expected '{punct}', found {value or 'end of file'!r}", line)

    def value(self) -> str:
        kind, value, line = self.take()
        if kind not in ("word", "string"):
            self.fail(f"expected a value, found {value or 'end of file'!r}", line)
        return value

    def arguments(self) -> Tuple[str, ...]:
        self.expect("(")
        values: List[str] = []
        if self.peek()[:2] == ("punct", ")"):
            self.take()
            return ()
        while True:
            values.append(self.value())
            kind, value, line = self.take()
            if kind == "punct" and value == ")":
                return tuple(values)
            if kind != "punct" or value != ",":
                self.fail(f"expected ',' or ')', found {value or 'end of file'!r}", line)

    def statement(self, parent: Group):
        kind, name, line = self.take()
        if kind != "word":
            self.fail(f"expected an attribute or group, found {name or 'end of file'!r}", line)
        following = self.peek()

        # simple attribute
        if following[:2] == ("punct", ":"):
            self.take()
            value = self.value()
            self.expect(";")
            if name in parent.attributes:
                self.fail(f"{name} given twice in {parent.kind}", line)
            parent.attributes[name] = value
            return

        # complex attribute or group
        if following[:2] != ("punct", "("):
            self.fail(f"expected ':' or '(' after {name}", line)
        arguments = self.arguments()
        if self.peek()[:2] == ("punct", "{"):
            self.take()
            parent.groups.append(self.body(Group(name, arguments, line)))
            return
        if self.peek()[:2] == ("punct", ";"):
            self.take()
        parent.complex.setdefault(name, []).append(arguments)

    def body(self, group: Group) -> Group:
        while True:
            kind, value, line = self.peek()
            if kind == "end":
                self.fail(f"{group.kind} opened on line {group.line} is not closed", line)
            if kind == "punct" and value == "}":
                self.take()
                return group
            self.statement(group)

    def library(self) -> Group:
        root = Group("", (), 0)
        self.statement(root)
        kind, value, line = self.peek()
        if kind != "end":
            self.fail(f"unexpected {value!r} after the library group", line)
        if len(root.groups) != 1 or root.groups[0].kind != "library" or root.attributes \
                or root.complex:
            self.fail("the file must hold exactly one library group", 1)
        return root.groups[0]


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def _numbers(text: str, where: str) -> Tuple[float, ...]:
    numbers = []
    for item in text.split(","):
        item = item.strip()
        if not NUMBER.fullmatch(item):
            raise LibertyError(f"{where}: {item!r} is not a number")
        numbers.append(float(item))
    return tuple(numbers)


def _index(table: Group, template: Optional[Group], name: str, where: str):
    for group in (table, template):
        if group is not None and name in group.complex:
            entries = group.complex[name]
            if len(entries) != 1 or len(entries[0]) != 1:
                raise LibertyError(f"{where}: {name} must be one quoted list")
            index = _numbers(entries[0][0], f"{where}: {name}")
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"{where}: {name} is not increasing")
            return index
    return None


def _table(group: Group, templates: Dict[str, Group], source: str) -> Table:
    where = f"{source}:{group.line}: {group.kind}"
    if len(group.names) != 1:
        raise LibertyError(f"{where}: a table names exactly one template")
    name = group.names[0]
    template = templates.get(name)
    if name != "scalar" and template is None and "index_1" not in group.complex:
        raise LibertyError(f"{where}: template {name} is not defined")

    # dimensions of the template, or of the table when it carries its own indices
    shape = template if template is not None else group
    if name == "scalar":
        dimensions = 0
    elif any(f"variable_{n}" in shape.attributes for n in (1, 2, 3)):
        dimensions = sum(f"variable_{n}" in shape.attributes for n in (1, 2, 3))
    else:
        dimensions = sum(f"index_{n}" in shape.complex for n in (1, 2, 3))
    if dimensions > 2 or "index_3" in group.complex:
        raise LibertyError(f"{where}: tables of more than two dimensions are not read")

    index_1 = _index(group, template, "index_1", where) if dimensions >= 1 else ()
    index_2 = _index(group, template, "index_2", where) if dimensions == 2 else ()
    if index_1 is None or index_2 is None:
        raise LibertyError(f"{where}: index_{1 if index_1 is None else 2} is missing")

    entries = group.complex.get("values")
    if not entries:
        raise LibertyError(f"{where}: values are missing")
    if len(entries) != 1:
        raise LibertyError(f"{where}: values given twice")
    rows = tuple(_numbers(text, f"{where}: values") for text in entries[0])

    # rows follow index_1 and columns index_2
    if dimensions == 2:
        if len(rows) != len(index_1):
            raise LibertyError(f"{where}: {len(rows)} rows of values for {len(index_1)} "
                               "index_1 entries")
        for n, row in enumerate(rows, start=1):
            if len(row) != len(index_2):
                raise LibertyError(f"{where}: row {n} of values has {len(row)} entries for "
                                   f"{len(index_2)} index_2 entries")
    else:
        size = len(index_1) if dimensions else 1
        if len(rows) != 1 or len(rows[0]) != size:
            raise LibertyError(f"{where}: values must be one list of {size} numbers")
    return Table(index_1, index_2, rows)


def _attach_tables(library: Group, source: str):
    templates = {kind: {group.names[0]: group for group in library.children(kind)
                        if len(group.names) == 1}
                 for kind in set(TABLE_PARENTS.values())}

    def walk(group: Group):
        for child in group.groups:
            if group.kind in TABLE_PARENTS and not child.groups:
                child.table = _table(child, templates[TABLE_PARENTS[group.kind]], source)
            walk(child)

    walk(library)


# ------------------------------------------------------------------------------
# reading and lookup
# ------------------------------------------------------------------------------

def parse(text: str, source: str = "<text>") -> Group:
    """The library group of a Liberty text, every table checked."""
    library = _Reader(text, source).library()
    _attach_tables(library, source)
    return library


def read(path) -> Group:
    path = Path(path)
    return parse(path.read_text(), path.name)


def time_unit(library: Group) -> Optional[str]:
    return library.attributes.get("time_unit")


def find_cell(library: Group, name: str) -> Group:
    cells = [cell for cell in library.children("cell") if cell.names == (name,)]
    if not cells:
        raise LibertyError(f"cell {name} is not in library {' '.join(library.names)}")
    if len(cells) > 1:
        raise LibertyError(f"cell {name} is given {len(cells)} times")
    return cells[0]


def pins(cell: Group) -> Dict[str, Group]:
    found: Dict[str, Group] = {}
    for group in cell.children("pin"):
        for name in group.names:
            if name in found:
                raise LibertyError(f"pin {name} of cell {cell.names[0]} is given twice")
            found[name] = group
    return found


def timing_arcs(pin_name: str, pin: Group) -> List[Arc]:
    """One arc per timing group and related pin, combinational unless typed."""
    arcs = []
    for group in pin.children("timing"):
        related = group.attributes.get("related_pin", "").split()
        if not related:
            raise LibertyError(f"line {group.line}: timing of pin {pin_name} has no related_pin")
        tables: Dict[str, Table] = {}
        for child in group.groups:
            if child.table is None:
                continue
            if child.kind in tables:
                raise LibertyError(f"line {child.line}: {child.kind} given twice in one "
                                   "timing group")
            tables[child.kind] = child.table
        for name in related:
            arcs.append(Arc(pin_name, name, group.attributes.get("timing_type", "combinational"),
                            group.attributes.get("timing_sense"), tables, group.line))
    return arcs
