"""One reader of Liberty files, the kit's and our own: groups, attributes and tables, each with the
file and line it came from."""

import gzip
import math
import re
from pathlib import Path
from typing import NamedTuple


class LibertyReadError(Exception):
    pass


TOKEN = re.compile(r"""
    (?P<space>(?:\s|\\[ \t\r]*\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<mark>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
""", re.DOTALL | re.VERBOSE)
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
CELL_START = re.compile(r"^[ \t]*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{", re.MULTILINE)
AXES = ("index_1", "index_2", "index_3")


class Table(NamedTuple):
    index_1: list
    index_2: list                # empty for a table of one axis
    values: list                 # rows along index_1; the one row of a one-axis table
    index_3: list = []
    template: str = ""
    path: Path = None
    line: int = 0

    @property
    def where(self):
        return f"{self.path}:{self.line}"


class Group:
    """A group such as cell (NAME) { ... }: its simple attributes by name, its complex attributes
    by name as one list of arguments a statement, and the groups inside, all unquoted."""

    __slots__ = ("kind", "names", "attributes", "complex", "lines", "groups", "path", "line", "table")

    def __init__(self, kind, names, path, line):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.complex = {}
        self.lines = {}
        self.groups = []
        self.path = path
        self.line = line
        self.table = None

    def __repr__(self):
        return f"{self.kind} ({', '.join(self.names)}) at {self.where}"

    @property
    def name(self):
        return self.names[0] if self.names else ""

    @property
    def where(self):
        return f"{self.path}:{self.line}"

    def get(self, attribute, default=None):
        return self.attributes.get(attribute, default)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    @property
    def cells(self):
        return self.all("cell")

    @property
    def pins(self):
        return self.all("pin")

    @property
    def timings(self):
        return self.all("timing")

    @property
    def tables(self):
        """{table kind: Table} of the groups inside, such as cell_rise or rise_constraint."""
        found = {}
        for group in self.groups:
            if group.table is None:
                continue
            if group.kind in found:
                raise LibertyReadError(f"{group.where}: {group.kind} is written twice in {self}")
            found[group.kind] = group.table
        return found


class Library(Group):
    __slots__ = ("templates",)

    def cell(self, name):
        found = [cell for cell in self.cells if cell.name == name]
        if len(found) != 1:
            raise LibertyReadError(f"{self.path}: library {self.name} holds {len(found)} cells {name}, not one")
        return found[0]


# Text and tokens

def file_text(path):
    """The text of a Liberty file; the kit gzips its combinational families."""
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"Liberty {path} does not exist")
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as handle:
            return handle.read()
    return path.read_text()


def tokens(text, path):
    """[(kind, text, line)] without spaces and comments; a string loses its quotes and its line
    continuations."""
    found, line, position = [], 1, 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            break
        kind, value = match.lastgroup, match.group()
        position = match.end()
        if kind == "word" and value.startswith("/*"):
            raise LibertyReadError(f"{path}:{line}: a comment is never closed")
        if kind == "string":
            found.append((kind, CONTINUATION.sub(" ", value[1:-1]).strip(), line))
        elif kind not in ("space", "comment"):
            found.append((kind, value, line))
        if kind in ("space", "comment", "string"):
            line += value.count("\n")
    if position != len(text):
        raise LibertyReadError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
    return found


# Statements

class Parser:
    def __init__(self, found, path):
        self.tokens = found
        self.path = path
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def fail(self, line, message):
        raise LibertyReadError(f"{self.path}:{line}: {message}")

    def take(self, inside):
        token = self.peek()
        if token is None:
            last = self.tokens[-1][2] if self.tokens else 1
            self.fail(last, f"the file ends inside {inside}")
        self.index += 1
        return token

    def end_statement(self, line, inside):
        """An optional semicolon; without it the next statement starts on a later line."""
        token = self.peek()
        if token is None:
            return
        if token[:2] == ("mark", ";"):
            self.index += 1
        elif token[:2] != ("mark", "}") and token[2] == line:
            self.fail(line, f"{token[1]!r} follows a statement in {inside}")

    def arguments(self, inside):
        names = []
        while True:
            kind, value, line = self.take(inside)
            if (kind, value) == ("mark", ")") and not names:
                return names
            if kind == "mark":
                self.fail(line, f"{value!r} where an argument should be in {inside}")
            names.append(value)
            kind, value, line = self.take(inside)
            if (kind, value) == ("mark", ")"):
                return names
            if (kind, value) != ("mark", ","):
                self.fail(line, f"{value!r} where a comma or ')' should be in {inside}")

    def body(self, group):
        """The statements of a group up to its closing brace."""
        inside = f"{group.kind} ({', '.join(group.names)}) of line {group.line}"
        while True:
            kind, value, line = self.take(inside)
            if (kind, value) == ("mark", "}"):
                return group
            if kind != "word":
                self.fail(line, f"a statement cannot start with {value!r} in {inside}")
            mark = self.take(inside)
            if mark[:2] == ("mark", ":"):
                found, text, _ = self.take(inside)
                if found == "mark":
                    self.fail(line, f"{value} has no value in {inside}")
                if value in group.attributes:
                    self.fail(line, f"{value} is given twice in {inside}")
                group.attributes[value] = text
                group.lines[value] = line
                self.end_statement(line, inside)
            elif mark[:2] == ("mark", "("):
                names = self.arguments(inside)
                following = self.peek()
                if following is not None and following[:2] == ("mark", "{"):
                    self.index += 1
                    group.groups.append(self.body(Group(value, names, self.path, line)))
                else:
                    group.complex.setdefault(value, []).append(names)
                    group.lines.setdefault(value, line)
                    self.end_statement(line, inside)
            else:
                self.fail(mark[2], f"{value} is followed by {mark[1]!r}, not ':' or '(' in {inside}")

    def library(self):
        if self.peek() is None:
            self.fail(1, "the file holds no library group")
        kind, value, line = self.take("the file")
        if kind != "word" or value != "library":
            self.fail(line, f"the file starts with {value!r}, not a library group")
        if self.take("the library group")[:2] != ("mark", "("):
            self.fail(line, "library is not followed by '('")
        library = Library("library", self.arguments("the library group"), self.path, line)
        library.templates = {}
        if self.take("the library group")[:2] != ("mark", "{"):
            self.fail(line, "the library group has no '{'")
        self.body(library)
        if self.peek() is not None:
            self.fail(self.peek()[2], f"{self.peek()[1]!r} follows the library group")
        return library


