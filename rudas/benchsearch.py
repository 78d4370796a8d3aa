"""Bisection against root finding on the same constraint tables of one cell: fresh, and aged at the
mission vector and two fitting vectors, each method in a build folder and ngspice cache of its own.

A benchmark, not a test: it prints the transients a point and the core-seconds of each method and
the greatest difference between their values per table.
"""

import json
import resource
import shutil
import time
from pathlib import Path

from rudas import aged, kit
from rudas.measure import common
from rudas.measure.bench import Bench
from rudas.measure.constraint import task_constraint
from rudas.measure.release import RELEASE_KINDS, task_release

METHODS = ("bisect", "root")
AGED_VECTORS = ("mission", "fit00", "fit01")
FRESH_KINDS = ("setup", "hold", "recovery", "removal")
# a point that needs more probes than this is named in the report
MANY_PROBES = 12


class BenchError(Exception):
    pass


def _children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _tables(body):
    """{(pin, related, timing type, when, table): values} of a task's timing groups."""
    found = {}
    for timing in body["timing"]:
        for name, table in timing["tables"].items():
            key = (timing["pin"], timing["related_pin"], timing["timing_type"], timing.get("when") or "", name)
            found[key] = table["values"]
    return found


def _point_probes(body):
    """(table, point, probes) of every measured point, from the task's records (a transposed table
    is measured once, and the step checks are not counted)."""
    found = []
    for label, record in body.get("spent", {}).items():
        if record.get("transposed"):
            continue
        if "point_probes" not in record or len(record["point_probes"]) != len(record.get("points", [])):
            raise BenchError(f"{label}: the record gives no probes a point")
        search = record.get("search", "bisect")
        found += [(label, tuple(point), count, search)
                  for point, count in zip(record["points"], record["point_probes"])]
    return found


def _steps(body):
    """{(arc label, when): time step} of a task's step checks."""
    return {(check["arc"], check.get("when", "")): check["step"] for check in body.get("step_checks", [])}


def table_step(steps, key):
    """The steps a measured table ran at, from its step checks (a release table has one a stored
    state), as text; "-" for a conditional arc's default, which is composed and not measured."""
    pin, related, timing_type, when, name = key
    label = f"{related} -> {pin} {timing_type} {name}"
    def measures(arc, check_when):
        # a release check is named by its stored state, not by its minterm
        if arc.startswith(label + " state "):
            return True
        return arc == label and check_when == (when or "1")

    found = sorted({step for (arc, check_when), step in steps.items() if measures(arc, check_when)})
    return "/".join(f"{step:g}" for step in found) or "-"


def fresh_run(cell_name, corner_name, method, build, jobs):
    """One method's fresh constraint tasks: {kind: {tables, transients, seconds, probes}}."""
    common.SEARCH = method
    bench = Bench(cell_name, corner_name, build=build, jobs=jobs)
    found = {}
    for kind in FRESH_KINDS:
        before_transients, before_seconds, started = bench.transients, _children_seconds(), time.time()
        if kind in ("setup", "hold"):
            body = task_constraint(bench, kind, jobs)
        else:
            body = task_release(bench, kind, jobs)
        if not body["timing"]:
            continue
        found[kind] = {"tables": _tables(body), "transients": bench.transients - before_transients,
                       "seconds": _children_seconds() - before_seconds, "wall": time.time() - started,
                       "probes": _point_probes(body), "steps": _steps(body)}
    return found


