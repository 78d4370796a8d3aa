"""Test helpers: one table of a written Liberty file."""

from pathlib import Path
from typing import NamedTuple

from liberty.parser import parse_liberty


class WrittenError(Exception):
    pass


class WrittenTable(NamedTuple):
    index_1: list
    index_2: list                # empty for a table of one axis
    values: list                 # rows along index_1


def text(value):
    return None if value is None else str(value).strip().strip('"')


def only(found, where):
    if len(found) != 1:
        raise WrittenError(f"{where} written {len(found)} times, not once")
    return found[0]


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise WrittenError(f"written Liberty {path} does not exist")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise WrittenError(f"cannot parse {path}: {error}") from error


def cell_group(library, cell, path):
    return only([group for group in library.get_groups("cell") if text(group.args[0]) == cell], f"{path}: cell {cell}")


def table_group(path, cell, pin, timing_type, table, when=None, related_pin=None):
    """(library, table group, where) in a written Liberty: the table of the one timing group of the
    pin with this timing type and `when` (None: the group without one), from the related pin if
    given."""
    library = read_library(path)
    pin_group = only([group for group in cell_group(library, cell, path).get_groups("pin")
                      if text(group.args[0]) == pin], f"{path}: {cell} pin {pin}")
    where = (f"{path}: {cell} pin {pin} {timing_type}" + (f" from {related_pin}" if related_pin else "")
             + (f" when {when}" if when is not None else " without when"))
    timing = only([group for group in pin_group.get_groups("timing")
                   if text(group.get("timing_type")) == timing_type and text(group.get("when")) == when
                   and (related_pin is None or text(group.get("related_pin")) == related_pin)],
                  f"{where} timing group")
    return library, only(timing.get_groups(table), f"{where} {table}"), f"{where} {table}"


def template(library, group):
    return next((item for item in library.get_groups("lu_table_template")
                 if text(item.args[0]) == text(group.args[0])), None)


def array(group, name, where):
    """Rows of floats of an attribute such as values ("1, 2", "3, 4"); the one row of an index."""
    try:
        rows = [[float(item) for item in row.value.replace(",", " ").split()] for row in group[name]]
    except (AttributeError, TypeError, ValueError) as error:
        raise WrittenError(f"{where}: {name} is not a list of numbers: {error}") from error
    return rows[0] if name.startswith("index") else rows


def written_table(path, cell, pin, timing_type, table, when=None, related_pin=None):
    """(index_1, index_2, values) as floats of one table of a written Liberty, found as table_group
    finds it; an axis the table leaves out is its template's. A missing, repeated or garbled table
    raises WrittenError."""
    library, group, where = table_group(path, cell, pin, timing_type, table, when, related_pin)
    shared = template(library, group)
    indices = []
    for name in ("index_1", "index_2"):
        source = group if group.get(name) is not None else shared
        indices.append(array(source, name, where) if source is not None and source.get(name) is not None else [])
    if not indices[0]:
        raise WrittenError(f"{where}: no index_1")

    values = array(group, "values", where)
    rows, columns = (len(indices[0]), len(indices[1])) if indices[1] else (1, len(indices[0]))
    if len(values) != rows or any(len(row) != columns for row in values):
        raise WrittenError(f"{where}: the values are not {rows} rows of {columns}")
    return WrittenTable(*indices, values)


def table_variables(path, cell, pin, timing_type, table, when=None, related_pin=None):
    """The variables of the template of one table, such as input_net_transition."""
    library, group, where = table_group(path, cell, pin, timing_type, table, when, related_pin)
    shared = template(library, group)
    if shared is None:
        raise WrittenError(f"{where}: no template {text(group.args[0])}")
    return [text(shared.get(f"variable_{number}")) for number in (1, 2) if shared.get(f"variable_{number}") is not None]