def _kept_text(text, cells):
    """The text with every cell not named blanked to its newlines, so lines keep their numbers."""
    starts = list(CELL_START.finditer(text))
    if not starts:
        return text
    kept = [text[:starts[0].start()]]
    for number, match in enumerate(starts):
        end = starts[number + 1].start() if number + 1 < len(starts) else len(text)
        if match.group(1) in cells:
            kept.append(text[match.start():end])
        else:
            kept.append("\n" * text.count("\n", match.start(), end))
    if starts[-1].group(1) not in cells:
        kept.append("}\n")
    return "".join(kept)


# Tables

def numbers(group, attribute):
    """Rows of floats of a complex attribute such as values ("1, 2", "3, 4"): one row an argument."""
    rows = []
    for names in group.complex[attribute]:
        for argument in names:
            try:
                row = [float(item) for item in argument.replace(",", " ").split()]
            except ValueError:
                raise LibertyReadError(f"{group.path}:{group.lines[attribute]}: {attribute} of {group.kind} holds "
                                       f"{argument!r}, not numbers") from None
            if not all(math.isfinite(value) for value in row):
                raise LibertyReadError(f"{group.path}:{group.lines[attribute]}: {attribute} of {group.kind} holds "
                                       f"{argument!r}, not finite numbers")
            rows.append(row)
    return rows


def index(group, axis):
    """The numbers of an index such as index_1 ("5, 10, 20"), or None when the group has none."""
    if axis not in group.complex:
        return None
    return [value for row in numbers(group, axis) for value in row]


def read_table(group, templates):
    """The Table of a group with values; an axis the group leaves out is its template's."""
    template = templates.get(group.name)
    if group.name not in ("", "scalar") and template is None:
        raise LibertyReadError(f"{group.where}: {group.kind} names template {group.name}, which the library "
                               "does not define")
    axes = []
    for axis in AXES:
        source = group if axis in group.complex else template
        if source is not None and axis in source.complex:
            axes.append(index(source, axis))
        else:
            break
    values = numbers(group, "values")

    # A scalar is one number, a one-axis table one row along index_1, and otherwise a row per
    # point of the axes before the last
    lengths = [len(axis) for axis in axes]
    if not lengths:
        rows, columns = 1, 1
    elif len(lengths) == 1:
        rows, columns = 1, lengths[0]
    else:
        rows, columns = math.prod(lengths[:-1]), lengths[-1]
    if len(values) != rows or any(len(row) != columns for row in values):
        shape = " x ".join(map(str, lengths)) or "scalar"
        raise LibertyReadError(f"{group.path}:{group.lines['values']}: the values of {group.kind} are "
                               f"{[len(row) for row in values]} numbers a row, not {rows} rows of {columns} "
                               f"for its {shape} index")
    axes += [[]] * (3 - len(axes))
    return Table(axes[0], axes[1], values, axes[2], group.name, group.path, group.line)


def _attach_tables(group, templates):
    for inner in group.groups:
        if "values" in inner.complex:
            inner.table = read_table(inner, templates)
        _attach_tables(inner, templates)


# Reading

def read(path, cells=None):
    """The Library of a file, every table read and checked against its index. With cells given,
    only the header and those cells are read, which keeps a kit family of dozens of cells quick."""
    path = Path(path)
    text = file_text(path)
    if cells is not None:
        text = _kept_text(text, set(cells))
    library = Parser(tokens(text, path), path).library()
    library.templates = {group.name: group for group in library.groups if group.kind.endswith("_template")}
    for template in library.templates.values():
        for axis in AXES:
            index(template, axis)
    _attach_tables(library, library.templates)
    return library
