"""Cell-delay derates of an aged library against its fresh one: the ratios and shifts of every table
found on both sides, and the derate of each cell and input edge."""

import math
from pathlib import Path
from typing import NamedTuple

from rudas import libread
from rudas.libcheck import LibertyError, timing_kind
from rudas.libread import Table

FLOOR_PS = 5.0
PLACES = 4
EDGES = ("rise", "fall")
OTHER_EDGE = {"rise": "fall", "fall": "rise"}
DELAY_TABLES = ("cell_rise", "cell_fall")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class DerateError(Exception):
    pass


class Timing(NamedTuple):
    timing_type: str
    sense: str                   # None when the group gives no timing_sense
    tables: dict                 # {table name: Table}


class Cell(NamedTuple):
    name: str
    path: Path
    delays: dict                 # {(related_pin, pin, timing_type, when): Timing}
    constraints: dict            # keyed as delays


class Arc(NamedTuple):
    """One table of a group found on both sides."""
    group: str
    table: str
    edges: tuple                 # input edges whose OpenSTA derate scales it
    fresh: Table
    aged: Table


class Point(NamedTuple):
    group: str
    table: str
    at: tuple                    # (index_1, index_2): input slew ps and load fF for a delay
    fresh: float
    aged: float

    @property
    def ratio(self):
        return self.aged / self.fresh

    @property
    def shift(self):
        return self.aged - self.fresh


class Derate(NamedTuple):
    cell: str
    edge: str
    arcs: list                   # "group table" of every table behind the line
    used: int
    left_out: list               # [Point] under FLOOR_PS
    largest: Point
    smallest: Point
    late: float                  # as written
    early: float


class CellDerates(NamedTuple):
    cell: str
    derates: dict                # {edge: Derate, or None when no arc starts on that edge}
    arcs: list                   # delay Arcs
    not_aged: list               # fresh delay groups the aged library lacks
    shifts: list                 # [(constraint Arc, smallest Point, largest Point)]
    constraints_not_aged: list


# Reading Liberty

def group_name(key):
    related_pin, pin, timing_type, when = key
    return f"{related_pin} to {pin} {timing_type}" + (f" when {when}" if when is not None else "")


def read_file(path):
    """[Cell] of one Liberty file."""
    library = libread.read(path)
    unit = library.get("time_unit")
    if unit not in (None, "1ps"):
        raise DerateError(f"{library.where}: time_unit is {unit}, not 1ps")
    cells = []
    for cell in library.cells:
        found = Cell(cell.name, library.path, {}, {})
        for pin in cell.pins:
            for pin_name in pin.names:
                for timing in pin.timings:
                    read_timing(found, pin_name, timing)
        cells.append(found)
    return cells


def read_timing(cell, pin_name, timing):
    timing_type = timing.get("timing_type") or "combinational"
    key = (timing.get("related_pin"), pin_name, timing_type, timing.get("when"))
    where = f"{timing.where}: {cell.name} {group_name(key)}"
    if key[0] is None:
        raise DerateError(f"{where}: no related_pin")
    try:
        kind = timing_kind(timing_type, where)
    except LibertyError as error:
        raise DerateError(str(error)) from error
    if kind == "pulse":
        return
    groups, table_names = (cell.delays, DELAY_TABLES) if kind == "delay" else (cell.constraints, CONSTRAINT_TABLES)
    if key in groups:
        raise DerateError(f"{where}: the group is written twice")

    tables = {name: table for name, table in timing.tables.items() if name in table_names}
    for name, table in tables.items():
        if not table.index_1:
            raise DerateError(f"{table.where}: {cell.name} {group_name(key)} {name} has no index_1")
    groups[key] = Timing(timing_type, timing.get("timing_sense"), tables)


def read_cells(paths, side):
    """{cell name: Cell} over the Liberty files of one side, fresh or aged."""
    cells = {}
    for path in paths:
        for cell in read_file(path):
            if cell.name in cells:
                raise DerateError(f"{cell.name} is in both {cells[cell.name].path} and {path} of the {side} side")
            cells[cell.name] = cell
    return cells


# Edges
#
# OpenSTA (checked on 3.1.0) picks a -cell_delay derate by the edge at the arc's input, the related
# pin, not by the output edge: Search::timingDerate takes the arc's from edge. With -rise 1.2 on
# INVx1 its falling output slows by 1.2 and its rising output is unchanged, and on DFFHQNx2 -rise
# scales both CLK to QN edges while -fall scales none. So each line gathers the tables its input
# edge drives, which keeps every cell_rise and cell_fall under the line OpenSTA applies to it. The
# object form [get_lib_cells */CELL] matches the cell in every library read, with no warning unless
# no library holds it.

def input_edges(timing, table_name):
    output = "rise" if table_name == "cell_rise" else "fall"
    if timing.timing_type == "rising_edge":
        return ("rise",)
    if timing.timing_type == "falling_edge":
        return ("fall",)
    if timing.sense == "positive_unate":
        return (output,)
    if timing.sense == "negative_unate":
        return (OTHER_EDGE[output],)

    # Non-unate, or no timing_sense: either input edge can drive it
    return EDGES


# Derates

