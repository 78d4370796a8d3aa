"""Cell-delay derates of an aged library against its fresh one, as an OpenSTA SDC, and their report."""

import math
from pathlib import Path
from typing import NamedTuple

from rudas.libcheck import LibertyError, timing_kind

FLOOR_PS = 5.0
PLACES = 4
EDGES = ("rise", "fall")
OTHER_EDGE = {"rise": "fall", "fall": "rise"}
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
DELAY_TABLES = ("cell_rise", "cell_fall")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class DerateError(Exception):
    pass


class Table(NamedTuple):
    index_1: list
    index_2: list                # empty for a table of one axis
    values: list                 # rows along index_1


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

def text(value):
    return None if value is None else str(value).strip().strip('"')


def group_name(key):
    related_pin, pin, timing_type, when = key
    return f"{related_pin} to {pin} {timing_type}" + (f" when {when}" if when is not None else "")


def numbers(source, name, where):
    """Rows of floats of an attribute such as values ("1, 2", "3, 4")."""
    try:
        rows = [[float(item) for item in text(row).replace(",", " ").split()] for row in source.get(name)]
    except (AttributeError, TypeError, ValueError) as error:
        raise DerateError(f"{where}: {name} is not a list of numbers ({error})") from error
    for row in rows:
        for value in row:
            if not math.isfinite(value):
                raise DerateError(f"{where}: {name} holds {value}, not a finite number")
    return rows


def read_table(group, templates, where):
    template = templates.get(text(group.args[0])) if group.args else None
    axes = []
    for name in ("index_1", "index_2"):
        source = group if group.get(name) is not None else template
        found = numbers(source, name, where) if source is not None and source.get(name) is not None else []
        axes.append(found[0] if found else [])
    index_1, index_2 = axes
    if not index_1:
        raise DerateError(f"{where}: no index_1")

    values = numbers(group, "values", where) if group.get("values") is not None else []
    rows, columns = (len(index_1), len(index_2)) if index_2 else (1, len(index_1))
    if len(values) != rows or any(len(row) != columns for row in values):
        raise DerateError(f"{where}: the values do not fill the {rows} x {columns} index")
    return Table(index_1, index_2, values)


