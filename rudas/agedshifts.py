"""Mission shifts of the aged tables against the fresh ones."""

from pathlib import Path

from rudas import kit, liberty
from rudas.agedtables import AgedTableError, constraint_kind, group_id, group_name, read_json

KINDS = ("delay", "slew", "setup", "hold", "recovery", "removal", "non_seq_setup", "non_seq_hold", "pulse width")
DELAY_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}


# Tables and their kinds

def table_kind(timing, table_name):
    kind = liberty.timing_kind(timing["timing_type"])
    if kind == "delay" and table_name in DELAY_TABLES:
        return DELAY_TABLES[table_name]
    if kind == "constraint":
        return constraint_kind(timing["timing_type"])
    if timing["timing_type"] == "min_pulse_width":
        return "pulse width"
    raise AgedTableError(f"{group_name(timing)} {table_name}: not a kind this report knows")


def table_points(table, where):
    """[(point, value)] of one table, the point (index_1 value, index_2 value) or (index_1 value,)
    for a pulse-width table."""
    if "index_2" in table:
        points = [(first, second) for first in table["index_1"] for second in table["index_2"]]
        values = [value for row in table["values"] for value in row]
        fits = (len(table["values"]) == len(table["index_1"])
                and all(len(row) == len(table["index_2"]) for row in table["values"]))
    else:
        points = [(first,) for first in table["index_1"]]
        values = table["values"]
        fits = len(values) == len(points)
    if not fits:
        raise AgedTableError(f"{where}: the values do not fill the grid of {len(points)} points")
    for value in values + [number for point in points for number in point]:
        liberty.number(value, where)
    return list(zip(points, values))


def read_cell(path, cell_name, corner_name, what):
    """One cell record, read through so that a garbled file fails here and not halfway through
    the report."""
    record = read_json(path, what)
    try:
        if (record["cell"], record["corner"]) != (cell_name, corner_name):
            raise AgedTableError(f"{path} holds {record['cell']} at {record['corner']}, "
                                 f"not {cell_name} at {corner_name}")
        seen = set()
        for timing in record["timing"]:
            if group_id(timing) in seen:
                raise AgedTableError(f"{path} holds {group_name(timing)} twice")
            seen.add(group_id(timing))
            for name, table in timing["tables"].items():
                table_kind(timing, name)
                table_points(table, f"{path}: {group_name(timing)} {name}")
    except (KeyError, TypeError, AttributeError, liberty.LibertyError) as error:
        raise AgedTableError(f"{path} is garbled: {error!r}") from error
    return record


# Shifts of one cell

def cell_shifts(fresh, aged):
    """({kind: (entries, smallest, largest)}, [(group left out, reason)]) of one cell, each
    extreme a (shift, where) pair."""
    cell = fresh["cell"]
    left_out = dict(line.partition(": ")[::2] for line in aged["left_out"])
    fresh_names = {group_name(timing) for timing in fresh["timing"]}
    for name in left_out:
        if name not in fresh_names:
            raise AgedTableError(f"{cell}: {name} is left out of the aged tables but has no fresh group")
    fresh_ids = {group_id(timing) for timing in fresh["timing"]}
    for timing in aged["timing"]:
        if group_id(timing) not in fresh_ids:
            raise AgedTableError(f"{cell}: the aged {group_name(timing)} has no fresh group")
    aged_groups = {group_id(timing): timing for timing in aged["timing"]}
    shifts = {}
    for timing in fresh["timing"]:
        name = group_name(timing)
        aged_timing = aged_groups.get(group_id(timing))
        if aged_timing is None:
            if name not in left_out:
                raise AgedTableError(f"{cell}: {name} is neither in the aged tables nor left out")
            continue
        if name in left_out:
            raise AgedTableError(f"{cell}: {name} is both in the aged tables and left out")
        if set(aged_timing["tables"]) != set(timing["tables"]):
            raise AgedTableError(f"{cell}: {name} has tables {sorted(timing['tables'])} fresh and "
                                 f"{sorted(aged_timing['tables'])} aged")
        for table_name, table in timing["tables"].items():
            aged_table = aged_timing["tables"][table_name]
            if (aged_table["index_1"], aged_table.get("index_2")) != (table["index_1"], table.get("index_2")):
                raise AgedTableError(f"{cell}: {name} {table_name}: the aged table is not on the fresh grid")
            where = f"{cell}: {name} {table_name}"
            found = shifts.setdefault(table_kind(timing, table_name), [])
            for (point, value), (_, aged_value) in zip(table_points(table, where), table_points(aged_table, where)):
                at = ", ".join(f"{number:g}" for number in point)
                found.append((aged_value - value, f"{name} {table_name} at {at}"))
    rows = {kind: (len(found), min(found, key=lambda entry: entry[0]), max(found, key=lambda entry: entry[0]))
            for kind, found in shifts.items()}
    return rows, list(left_out.items())


