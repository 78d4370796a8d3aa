"""The aged counter at tt: OpenSTA with the mission-aged library against the counter at transistor
level with every transistor's own delta-VT, and the fresh library with the derate SDC against the
same run.

The run is the fresh counter's (pathcheck.COUNTER_RUN: the same seeded enables, edges, ramp and
loads) with each instance its own aged copy of its cell: a combinational instance at the shifts of
its own activity, a flop and the clock gate at the mission profile's vector (rudas/counterage.py).
Both OpenSTA reports are matched to it path by path as the fresh counter's is (rudas/paths.py).

Gates: each aged path within 10 % of the run (the fresh counter's gate), and each stage of those
paths within 2 % or 0.5 ps of its cell's aged model run alone. The derate check: each path of the
fresh library with the design's derate file (rudas/derateinstances.py, a line per instance and input
edge) within 10 % of the run and on the pessimistic side of it, at or above the run's arrival on a
max path (the late derates) and at or below it on a min path (the early derates, as a min analysis
needs its earliest arrival); the library's derate file (a line per library cell, its whole grid) on
the same sides, with no bound on its distance, as it bounds every grid point and not this design. Where it misses, the derate SDC
is not released: signoff/pending must hold its derate/sdc row, and a row left there once the check
passes fails too.
"""

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from rudas import ageing, kit, netlist, paths, pending, stages
from rudas.cellmodels import read_library
from rudas.counter import CounterError
from rudas.counterspice import Counter, instance_name
from rudas.measure.bench import Bench
from rudas.measure.common import side_by_side
from rudas.pathcheck import COUNTER_RUN, ENABLE_SHARE, SEED

COPIES = "aged_instances.sp"
DERATE_ROW = "derate/sdc"


class AgedPathError(CounterError):
    pass


# The aged copies

