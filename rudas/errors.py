"""The error report: fresh error against the kit, aged error at unseen vectors, and the list of misses."""

import bisect
import json
import math
import re
import statistics
from pathlib import Path

from rudas import medians, pending
from rudas.agedgate import GATE_KINDS, worst_row

# bin edges; a value exactly on an edge counts in the lower bin, as the gate passes an error equal
# to its bound
FRESH_EDGES = (1.0, 2.0, 5.0, 10.0, 25.0, 50.0, 100.0)     # |own - kit| / |kit| in %
AGED_EDGES = (0.1, 0.25, 0.5, 0.75, 1.0)                   # error / bound
GATE_KEYS = ("cell", "corner", "rows", "worst", "missed")
ROW_KEYS = ("group", "table", "kind", "vector", "point", "direct", "table_value", "error", "bound", "on_subgrid")
# agedgate adds the zero vector's run to the subgrid rows
ROW_OPTIONAL = ("fresh",)
FRESH_KINDS = ("plain", "constraint")
REFERENCE_NAME = re.compile(r"reference\.([a-z][a-z0-9_]*)\.csv")


class ErrorsError(Exception):
    pass


# Bins

def bin_labels(edges):
    lows = (0.0,) + tuple(edges)
    return [f"{low:g}-{high:g}" for low, high in zip(lows, edges)] + [f"over {edges[-1]:g}"]


def bin_index(value, edges):
    """The bin of value: edges[i-1] < value <= edges[i], 0 from zero up and the last above the top
    edge (infinity included)."""
    if math.isnan(value) or value < 0:
        raise ErrorsError(f"{value} cannot be binned")
    return bisect.bisect_left(edges, value)


def histogram(values, edges):
    counts = [0] * (len(edges) + 1)
    for value in values:
        counts[bin_index(value, edges)] += 1
    return counts


# Fresh error against the kit

def reference_corner(path):
    found = REFERENCE_NAME.fullmatch(Path(path).name)
    if not found:
        raise ErrorsError(f"{path}: a reference table is named reference.CORNER.csv")
    return found.group(1)


def worst_entry(records):
    """The entry of the greatest error; of two equal ones, the first in the file."""
    if not records:
        raise ErrorsError("no entries to take the worst of")
    return max(records, key=lambda record: record["error"])


def fresh_summary(records):
    """{cell: {kind: summary}} with the same over all cells under the key None; a summary holds the
    count, the median and worst error in %, the worst entry and the bin counts."""
    grouped = {}
    for record in records:
        for key in (record["cell"], None):
            grouped.setdefault(key, {}).setdefault(record["kind"], []).append(record)
    summary = {}
    for key, kinds in grouped.items():
        for kind, found in kinds.items():
            percents = [100.0 * record["error"] for record in found]
            worst = worst_entry(found)
            summary.setdefault(key, {})[kind] = {
                "count": len(found), "median": statistics.median(percents), "worst": 100.0 * worst["error"],
                "entry": worst, "bins": histogram(percents, FRESH_EDGES)}
    return summary


# Aged error at unseen vectors