def grid(table):
    """[(at, value)] of a table, at being (index_1 value, index_2 value or None)."""
    if table.index_2:
        return [((first, second), value) for first, row in zip(table.index_1, table.values)
                for second, value in zip(table.index_2, row)]
    return [((first, None), value) for first, value in zip(table.index_1, table.values[0])]


def place(at, delay=True):
    first, second = at
    if second is None:
        return f"{first:g} ps"
    return f"{first:g} ps, {second:g} fF" if delay else f"{first:g}, {second:g} ps"


def pair_groups(cell_name, fresh, aged, table_names):
    """([Arc], [fresh group names not in the aged library]) of one kind of group."""
    for key in aged:
        if key not in fresh:
            raise DerateError(f"{cell_name}: the aged {group_name(key)} has no fresh group")
    arcs, missing = [], []
    for key, timing in fresh.items():
        name = group_name(key)
        if key not in aged:
            missing.append(name)
            continue
        aged_timing = aged[key]
        if set(aged_timing.tables) != set(timing.tables):
            raise DerateError(f"{cell_name}: {name} has tables {sorted(timing.tables)} fresh and "
                              f"{sorted(aged_timing.tables)} aged")
        if aged_timing.sense != timing.sense:
            raise DerateError(f"{cell_name}: {name} is {timing.sense} fresh and {aged_timing.sense} aged")
        for table_name in table_names:
            if table_name not in timing.tables:
                continue
            fresh_table, aged_table = timing.tables[table_name], aged_timing.tables[table_name]
            if (fresh_table.index_1, fresh_table.index_2) != (aged_table.index_1, aged_table.index_2):
                raise DerateError(f"{cell_name}: {name} {table_name}: the aged table is not on the fresh index")
            arcs.append(Arc(name, table_name, input_edges(timing, table_name), fresh_table, aged_table))
    return arcs, missing


def points(arc):
    return [Point(arc.group, arc.table, at, fresh, aged)
            for (at, fresh), (_, aged) in zip(grid(arc.fresh), grid(arc.aged))]


def round_late(ratio):
    # Drop the noise of the division first, or 16.5 / 15 = 1.1 would be written 1.1001
    return math.ceil(round(ratio * 10 ** PLACES, 6)) / 10 ** PLACES


def round_early(ratio):
    return math.floor(round(ratio * 10 ** PLACES, 6)) / 10 ** PLACES


def edge_derate(cell_name, arcs, edge):
    """The Derate of one cell and input edge, or None when no arc starts on that edge."""
    behind = [arc for arc in arcs if edge in arc.edges]
    if not behind:
        return None
    used, left_out = [], []
    for arc in behind:
        for point in points(arc):
            if point.fresh < FLOOR_PS:
                left_out.append(point)
            elif point.aged <= 0:
                raise DerateError(f"{cell_name}: {arc.group} {arc.table} at {place(point.at)}: an aged delay of "
                                  f"{point.aged:g} ps against {point.fresh:g} ps fresh is a non-positive derate")
            else:
                used.append(point)
    if not used:
        raise DerateError(f"{cell_name}: no fresh delay behind the {edge} line is at least {FLOOR_PS:g} ps")

    largest = max(used, key=lambda point: point.ratio)
    smallest = min(used, key=lambda point: point.ratio)
    late = max(1.0, round_late(largest.ratio))
    early = min(1.0, round_early(smallest.ratio))
    if early <= 0:
        raise DerateError(f"{cell_name}: the early {edge} derate rounds to {early:.{PLACES}f}")
    return Derate(cell_name, edge, [f"{arc.group} {arc.table}" for arc in behind], len(used), left_out,
                  largest, smallest, late, early)


def cell_derates(fresh, aged):
    """CellDerates of one cell from its fresh and aged Cell."""
    arcs, not_aged = pair_groups(fresh.name, fresh.delays, aged.delays, DELAY_TABLES)
    by_edge = {edge: edge_derate(fresh.name, arcs, edge) for edge in EDGES}
    constraints, constraints_not_aged = pair_groups(fresh.name, fresh.constraints, aged.constraints,
                                                    CONSTRAINT_TABLES)
    shifts = []
    for arc in constraints:
        found = points(arc)
        shifts.append((arc, min(found, key=lambda point: point.shift), max(found, key=lambda point: point.shift)))
    return CellDerates(fresh.name, by_edge, arcs, not_aged, shifts, constraints_not_aged)


def derates(fresh_paths, aged_paths, cells=None):
    """([CellDerates] sorted by cell, {side: cells found on that side alone}); with cells given, only
    those, each of which must be on both sides."""
    fresh = read_cells(fresh_paths, "fresh")
    aged = read_cells(aged_paths, "aged")
    if cells:
        for name in cells:
            for side, found in (("fresh", fresh), ("aged", aged)):
                if name not in found:
                    raise DerateError(f"{name} is in no {side} Liberty file")
        names, alone = sorted(set(cells)), {"fresh": [], "aged": []}
    else:
        names = sorted(set(fresh) & set(aged))
        alone = {"fresh": sorted(set(fresh) - set(aged)), "aged": sorted(set(aged) - set(fresh))}
    return [cell_derates(fresh[name], aged[name]) for name in names], alone