def read_file(path):
    """[Cell] of one Liberty file."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise DerateError(f"{path} does not exist")

    # The parser raises several unrelated types on a bad file
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise DerateError(f"{path}: the Liberty parser cannot read it: {error}") from error
    unit = text(library.get("time_unit"))
    if unit not in (None, "1ps"):
        raise DerateError(f"{path}: time_unit is {unit}, not 1ps")
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")}

    cells = []
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        found = Cell(name, path, {}, {})
        for pin in cell.get_groups("pin"):
            for pin_name in map(text, pin.args):
                for timing in pin.get_groups("timing"):
                    read_timing(found, pin_name, timing, templates)
        cells.append(found)
    return cells


def read_timing(cell, pin_name, timing, templates):
    timing_type = text(timing.get("timing_type")) or "combinational"
    key = (text(timing.get("related_pin")), pin_name, timing_type, text(timing.get("when")))
    where = f"{cell.path}: {cell.name} {group_name(key)}"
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

    tables = {}
    for table_name in table_names:
        found = timing.get_groups(table_name)
        if len(found) > 1:
            raise DerateError(f"{where}: {table_name} is written {len(found)} times")
        if found:
            tables[table_name] = read_table(found[0], templates, f"{where} {table_name}")
    groups[key] = Timing(timing_type, text(timing.get("timing_sense")), tables)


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


# SDC

def ratio_text(point):
    return (f"{point.ratio:.5f} ({point.aged:g} / {point.fresh:g} ps) at {point.group} {point.table}, "
            f"{place(point.at)}")


def sdc_lines(result):
    lines = [f"# {result.cell}: {name} is not in the aged library, so no ratio of it is in the lines"
             for name in result.not_aged]
    for edge in EDGES:
        derate = result.derates[edge]
        head = f"# {result.cell}, {EDGE_WORDS[edge]} input (-{edge})"
        if derate is None:
            lines += [f"{head}: no delay arc starts on this edge, so no line", ""]
            continue
        lines.append(f"{head}:")
        lines += [f"#   {arc}" for arc in derate.arcs]
        lines += [f"#   largest ratio {ratio_text(derate.largest)}",
                  f"#   smallest ratio {ratio_text(derate.smallest)}",
                  f"#   {derate.used} points used, {len(derate.left_out)} left out under {FLOOR_PS:g} ps"]
        lines += [f"#   left out: {point.group} {point.table} at {place(point.at)}, fresh {point.fresh:g} ps"
                  for point in derate.left_out]
        target = f"[get_lib_cells */{result.cell}]"
        lines += [f"set_timing_derate -cell_delay -late -{edge} {derate.late:.{PLACES}f} {target}",
                  f"set_timing_derate -cell_delay -early -{edge} {derate.early:.{PLACES}f} {target}", ""]
    return lines


def sdc_text(results, fresh_paths, aged_paths):
    lines = ["# Generated by rudas derate (rudas/derate.py) from the fresh and the aged Liberty below; do not edit.",
             f"# Fresh Liberty: {' '.join(str(path) for path in fresh_paths)}",
             f"# Aged Liberty: {' '.join(str(path) for path in aged_paths)}",
             "#",
             "# Cell-delay derates of the mission-aged library for OpenSTA. Each library cell has one -late",
             "# and one -early line per edge. The late derate is the largest aged-to-fresh delay ratio over",
             "# the arcs and grid points behind it, and never below 1.0. The early derate is the smallest, and",
             f"# never above 1.0. A ratio is taken only where the fresh delay is at least {FLOOR_PS:g} ps. Derates",
             f"# are rounded to {PLACES} decimals, the late one up and the early one down, so rounding never",
             "# loosens the bound.",
             "# OpenSTA applies -rise and -fall by the edge at the arc's input (the related pin). A line covers",
             "# the same output edge of a positive-unate arc, the other one of a negative-unate arc, and both",
             "# of a non-unate arc or of a clock edge. An edge on which no arc starts gets no line.",
             "# Constraint ageing (setup, hold, recovery, removal, non-sequential) is not derated here. It is",
             "# an additive shift per arc, listed in the derate report and carried by the aged library.",
             ""]
    for result in results:
        lines += sdc_lines(result)
    return "\n".join(lines)


# Report

def _cell_text(value):
    return str(value).replace("|", "\\|")


def report_text(results, alone, fresh_paths, aged_paths, commit="unknown", sdc_path=None):
    def files(paths):
        return ", ".join(f"`{path}`" for path in paths)

    lines = ["# Cell-delay derates of the aged library", "",
             f"Generated by `rudas derate` (rudas/derate.py) at commit {commit} from the fresh Liberty "
             f"{files(fresh_paths)} and the aged Liberty {files(aged_paths)}"
             + (f", with the SDC `{sdc_path}`." if sdc_path else "."), "",
             f"A ratio is the aged delay over the fresh one at one grid point of a cell_rise or cell_fall "
             f"table, the point being the input slew in ps and the load in fF. Ratios are taken only where "
             f"the fresh delay is at least {FLOOR_PS:g} ps. OpenSTA applies a cell-delay derate by the edge at "
             f"the arc's input, so each line gathers the tables that input edge drives. The late derate is the "
             f"largest ratio rounded up and never below 1.0, the early one the smallest rounded down and never "
             f"above 1.0.", "",
             "## Derates", "",
             "| cell | input edge | late | largest ratio | at | early | smallest ratio | at | points | "
             f"under {FLOOR_PS:g} ps |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for edge in EDGES:
            derate = result.derates[edge]
            if derate is None:
                lines.append(f"| {result.cell} | {edge} | none | | no arc starts on this edge | | | | | |")
                continue
            largest, smallest = derate.largest, derate.smallest
            lines.append(f"| {result.cell} | {edge} | {derate.late:.{PLACES}f} | {largest.ratio:.5f} | "
                         f"{_cell_text(largest.group)} {largest.table}, {place(largest.at)} | "
                         f"{derate.early:.{PLACES}f} | {smallest.ratio:.5f} | "
                         f"{_cell_text(smallest.group)} {smallest.table}, {place(smallest.at)} | "
                         f"{derate.used} | {len(derate.left_out)} |")

    lines += ["", "## Ratios per arc", "",
              "OpenSTA has no derate per arc, so the ratios of each table are given here.", "",
              "| cell | arc | table | points | smallest ratio | at | largest ratio | at |",
              "|---|---|---|---|---|---|---|---|"]
    for result in results:
        for arc in result.arcs:
            used = [point for point in points(arc) if point.fresh >= FLOOR_PS]
            if not used:
                lines.append(f"| {result.cell} | {_cell_text(arc.group)} | {arc.table} | 0 | | | | |")
                continue
            smallest = min(used, key=lambda point: point.ratio)
            largest = max(used, key=lambda point: point.ratio)
            lines.append(f"| {result.cell} | {_cell_text(arc.group)} | {arc.table} | {len(used)} | "
                         f"{smallest.ratio:.5f} | {place(smallest.at)} | {largest.ratio:.5f} | {place(largest.at)} |")

    left_out = {(result.cell, point) for result in results for derate in result.derates.values() if derate
                for point in derate.left_out}
    lines += ["", f"## Points under {FLOOR_PS:g} ps", ""]
    if not left_out:
        lines.append(f"No fresh delay is under {FLOOR_PS:g} ps.")
    else:
        lines += ["These points give no ratio. Their ageing is the additive shift, aged less fresh.", "",
                  "| cell | arc | table | slew ps | load fF | fresh ps | aged ps | shift ps |",
                  "|---|---|---|---|---|---|---|---|"]
        for cell, point in sorted(left_out, key=lambda entry: (entry[0], entry[1].group, entry[1].table,
                                                               entry[1].at)):
            slew, load = (f"{value:g}" if value is not None else "" for value in point.at)
            lines.append(f"| {cell} | {_cell_text(point.group)} | {point.table} | {slew} | {load} | "
                         f"{point.fresh:g} | {point.aged:g} | {point.shift:+.4g} |")

    missing = [(result.cell, name, kind) for result in results
               for names, kind in ((result.not_aged, "delay"), (result.constraints_not_aged, "constraint"))
               for name in names]
    lines += ["", "## Groups not in the aged library", ""]
    if not missing:
        lines.append("Every fresh delay and constraint group of these cells is in the aged library.")
    else:
        lines += ["These fresh groups are not in the aged library. The derates hold no ratio of a delay group among "
                  "them, though OpenSTA still applies its cell's line to it.",
                  "", "| cell | group | kind |", "|---|---|---|"]
        lines += [f"| {cell} | {_cell_text(name)} | {kind} |" for cell, name, kind in missing]
    if alone["fresh"] or alone["aged"]:
        lines += ["", "These cells are on one side only and get no derate.", "", "| cell | only in |", "|---|---|"]
        lines += [f"| {cell} | {side} |" for side in ("fresh", "aged") for cell in alone[side]]

    lines += ["", "## Constraint ageing", "",
              "Constraints can cross zero, where a ratio means nothing, so their ageing is an additive shift "
              "per arc, aged less fresh in ps, and the SDC carries no constraint derate. The point is the table's "
              "index_1 and index_2 in ps.", ""]
    shifts = [(result.cell, *entry) for result in results for entry in result.shifts]
    if not shifts:
        lines.append("These cells have no constraint group on both sides.")
    else:
        lines += ["| cell | arc | table | smallest shift ps | at | largest shift ps | at |",
                  "|---|---|---|---|---|---|---|"]
        for cell, arc, smallest, largest in shifts:
            lines.append(f"| {cell} | {_cell_text(arc.group)} | {arc.table} | {smallest.shift:+.4f} | "
                         f"{place(smallest.at, delay=False)} | {largest.shift:+.4f} | "
                         f"{place(largest.at, delay=False)} |")
    return "\n".join(lines) + "\n"


def summary_lines(results):
    """One line a cell and edge, for the command line."""
    lines = []
    for result in results:
        for edge in EDGES:
            derate = result.derates[edge]
            if derate is None:
                lines.append(f"{result.cell} {edge}: no delay arc starts on this edge")
                continue
            largest, smallest = derate.largest, derate.smallest
            lines.append(f"{result.cell} {edge}: late {derate.late:.{PLACES}f} at {largest.group} {largest.table} "
                         f"{place(largest.at)}, early {derate.early:.{PLACES}f} at {smallest.group} "
                         f"{smallest.table} {place(smallest.at)}, {derate.used} points, "
                         f"{len(derate.left_out)} under {FLOOR_PS:g} ps")
    return lines


def main(fresh_paths, aged_paths, out, report=None, commit="unknown", cells=None):
    """[CellDerates]; the SDC and the report are written only once every cell has its derates."""
    results, alone = derates(fresh_paths, aged_paths, cells)
    sdc = sdc_text(results, fresh_paths, aged_paths)
    report_body = report_text(results, alone, fresh_paths, aged_paths, commit, out) if report else None

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sdc)
    if report:
        report = Path(report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(report_body)
    return results
