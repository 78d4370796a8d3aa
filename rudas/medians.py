"""Median error of our tables against the kit's, per cell, from signoff's reference table
(build/signoff/NAME/models/reference.CORNER.csv: one row per table entry, our value and the kit's).

The error of an entry is |ours - kit| / |kit|; a kit value of zero gives an infinite error, which
counts in the median as signoff counts it. Delay and slew entries (cell_rise, cell_fall,
rise_transition, fall_transition) are kept apart from constraint entries (rise_constraint and
fall_constraint of setup, hold, recovery, removal, non-sequential and pulse-width arcs).
"""

import csv
import math
import statistics
from pathlib import Path

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
PLAIN = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT = ("rise_constraint", "fall_constraint")


class MediansError(Exception):
    pass


def entry_error(own, kit):
    return abs(own - kit) / abs(kit) if kit else math.inf


def read_records(path):
    """One dict a table entry, in file order: the columns of the file, own and kit as floats, its
    kind ('plain' or 'constraint') and its error; any odd row raises."""
    path = Path(path)
    if not path.is_file():
        raise MediansError(f"{path} does not exist")
    with path.open(newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise MediansError(f"{path}: the header is {header}, not {','.join(COLUMNS)}")
        records = []
        for number, row in enumerate(reader, start=2):
            if len(row) != len(COLUMNS):
                raise MediansError(f"{path} line {number}: {len(row)} fields, not {len(COLUMNS)}")
            record = dict(zip(COLUMNS, row))
            if record["table"] in PLAIN:
                kind = "plain"
            elif record["table"] in CONSTRAINT:
                kind = "constraint"
            else:
                raise MediansError(f"{path} line {number}: unknown table {record['table']!r}")
            try:
                own, kit = float(record["own_ps"]), float(record["kit_ps"])
            except ValueError as error:
                raise MediansError(f"{path} line {number}: {error}") from error
            if not (math.isfinite(own) and math.isfinite(kit)):
                raise MediansError(f"{path} line {number}: a value is not finite")
            records.append(dict(record, own=own, kit=kit, kind=kind, error=entry_error(own, kit), line=number))
    if not records:
        raise MediansError(f"{path} has no entries")
    return records


def read_entries(path):
    """(cell, kind, error) per entry, kind 'plain' or 'constraint'; any odd row raises."""
    return [(record["cell"], record["kind"], record["error"]) for record in read_records(path)]


def medians(entries):
    """{cell: {kind: (count, median %)}} and the same over all cells under the key None."""
    grouped = {}
    for cell, kind, error in entries:
        for key in (cell, None):
            grouped.setdefault(key, {}).setdefault(kind, []).append(error)
    return {key: {kind: (len(errors), 100.0 * statistics.median(errors)) for kind, errors in kinds.items()}
            for key, kinds in grouped.items()}


def table_lines(found, cells):
    """A Markdown table: cell, delay and slew entries and median, constraint entries and median."""
    def cell_text(kinds, kind):
        if kind not in kinds:
            return "0 | -"
        count, median = kinds[kind]
        return f"{count} | {median:.2f} %"

    lines = ["| cell | delay and slew entries | median error | constraint entries | median error |",
             "|---|---|---|---|---|"]
    for cell in cells:
        if cell not in found:
            raise MediansError(f"{cell} has no entry in the reference table")
        short = cell.replace("_ASAP7_75t_R", "")
        lines.append(f"| {short} | {cell_text(found[cell], 'plain')} | {cell_text(found[cell], 'constraint')} |")
    lines.append(f"| all | {cell_text(found[None], 'plain')} | {cell_text(found[None], 'constraint')} |")
    return lines


def main(path, cells=None):
    found = medians(read_entries(path))
    names = cells or sorted(key for key in found if key is not None)
    print("\n".join(table_lines(found, names)))