def aged_run(cell_name, corner_name, method, build, fresh_build, jobs):
    """One method's aged constraint runs at AGED_VECTORS, on the fresh parts of fresh_build:
    {vector: {figures, transients, seconds}}."""
    common.SEARCH = method
    parts = Path(build) / "tables" / corner_name / "parts"
    parts.mkdir(parents=True, exist_ok=True)
    for task in aged.TASKS:
        source = Path(fresh_build) / "tables" / corner_name / "parts" / f"{cell_name}.{task}.json"
        if not source.is_file():
            raise BenchError(f"{source} does not exist: the fresh tables come first")
        shutil.copyfile(source, parts / source.name)
    every = dict(aged.vectors(cell_name, corner_name))
    found = {}
    for vector in AGED_VECTORS:
        before, started = _children_seconds(), time.time()
        figures, spent = aged.run_points(cell_name, corner_name, every[vector], vector, lambda slews, loads: [],
                                         lambda data, clock: list(aged.CONSTRAINT_SLEWS), ("setup", "hold"), jobs,
                                         build)
        found[vector] = {"figures": figures, "transients": spent, "seconds": _children_seconds() - before,
                         "wall": time.time() - started, "points": len(figures)}
    return found


def compare_fresh(runs):
    """Rows of (kind, table key, points, worst difference) and each method's totals."""
    rows = []
    first, second = (runs[method] for method in METHODS)
    for kind in first:
        if kind not in second:
            raise BenchError(f"{kind} was measured by {METHODS[0]} and not by {METHODS[1]}")
        for key, values in first[kind]["tables"].items():
            other = second[kind]["tables"].get(key)
            if other is None:
                raise BenchError(f"{kind} table {key} is missing from the {METHODS[1]} run")
            flat = [value for row in values for value in row]
            other_flat = [value for row in other for value in row]
            if len(flat) != len(other_flat):
                raise BenchError(f"{kind} table {key}: {len(flat)} points against {len(other_flat)}")
            steps = tuple(table_step(runs[method][kind].get("steps", {}), key) for method in METHODS)
            rows.append((kind, key, len(flat), max(abs(a - b) for a, b in zip(flat, other_flat)), steps))
    return rows


def compare_aged(runs):
    rows = []
    first, second = (runs[method] for method in METHODS)
    for vector, found in first.items():
        other = second[vector]["figures"]
        if set(found["figures"]) != set(other):
            raise BenchError(f"aged {vector}: the two methods measured different figures")
        worst = max(((abs(value - other[key]), key) for key, value in found["figures"].items()),
                    key=lambda item: item[0])
        rows.append((vector, len(other), worst))
    return rows