def top_subckt(text, cell_name, renamed):
    """The cell's own subcircuit of a simulation netlist, renamed; its PM_ subcircuits (wiring
    parasitics with no transistor) stay with the fresh netlist, which the deck also includes."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell_name)}\s", line)]
    if len(heads) != 1:
        raise AgedPathError(f"{cell_name}: {len(heads)} subcircuits of that name in its netlist, not one")
    start = heads[0]
    try:
        stop = next(index for index in range(start, len(lines)) if lines[index].strip().lower() == ".ends")
    except StopIteration as error:
        raise AgedPathError(f"{cell_name}: its subcircuit has no .ends") from error
    block = lines[start:stop + 1]
    block[0] = re.sub(rf"^\.subckt\s+{re.escape(cell_name)}", f".subckt {renamed}", block[0])
    return "\n".join(block)


def copies(counter, stress_result):
    """(netlist text of every instance's aged copy, {instance: its subcircuit}). Every instance of the
    counter must have shifts of its own cell."""
    found, names = [], {}
    known = stress_result.get("instances", {})
    for instance in counter.netlist.instances:
        entry = known.get(instance.name)
        if entry is None:
            raise AgedPathError(f"the counter stress file has no shifts of instance {instance.name}")
        if entry.get("cell") != instance.cell:
            raise AgedPathError(f"the counter stress file gives {instance.name} as {entry.get('cell')}, "
                                f"not {instance.cell}")
        text = ageing.aged_netlist(netlist.simulation_netlist(instance.cell, kit.netlist_path()), entry["shifts"])
        renamed = f"{instance.cell}__{instance_name(instance)}"
        found.append(f"* {instance.name}: {instance.cell} aged by the {entry['source']}")
        found.append(top_subckt(text, instance.cell, renamed))
        names[instance.name] = renamed
    return "\n".join(found) + "\n", names


def run_aged(counter, stress_result, folder):
    """The deck and every net's wave of the aged run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, names = copies(counter, stress_result)
    (folder / COPIES).write_text(text)
    includes = [bench.netlist_from(folder) for bench in counter.benches.values()] + [COPIES]
    return counter.run(COUNTER_RUN, folder, includes, names)


# The gates

@dataclass
class Bound:
    """One path of the fresh library with the derate SDC against the aged run."""
    row: paths.Row

    @property
    def pessimistic(self):
        """At or above the run on a max path, at or below it on a min path."""
        if self.row.path.delay == "max":
            return self.row.sta >= self.row.spice
        return self.row.sta <= self.row.spice


def derate_misses(bounds, bound=paths.BOUND):
    return [item for item in bounds if not item.pessimistic or abs(item.row.error) > bound]


def library_misses(bounds):
    """The paths of the library's derate file on the optimistic side; its distance is not bounded."""
    return [item for item in bounds if not item.pessimistic]


def derate_listed(pending_path):
    """Whether signoff/pending holds the derate/sdc row; a missing or garbled list raises."""
    try:
        return pending.listed(pending_path, DERATE_ROW)
    except pending.PendingError as error:
        raise AgedPathError(str(error)) from error


def derate_verdict(misses, listed):
    """(fails, message): a miss not listed fails, and so does a listed row once nothing misses."""
    return pending.verdict(misses, listed, DERATE_ROW, f"the derate check misses on {len(misses)} paths",
                           "the derate check passes")


def stage_bench(cell, entry, corner, jobs):
    """The bench of a stage's cell at the shifts of its aged model: a combinational cell's envelope
    over its instances, a storage cell's mission vector."""
    if entry["source"] == "counter activity":
        return Bench(cell, corner, jobs=jobs, shifts=entry["model_shifts"], variant="counter")
    return Bench(cell, corner, jobs=jobs, shifts=entry["shifts"], variant="mission")


def fresh_arrivals(rows, counter, folder):
    """{path key: the fresh run's arrival through each aged row's path}, latest for max and earliest
    for min over the cycles that drive it; the fresh counter's own run, so from the cache after
    `make counter-paths` when folder is its run folder."""
    deck, waves = counter.run(COUNTER_RUN, folder)
    found = {}
    for row in rows:
        matched = paths.matches(row.path, counter.netlist, waves, deck, counter.constraints.period)
        if not matched:
            raise AgedPathError(f"{' '.join(row.path.key)}: the fresh run drives no cycle of the aged path")
        pick = max if row.path.delay == "max" else min
        found[row.path.key] = pick(match.arrivals[-1] for match in matched)
    return found


def check(aged_liberty, fresh_liberty, derate_sdc, stress_path, netlist_path, sdc, build, corner="tt", jobs=1,
          fresh_run=None, library_sdc=None):
    """(aged rows, [Bound] of the design file, [Bound] of the library file or [], stages, the stress
    file's content, the fresh run's arrivals)."""
    stress_path = Path(stress_path)
    if not stress_path.is_file():
        raise AgedPathError(f"{stress_path} does not exist: `rudas counter-stress` writes it")
    try:
        stress_result = json.loads(stress_path.read_text())
    except ValueError as error:
        raise AgedPathError(f"{stress_path} is garbled: {error}") from error
    library = read_library(aged_liberty)
    counter = Counter(netlist_path, library, corner, sdc=sdc, jobs=jobs)
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    aged_text = paths.run_sta(aged_liberty, netlist_path, sdc)
    (build / "paths_aged.txt").write_text(aged_text)
    derated_text = paths.run_sta(fresh_liberty, netlist_path, [sdc, derate_sdc])
    (build / "paths_derated.txt").write_text(derated_text)
    library_text = None
    if library_sdc:
        library_text = paths.run_sta(fresh_liberty, netlist_path, [sdc, library_sdc])
        (build / "paths_library_derated.txt").write_text(library_text)
    deck, waves = run_aged(counter, stress_result, build / "run")
    expected = paths.expected_ends(counter.netlist, library)
    period = counter.constraints.period
    aged_rows = paths.compare(paths.parse_report(aged_text), counter.netlist, waves, deck, period, expected)
    derated_rows = paths.compare(paths.parse_report(derated_text), counter.netlist, waves, deck, period, expected)
    library_rows = (paths.compare(paths.parse_report(library_text), counter.netlist, waves, deck, period, expected)
                    if library_text else [])

    listed = stages.stages(aged_rows, counter.netlist, library, waves)
    benches = {}
    for stage in listed:
        if stage.cell not in benches:
            entry = dict(stress_result["instances"][stage.instance])
            if entry["source"] == "counter activity":
                entry["model_shifts"] = stress_result["cells"][stage.cell]["shifts"]
            benches[stage.cell] = stage_bench(stage.cell, entry, corner, jobs)
    side_by_side(jobs, [lambda stage=stage, number=number: stages.run_direct(
        stage, benches[stage.cell], build / "stages" / str(number)) for number, stage in enumerate(listed)])
    fresh = fresh_arrivals(aged_rows, counter, Path(fresh_run) if fresh_run else build / "fresh_run")
    return (aged_rows, [Bound(row) for row in derated_rows], [Bound(row) for row in library_rows], listed,
            stress_result, fresh)


# Report

def report_lines(aged_rows, bounds, listed, stress_result, command, commit, aged_liberty, fresh_liberty,
                 derate_sdc, verdict, fresh, library=(), library_sdc=None):
    from rudas import counterage
    run = COUNTER_RUN
    by_key = {item.row.path.key: item for item in bounds}
    library_by_key = {item.row.path.key: item for item in library}
    top = paths.worst(aged_rows)
    top_bound = paths.worst([item.row for item in bounds])
    misses, bound_misses = paths.gate(aged_rows), derate_misses(bounds)
    lines = [
        "# Timed paths of the aged counter at tt",
        "",
        f"Generated by `{command}` at commit {commit} (rudas/agedpaths.py), from sta/counter_mapped.v and",
        f"sta/counter.sdc. Aged library: {' '.join(aged_liberty)}. Fresh library: {' '.join(fresh_liberty)},",
        f"with the design's derate SDC {derate_sdc}"
        + (f" and, apart, with the library's derate SDC {library_sdc}." if library_sdc else "."),
        "",
        "The ngspice run is the fresh counter's (the kit's subcircuits, "
        f"{run.edges} rising clock edges from count {run.start},",
        f"each let through the clock gate with a chance of {ENABLE_SHARE}, seed {SEED}), with each instance its own "
        "aged copy: a",
        "combinational instance at the delta-VT of its own activity in the fresh run, a flop and the clock gate",
        "at the mission profile's. Each OpenSTA path is matched to the run as the fresh counter's is; the",
        "error is OpenSTA's arrival less the run's, over the run's. Gates: an aged path within "
        f"{paths.BOUND:.0%};",
        "a path of the fresh library with the design's derates within "
        f"{paths.BOUND:.0%} and on the pessimistic side (at or above the",
        "run on a max path, at or below it on a min path); with the library's derates on the same side, its",
        "distance not bounded.",
        "",
        "| path | aged OpenSTA ps | aged ngspice ps | error | fresh with design derates ps | error | side | "
        "fresh with library derates ps | error | side | fresh ngspice ps | ageing |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in aged_rows:
        item = by_key.get(row.path.key)
        path = row.path
        if item is None:
            raise AgedPathError(f"{' '.join(path.key)}: no path of the derated report")
        before = fresh[path.key]
        whole = library_by_key.get(path.key)
        if library and whole is None:
            raise AgedPathError(f"{' '.join(path.key)}: no path of the library-derated report")
        whole_text = (f"{whole.row.sta:.2f} | {whole.row.error:+.2%} | "
                      f"{'pessimistic' if whole.pessimistic else 'OPTIMISTIC'}" if whole else "not run | | ")
        lines.append(f"| {path.delay} {path.startpoint} to {path.endpoint} {path.edge} | {row.sta:.2f} | "
                     f"{row.spice:.2f} | {row.error:+.2%} | {item.row.sta:.2f} | {item.row.error:+.2%} | "
                     f"{'pessimistic' if item.pessimistic else 'OPTIMISTIC'} | {whole_text} | {before:.2f} | "
                     f"{row.spice / before - 1:+.2%} |")
    lines += [
        "",
        f"Aged library: worst error {top.error:+.2%} ({top.path.delay} to {top.path.endpoint} {top.path.edge}); "
        f"{len(misses)} of {len(aged_rows)} paths outside {paths.BOUND:.0%}.",
        f"Fresh library with the design's derates: worst error {top_bound.error:+.2%} ({top_bound.path.delay} to "
        f"{top_bound.path.endpoint} {top_bound.path.edge}); {len(bound_misses)} of {len(bounds)} paths optimistic "
        f"or outside {paths.BOUND:.0%}.",
        (f"Fresh library with the library's derates: {len(library_misses(library))} of {len(library)} paths "
         f"optimistic; errors {min(item.row.error for item in library):+.2%} to "
         f"{max(item.row.error for item in library):+.2%}." if library else
         "The library's derate file was not run."),
        "",
        f"Derate check: {verdict}.",
        "",
        "The last two columns give the fresh ngspice run's arrival through the aged row's path and the",
        "ageing of the run, aged over fresh. The derated path of a row can be another of OpenSTA's paths to",
        "the same end: each report's worst path",
        "that the run drives is taken. A row's aged ngspice figure is the run's latest arrival over the",
        "cycles that drive the aged report's path (earliest for min).",
        "",
        "## Each aged stage against its cell alone",
        "",
        "Each distinct stage of the aged paths (OpenSTA's input slew and output load, the run's side levels)",
        "run again on its cell alone at the shifts of the cell's aged model, with the delay task's deck at a",
        f"1 ps step, against OpenSTA's increment; the bound is {stages.SHARE:.0%} or {stages.FLOOR} ps, whichever "
        "is larger.",
        "",
        "| stage | slew ps | load fF | OpenSTA ps | direct ps | difference | bound |",
        "|---|---|---|---|---|---|---|",
    ]
    for stage in sorted(listed, key=lambda stage: stage.label()):
        lines.append(f"| {stage.label()} | {stage.slew:.2f} | {stage.load:.3f} | {stage.sta:.2f} | "
                     f"{stage.direct:.2f} | {stage.error:+.2f} | {stage.bound:.2f} |")
    stage_top = stages.worst(listed)
    lines += [
        "",
        f"Largest difference over its bound: {stage_top.label()}, {stage_top.error:+.2f} ps against "
        f"{stage_top.bound:.2f}; {len(stages.misses(listed))} of {len(listed)} stages outside.",
        "",
        "## Ageing of the combinational cells",
        "",
        "Each combinational instance's transistors are stressed by the share of time its input nets spend",
        "above VDD/2 in the fresh run (build/stress/counter_activity.toml), the inputs drawn independently;",
        "each cell's aged model in the aged library is made at the greatest shift of each transistor over",
        "its instances (rudas/counterage.py).",
        "",
    ]
    lines += counterage.report_lines(stress_result)
    return lines


def main(argv=None):
    top = argparse.ArgumentParser(prog="python -m rudas.agedpaths", description=__doc__)
    top.add_argument("--aged-liberty", nargs="+", required=True)
    top.add_argument("--fresh-liberty", nargs="+", required=True)
    top.add_argument("--derate-sdc", required=True, help="the design's derate SDC (rudas derate --design)")
    top.add_argument("--library-derate-sdc", help="the library's derate SDC, judged on its sides alone")
    top.add_argument("--stress", default="build/stress/counter_aged.json")
    top.add_argument("--netlist", default="sta/counter_mapped.v")
    top.add_argument("--sdc", default="sta/counter.sdc")
    top.add_argument("--build", required=True)
    top.add_argument("--corner", default="tt")
    top.add_argument("--jobs", type=int, default=os.cpu_count())
    top.add_argument("--fresh-run", help="the fresh counter's run folder (make counter-paths), so its run comes "
                     "from the cache")
    top.add_argument("--pending", default="signoff/pending", help="the list that holds the derate/sdc row while the "
                     "derate check misses")
    top.add_argument("--report")
    top.add_argument("--aged-from", nargs="*", default=[], help="the files the aged Liberty was merged from")
    top.add_argument("--fresh-from", nargs="*", default=[], help="the files the fresh Liberty was merged from")
    top.add_argument("--commit", default="(uncommitted)")
    args = top.parse_args(argv)
    command = "python -m rudas.agedpaths " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        aged_rows, bounds, library, listed, stress_result, fresh = check(
            args.aged_liberty, args.fresh_liberty, args.derate_sdc, args.stress, args.netlist, args.sdc, args.build,
            args.corner, args.jobs, args.fresh_run, args.library_derate_sdc)
        derate_fails, verdict = derate_verdict(derate_misses(bounds) + library_misses(library),
                                               derate_listed(args.pending))
        aged_named = args.aged_liberty + ([f"(merged from {' '.join(args.aged_from)})"] if args.aged_from else [])
        fresh_named = args.fresh_liberty + ([f"(merged from {' '.join(args.fresh_from)})"] if args.fresh_from else [])
        lines = report_lines(aged_rows, bounds, listed, stress_result, command, args.commit, aged_named,
                             fresh_named, args.derate_sdc, verdict, fresh, library, args.library_derate_sdc)
    except CounterError as error:
        print(f"agedpaths: {error}", file=sys.stderr)
        return 1
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = 0
    for row in paths.gate(aged_rows):
        print(f"agedpaths: aged {row.path.delay} to {row.path.endpoint} {row.path.edge} misses by {row.error:+.2%}, "
              f"outside {paths.BOUND:.0%}", file=sys.stderr)
        failed = 1
    for stage in stages.misses(listed):
        print(f"agedpaths: aged stage {stage.label()} at {stage.slew:.2f} ps and {stage.load:.3f} fF misses its "
              f"direct run by {stage.error:+.2f} ps, outside {stage.bound:.2f}", file=sys.stderr)
        failed = 1
    for item in library_misses(library):
        row = item.row
        print(f"agedpaths: library-derated {row.path.delay} to {row.path.endpoint} {row.path.edge} at {row.sta:.2f} ps "
              f"against {row.spice:.2f} ({row.error:+.2%}): optimistic", file=sys.stderr)
    for item in derate_misses(bounds):
        row = item.row
        print(f"agedpaths: design-derated {row.path.delay} to {row.path.endpoint} {row.path.edge} at {row.sta:.2f} ps against "
              f"{row.spice:.2f} ({row.error:+.2%}): "
              f"{'outside ' + format(paths.BOUND, '.0%') if item.pessimistic else 'optimistic'}", file=sys.stderr)
    print(f"agedpaths: {verdict}", file=sys.stderr)
    return 1 if failed or derate_fails else 0


if __name__ == "__main__":
    sys.exit(main())