def _number(value, where, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ErrorsError(f"{where}: {name} is {value!r}, not a finite number")
    return value


def check_row(row, where):
    if not isinstance(row, dict):
        raise ErrorsError(f"{where} is no object")
    missing = [key for key in ROW_KEYS if key not in row]
    unknown = sorted(set(row) - set(ROW_KEYS) - set(ROW_OPTIONAL))
    if missing:
        raise ErrorsError(f"{where} has no {missing[0]}")
    if unknown:
        raise ErrorsError(f"{where} has an unknown key {unknown[0]!r}")
    if row["kind"] not in GATE_KINDS:
        raise ErrorsError(f"{where}: unknown kind {row['kind']!r}")
    for name in ("group", "table", "vector"):
        if not isinstance(row[name], str) or not row[name]:
            raise ErrorsError(f"{where}: {name} is {row[name]!r}")
    if not isinstance(row["on_subgrid"], bool):
        raise ErrorsError(f"{where}: on_subgrid is {row['on_subgrid']!r}")
    point = row["point"]
    if not isinstance(point, list) or len(point) != 2:
        raise ErrorsError(f"{where}: point is {point!r}, not two indices")
    for index in point:
        _number(index, where, "point")
    for name in ("direct", "table_value", "error", "bound") + tuple(key for key in ROW_OPTIONAL if key in row):
        _number(row[name], where, name)
    if row["error"] < 0:
        raise ErrorsError(f"{where}: error {row['error']} is negative")
    if row["bound"] <= 0:
        raise ErrorsError(f"{where}: bound {row['bound']} is not positive")


def read_gate(path):
    """The gate file written by rudas aged-gate; a missing file, a garbled key or value, and a list of
    misses that its rows do not give raise, naming the file."""
    path = Path(path)
    if not path.is_file():
        raise ErrorsError(f"{path} does not exist")
    try:
        gate = json.loads(path.read_text())
    except ValueError as error:
        raise ErrorsError(f"{path} is garbled: {error}") from error
    if not isinstance(gate, dict):
        raise ErrorsError(f"{path} holds no object")
    missing = [key for key in GATE_KEYS if key not in gate]
    unknown = sorted(set(gate) - set(GATE_KEYS))
    if missing:
        raise ErrorsError(f"{path} has no {missing[0]}")
    if unknown:
        raise ErrorsError(f"{path} has an unknown key {unknown[0]!r}")
    if not isinstance(gate["rows"], list) or not gate["rows"]:
        raise ErrorsError(f"{path} holds no gate rows")
    for number, row in enumerate(gate["rows"]):
        check_row(row, f"{path} row {number}")

    by_group = {}
    for row in gate["rows"]:
        by_group.setdefault(row["group"], []).append(row)
    missed = sorted(group for group, rows in by_group.items()
                    if worst_row(rows)["error"] > worst_row(rows)["bound"])
    if not isinstance(gate["worst"], dict) or set(gate["worst"]) != set(by_group):
        raise ErrorsError(f"{path}: worst does not name the groups of its rows")
    if not isinstance(gate["missed"], list) or sorted(gate["missed"]) != missed:
        raise ErrorsError(f"{path}: missed is {gate['missed']!r}, but its rows miss {missed!r}")
    return gate


def aged_summary(gates):
    """{cell: {kind: summary}} over gate files of one corner; a summary holds the row count, the
    worst row (the greatest error over bound) and the bin counts of error over bound."""
    summary = {}
    for gate in gates:
        if gate["cell"] in summary:
            raise ErrorsError(f"two gate files of {gate['cell']} at {gate['corner']}")
        kinds = {}
        for kind in GATE_KINDS:
            found = [row for row in gate["rows"] if row["kind"] == kind]
            if found:
                kinds[kind] = {"count": len(found), "worst": worst_row(found),
                               "bins": histogram([row["error"] / row["bound"] for row in found], AGED_EDGES)}
        summary[gate["cell"]] = kinds
    return summary


# The report

def short(cell):
    return "all" if cell is None else cell.replace("_ASAP7_75t_R", "")


def table_cell(text):
    return text.replace("|", "\\|")


def entry_text(record):
    return table_cell(f"{record['arc']} {record['timing_type']} {record['table']} [{record['index']}]: "
                      f"{record['own']:g} against {record['kit']:g} ps")


def fresh_lines(summary):
    cells = sorted(key for key in summary if key is not None) + [None]
    lines = ["| cell | kind | entries | median % | worst % | worst entry (ours against the kit) |",
             "|---|---|---|---|---|---|"]
    for cell in cells:
        for kind in FRESH_KINDS:
            if kind in summary[cell]:
                found = summary[cell][kind]
                lines.append(f"| {short(cell)} | {kind} | {found['count']} | {found['median']:.2f} | "
                             f"{found['worst']:.2f} | {entry_text(found['entry'])} |")
    labels = bin_labels(FRESH_EDGES)
    lines += ["", "| cell | kind | " + " | ".join(f"{label} %" for label in labels) + " |",
              "|---|---|" + "---|" * len(labels)]
    for cell in cells:
        for kind in FRESH_KINDS:
            if kind in summary[cell]:
                lines.append(f"| {short(cell)} | {kind} | " + " | ".join(map(str, summary[cell][kind]["bins"])) + " |")
    return lines


def aged_lines(summary):
    lines = ["| cell | kind | points | worst error ps | bound ps | where |", "|---|---|---|---|---|---|"]
    for cell in sorted(summary):
        for kind, found in summary[cell].items():
            row = found["worst"]
            where = table_cell(f"{row['group']} {row['table']} at {row['point'][0]:g}, {row['point'][1]:g} of "
                               f"{row['vector']}")
            lines.append(f"| {short(cell)} | {kind} | {found['count']} | {row['error']:.2f} | {row['bound']:.2f} | "
                         f"{where} |")
    labels = bin_labels(AGED_EDGES)
    lines += ["", "| cell | kind | " + " | ".join(labels) + " |", "|---|---|" + "---|" * len(labels)]
    for cell in sorted(summary):
        for kind, found in summary[cell].items():
            lines.append(f"| {short(cell)} | {kind} | " + " | ".join(map(str, found["bins"])) + " |")
    return lines


def report_lines(fresh, aged, rows, inputs, commit, runs):
    """fresh and aged are {corner: summary}, rows the pending list, inputs the files read."""
    lines = ["# Error report", "",
             f"Generated by `rudas errors` (rudas/errors.py, which `make report` runs) at commit {commit}; "
             f"edit the generator, not this file. "
             + (f"It read these files, from {runs}:" if runs else "It read these files:"), ""]
    lines += [f"- {path}" for path in inputs]
    lines += ["", "The fresh error of a table entry is |ours - kit| / |kit| in signoff's reference table, and a "
                  "kit value of 0 counts as infinite, in the last bin. Plain entries are delay and slew "
                  "(cell_rise, cell_fall, rise_transition, fall_transition), constraint entries rise_constraint "
                  "and fall_constraint. The aged error is the unseen-vector gate's, the aged table against a "
                  "direct ngspice run, and it is binned as a share of its bound (5 % or 2 ps, whichever is "
                  "larger, for delay and slew, 3 ps for constraints). The worst aged point is the one nearest "
                  "its bound. A value exactly on a bin edge counts in the lower bin."]
    for corner in sorted(set(fresh) | set(aged)):
        lines += ["", f"## {corner}", ""]
        if corner in fresh:
            lines += ["### Fresh tables against the kit", ""] + fresh_lines(fresh[corner]) + [""]
        else:
            lines += [f"No reference table of {corner} was read.", ""]
        if corner in aged:
            lines += ["### Aged tables at unseen vectors", ""] + aged_lines(aged[corner])
        else:
            lines += [f"No gate file of {corner} was read."]
    lines += ["", "## Misses", "", f"Every row of signoff/pending as it stands ({len(rows)} rows):", "", "```"]
    lines += miss_lines(rows)
    lines.append("```")
    return lines


def miss_lines(rows):
    if not rows:
        return ["(no rows)"]
    return [f"{row.key:<32} {row.reason}" for row in rows]


def draw(fresh, aged, folder):
    """One bar chart a histogram, fresh_CORNER_CELL_KIND.png and aged_CORNER_CELL_KIND.png."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    charts = []
    for corner, summary in fresh.items():
        for cell, kinds in summary.items():
            for kind, found in kinds.items():
                charts.append((f"fresh_{corner}_{short(cell)}_{kind}", f"{short(cell)} {kind} at {corner}",
                               "|ours - kit| / |kit|, %", bin_labels(FRESH_EDGES), found["bins"]))
    for corner, summary in aged.items():
        for cell, kinds in summary.items():
            for kind, found in kinds.items():
                charts.append((f"aged_{corner}_{short(cell)}_{kind}", f"{short(cell)} {kind} at {corner}_aged",
                               "error / bound", bin_labels(AGED_EDGES), found["bins"]))
    written = []
    for name, title, label, labels, counts in charts:
        figure, axes = pyplot.subplots(figsize=(6, 3.2))
        axes.bar(range(len(counts)), counts)
        axes.set_xticks(range(len(counts)), labels, fontsize=8)
        axes.set_xlabel(label)
        axes.set_ylabel("entries" if name.startswith("fresh") else "points")
        axes.set_title(title)
        figure.tight_layout()
        path = folder / f"{name}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written


def main(references, gates, pending_path, out, commit="unknown", runs=None, png=None):
    fresh = {}
    for path in references:
        corner = reference_corner(path)
        if corner in fresh:
            raise ErrorsError(f"two reference tables of {corner}")
        try:
            fresh[corner] = fresh_summary(medians.read_records(path))
        except medians.MediansError as error:
            raise ErrorsError(str(error)) from error

    by_corner = {}
    for path in gates:
        gate = read_gate(path)
        by_corner.setdefault(gate["corner"], []).append(gate)
    aged = {corner: aged_summary(found) for corner, found in by_corner.items()}

    rows = pending.read(pending_path)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(report_lines(fresh, aged, rows, list(references) + list(gates) + [pending_path],
                                  commit, runs)) + "\n"
    out.write_text(text)
    if png:
        written = draw(fresh, aged, png)
        print(f"{len(written)} histograms drawn in {png}")

    print(f"Misses, every row of {pending_path}:")
    print("\n".join(miss_lines(rows)))
    print(f"wrote {out}")
    return 0