# Report

def _cell_text(text):
    return text.replace("|", "\\|")


def report_lines(cells, corner_name, commit):
    """The markdown report of [(cell, rows, left out)] as cell_shifts gives them."""
    lines = [f"# Mission shifts of the aged tables at {corner_name}", "",
             f"Generated by `rudas aged-shifts` (`make reports/aged_shifts_{corner_name}.md`, rudas/agedshifts.py) "
             f"at commit {commit} from the fresh and the aged tables of each cell. The aged tables are the ones "
             f"written in rudas_{corner_name}_aged. A shift is the aged value less the fresh value at the same grid "
             f"point, in ps. Each row gives the smallest and the largest shift of one kind over all its entries, "
             f"with the group, table and point where it lies. The point is the input slew in ps and the load in fF "
             f"for delay and slew, the constrained and the related pin's slew in ps for a constraint, and the slew "
             f"alone for pulse width.", "",
             "| cell | kind | entries | smallest shift ps | at | largest shift ps | at |",
             "|---|---|---|---|---|---|---|"]
    for cell, rows, _ in cells:
        for kind in KINDS:
            if kind in rows:
                entries, (least, least_at), (most, most_at) = rows[kind]
                lines.append(f"| {cell} | {kind} | {entries} | {least:+.2f} | {_cell_text(least_at)} | "
                             f"{most:+.2f} | {_cell_text(most_at)} |")
    left_out = [(cell, name, reason) for cell, _, groups in cells for name, reason in groups]
    lines.append("")
    if not left_out:
        lines.append("No group of these cells is left out of the aged tables.")
    else:
        lines += ["These groups are left out of the aged tables.", "", "| cell | group | reason |", "|---|---|---|"]
        lines += [f"| {cell} | {_cell_text(name)} | {_cell_text(reason)} |" for cell, name, reason in left_out]
    return lines


def main(cell_names, corner_name, out, commit="unknown", build=None):
    """Every cell is read and matched before the report is written, so a bad file leaves no
    partial report."""
    build = Path(build) if build else kit.ROOT / "build"
    aged_corner = f"{corner_name}_aged"
    cells = []
    for cell_name in cell_names:
        fresh = read_cell(build / "tables" / corner_name / f"{cell_name}.json", cell_name, corner_name,
                          "the fresh tables come first")
        aged_path = build / "tables" / aged_corner / f"{cell_name}.json"
        aged = read_cell(aged_path, cell_name, aged_corner, "the aged tables have not been written")
        left_out = aged.get("left_out")
        if not isinstance(left_out, list) or not all(isinstance(line, str) for line in left_out):
            raise AgedTableError(f"{aged_path} is garbled: it has no list of the groups left out")
        cells.append((cell_name, *cell_shifts(fresh, aged)))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(report_lines(cells, corner_name, commit)) + "\n")
    for cell_name, rows, left_out in cells:
        entries = sum(row[0] for row in rows.values())
        print(f"{cell_name} {aged_corner}: {entries} shifts in {len(rows)} kinds, {len(left_out)} groups left out")
    print(f"aged shifts at {corner_name} -> {out}")