def report(cell_name, corner_name, fresh, aged_runs, commit, command):
    lines = [f"# Constraint search at {corner_name}: bisection against root finding on {cell_name}", "",
             f"Generated by `{command}` at commit {commit} (rudas/benchsearch.py). Each method ran in its own "
             "build folder and ngspice cache, one thread an ngspice run. Core-seconds are the user and "
             "system time of the ngspice processes. Bisection ends at 0.2 ps fresh and 0.5 ps aged, as root "
             "finding does, so two values of one point may differ by up to that.", "",
             "## Fresh tables, with their step checks", "",
             "| kind | method | transients | points | transients a point | core-seconds | wall s |",
             "|---|---|---|---|---|---|---|"]
    for kind in fresh[METHODS[0]]:
        points = len(fresh[METHODS[0]][kind]["probes"])
        for method in METHODS:
            entry = fresh[method][kind]
            lines.append(f"| {kind} | {method} | {entry['transients']} | {points} | "
                         f"{entry['transients'] / points:.2f} | {entry['seconds']:.0f} | {entry['wall']:.0f} |")
    lines += ["", "A point is one measured point of a table; the conditional tables' defaults are the worst of "
              "them and are not measured. Transients a point include the relaxed run and the step checks. "
              "Probes a point of the measured tables, the relaxed run and the step checks aside (a rule with "
              "no continuous measure is bisected in the root-finding run too, and is counted apart):", "",
              "| kind | method | mean | most | points over " + str(MANY_PROBES) + " |", "|---|---|---|---|---|"]
    many = []
    for kind in fresh[METHODS[0]]:
        for method in METHODS:
            found = fresh[method][kind]["probes"]
            if not found:
                raise BenchError(f"{method} {kind}: no probe counts were recorded")
            for search in METHODS:
                taken = [(label, point, count) for label, point, count, used in found if used == search]
                if not taken:
                    continue
                probes = [count for *_, count in taken]
                over = [entry for entry in taken if entry[2] > MANY_PROBES]
                if search == "root":
                    many += [(kind, *entry) for entry in over]
                name = method if search == method else f"{method}, rule bisected"
                lines.append(f"| {kind} | {name} | {sum(probes) / len(probes):.2f} | {max(probes)} | {len(over)} |")
    if many:
        lines += ["", f"Points that root finding took more than {MANY_PROBES} probes to find:", ""]
        lines += [f"- {kind} {label} at {point[0]:g}, {point[1]:g} ps: {count} probes" for kind, label, point, count in many]
    lines += ["", "Greatest difference between the methods per table, with the time step (ps) that each "
              "method's step check chose for it (a default is the worst of its minterms' tables):", "",
              "| kind | pin | related | timing type | when | table | points | steps, bisection / root | worst ps |",
              "|---|---|---|---|---|---|---|---|---|"]
    rows = compare_fresh(fresh)
    for kind, key, points, worst, steps in rows:
        pin, related, timing_type, when, table = key
        lines.append(f"| {kind} | {pin} | {related} | {timing_type} | {when or '-'} | {table} | {points} | "
                     f"{steps[0]} / {steps[1]} | {worst:.3f} |")
    same = [worst for *_, worst, steps in rows if steps[0] == steps[1] and steps[0] != "-"]
    apart = [(kind, key, worst, steps) for kind, key, _, worst, steps in rows if steps[0] != steps[1]]
    lines += ["", f"Worst fresh difference: {max(worst for *_, worst, _ in rows):.3f} ps; "
              f"{max(same):.3f} ps over the measured tables whose step checks chose the same step." if same else
              f"Worst fresh difference: {max(worst for *_, worst, _ in rows):.3f} ps."]
    for kind, key, worst, steps in apart:
        lines.append(f"The step checks of {kind} {key[0]} {key[4]} {key[3] or ''} chose {steps[0]} ps by bisection "
                     f"and {steps[1]} ps by root finding, each within the check's 0.2 ps of the 1 ps run at its "
                     f"check points, and the tables differ by up to {worst:.3f} ps.")
    lines.append("")
    if aged_runs:
        lines += ["## Aged constraints (setup and hold at the corners and 160 ps)", "",
                  "| vector | method | figures | transients | transients a figure | core-seconds |",
                  "|---|---|---|---|---|---|"]
        for vector in aged_runs[METHODS[0]]:
            for method in METHODS:
                entry = aged_runs[method][vector]
                lines.append(f"| {vector} | {method} | {entry['points']} | {entry['transients']} | "
                             f"{entry['transients'] / entry['points']:.2f} | {entry['seconds']:.0f} |")
        lines += ["", "| vector | figures | worst difference ps | at |", "|---|---|---|---|"]
        for vector, points, (worst, key) in compare_aged(aged_runs):
            lines.append(f"| {vector} | {points} | {worst:.3f} | {key} |")
        lines.append("")
    return "\n".join(lines)


def main(cell_name, corner_name, out, commit, command, jobs=1, build=None, fresh_build=None, with_aged=True):
    build = Path(build) if build else kit.ROOT / "build" / "bench-search" / cell_name
    fresh_build = Path(fresh_build) if fresh_build else kit.ROOT / "build"
    fresh, aged_runs = {}, {}
    for method in METHODS:
        fresh[method] = fresh_run(cell_name, corner_name, method, build / method, jobs)
        if with_aged:
            aged_runs[method] = aged_run(cell_name, corner_name, method, build / method, fresh_build, jobs)
    text = report(cell_name, corner_name, fresh, aged_runs, commit, command)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    (build / "runs.json").write_text(json.dumps({
        "fresh": {method: {kind: dict(entry, tables={" / ".join(key): values for key, values in entry["tables"].items()},
                                      steps={" / ".join(key): step for key, step in entry["steps"].items()})
                           for kind, entry in runs.items()} for method, runs in fresh.items()},
        "aged": aged_runs}, indent=1) + "\n")
    print(text)
