"""The unseen-vector gate and the monotonicity check of the aged tables."""

import json
from pathlib import Path

from rudas import aged, interpolate, liberty, pending, regression
from rudas.measure.bench import Bench
from rudas.measure.common import grid
from rudas.agedtables import (AgedTableError, aged_timing, by_table, constraint_kind, constraint_minterms, group_id,
                              group_name, inputs, parse_key, pending_key, read_json)

DELAY_SHARE = 0.05               # of the direct value
DELAY_FLOOR = 2.0                # ps
CONSTRAINT_BOUND = 3.0           # ps
# the model's design target inside the gate (issue 27): the smaller of 3 % or 1.2 ps of the aged
# value and 10 % or 0.2 ps of the direct shift, each the larger of its two
TARGET_AGED = (0.03, 1.2)
TARGET_SHIFT = (0.10, 0.2)
RAY_STEPS = 16
# the arc kinds of the gate rows; the first four are listed in every report, the others where the
# cell has them
GATE_KINDS = ("delay", "slew", "setup", "hold", "recovery", "removal", "non_seq_setup", "non_seq_hold")
RAY_END = aged.RAY_FACTORS["ray_high"]


# The unseen-vector gate

def bound(kind, direct):
    if kind == "delay":
        return max(DELAY_SHARE * abs(direct), DELAY_FLOOR)
    return CONSTRAINT_BOUND


def design_target(direct, fresh):
    """The model's design target in ps at one point: direct is the aged run, fresh the zero
    vector's run by the same method."""
    return min(max(TARGET_AGED[0] * abs(direct), TARGET_AGED[1]),
               max(TARGET_SHIFT[0] * abs(direct - fresh), TARGET_SHIFT[1]))


def worst_row(rows):
    """The row nearest its bound, or furthest past it: the greatest error over bound."""
    if not rows:
        raise AgedTableError("no gate rows to take the worst of")
    return max(rows, key=lambda row: row["error"] / row["bound"])


def group_direct(cell, timing, case_groups, direct, name):
    """{point: direct value} of one written table at one vector: for delay the worst over the
    group's cases at the points that all of them have, for constraints the worst over its minterms."""
    measured = by_table(direct)
    kind = liberty.timing_kind(timing["timing_type"])
    if kind == "delay":
        sources = [measured[("delay", key, name)] for key in case_groups[group_id(timing)]
                   if ("delay", key, name) in measured]
    else:
        sources = [measured[(constraint_kind(timing["timing_type"]), timing["pin"], when, name)]
                   for when in constraint_minterms(cell, timing)
                   if (constraint_kind(timing["timing_type"]), timing["pin"], when, name) in measured]
    if not sources:
        raise AgedTableError(f"{group_name(timing)} {name}: no direct run")
    points = set(sources[0]).intersection(*sources[1:])
    return {point: max(source[point] for source in sources) for point in sorted(points)}


def gate_rows(cell, cases, case_groups, model_set, gate_vectors, direct_runs):
    """One row per gate vector, written table and direct point: the aged table at that vector as
    OpenSTA interpolates it against the direct run."""
    rows = []
    fitted = {}
    for key in model_set["models"]:
        table, point = parse_key(key)
        fitted.setdefault(table[0], set()).add(point)
    zero = direct_runs.get("zero")
    for vector, shifts in gate_vectors:
        if vector not in direct_runs:
            raise AgedTableError(f"no direct runs of gate vector {vector}")
        predicted = regression.predict(model_set, shifts)
        tables_of = aged_timing(cell, cases, case_groups, predicted)
        for timing in cell["timing"]:
            tables = tables_of.get(group_id(timing))
            if tables is None:
                continue
            kind = liberty.timing_kind(timing["timing_type"])
            for name, table in tables.items():
                fresh = None
                for point, direct in group_direct(cell, timing, case_groups, direct_runs[vector], name).items():
                    value = interpolate.bilinear(table["index_1"], table["index_2"], table["values"], *point)
                    row = {"group": group_name(timing), "table": name, "kind": kind_of(timing, name),
                           "vector": vector, "point": list(point), "direct": direct, "table_value": value,
                           "error": abs(value - direct), "bound": bound(kind, direct),
                           "on_subgrid": point in fitted.get("delay" if kind == "delay"
                                                             else constraint_kind(timing["timing_type"]), set())}
                    if row["on_subgrid"]:
                        # the zero vector's run of the same point, for the model's design target
                        if zero is None:
                            raise AgedTableError("no direct runs of the zero vector")
                        if fresh is None:
                            fresh = group_direct(cell, timing, case_groups, zero, name)
                        if point not in fresh:
                            raise AgedTableError(f"{group_name(timing)} {name}: the zero vector has no run at {point}")
                        row["fresh"] = fresh[point]
                    rows.append(row)
    return rows


def target_misses(rows):
    """{group: worst row} of the groups whose model misses its design target on the subgrid, where
    the table holds the prediction itself; each row gains its target. A subgrid row without the
    zero vector's run is an error."""
    worst = {}
    for row in rows:
        if not row["on_subgrid"]:
            continue
        if "fresh" not in row:
            raise AgedTableError(f"{row['group']} {row['table']}: a subgrid row has no zero-vector run")
        row = dict(row, target=design_target(row["direct"], row["fresh"]))
        known = worst.get(row["group"])
        if known is None or row["error"] / row["target"] > known["error"] / known["target"]:
            worst[row["group"]] = row
    return {group: row for group, row in sorted(worst.items()) if row["error"] > row["target"]}


def kind_of(timing, name):
    """The arc kind of a gate row: delay, slew, or the constraint's kind."""
    if liberty.timing_kind(timing["timing_type"]) == "delay":
        return "slew" if name.endswith("transition") else "delay"
    return constraint_kind(timing["timing_type"])


def gate_verdict(rows):
    """{group: worst row} and the groups that miss."""
    worst = {}
    for row in rows:
        worst.setdefault(row["group"], []).append(row)
    worst = {group: worst_row(found) for group, found in worst.items()}
    missed = sorted(group for group, row in worst.items() if row["error"] > row["bound"])
    return worst, missed


# Monotonicity along the ray from zero to RAY_END times the mission vector

def predicted_ray(model_set, mission, keys):
    """{key: [predicted value, RAY_STEPS + 1 points from zero to RAY_END x mission]} of the shift."""
    found = {key: [] for key in keys}
    for step in range(RAY_STEPS + 1):
        factor = RAY_END * step / RAY_STEPS
        predicted = regression.predict(model_set, {device: factor * value for device, value in mission.items()})
        for key in keys:
            found[key].append(predicted[key])
    return found


def falls(values, tolerance=0.0):
    """Whether a sequence ever falls by more than the tolerance."""
    return any(later < earlier - tolerance for earlier, later in zip(values, values[1:]))


def monotone_rows(model_set, mission, direct_by_vector, point_of):
    """One row per delay case and table: predicted along the ray at every subgrid point, and the
    direct runs at the zero vector, half, one and RAY_END times the mission at one point."""
    keys = [key for key in model_set["models"] if parse_key(key)[0][2].startswith("cell_")]
    ray = predicted_ray(model_set, mission, keys)
    rows = {}
    for key in keys:
        table, point = parse_key(key)
        row = rows.setdefault(table, {"case": table[1], "table": table[2], "predicted_falls": [], "direct": None})
        if falls(ray[key]):
            row["predicted_falls"].append(list(point))
        if point == point_of:
            try:
                row["direct"] = [direct_by_vector[vector][key] for vector in ("zero", "ray_half", "mission", "ray_high")]
            except KeyError as error:
                raise AgedTableError(f"no direct ray run {error} of {key}") from None
    for table, row in rows.items():
        if row["direct"] is None:
            raise AgedTableError(f"{table[1]} {table[2]}: no direct ray run at {point_of}")
        row["direct_falls"] = falls(row["direct"])
        row["monotone"] = not row["predicted_falls"] and not row["direct_falls"]
    return list(rows.values())


# Files and commands

def read_runs(paths):
    """{vector: {figure: value}} over chunk and point files of one cell, a figure given once."""
    merged, cells = {}, set()
    for path in paths:
        (cell, corner), found = aged.read_chunks([path])
        cells.add((cell, corner))
        for vector, figures in found.items():
            known = merged.setdefault(vector, {})
            twice = sorted(set(known) & set(figures))
            if twice:
                raise AgedTableError(f"{path}: {vector} gives {twice[0]} a second time")
            known.update(figures)
    if len(cells) != 1:
        raise AgedTableError(f"the runs are of {sorted(cells)}, not of one cell and corner")
    return next(iter(cells)), merged


def gate_vectors(cell_name, corner_name):
    return [(name, shifts) for name, shifts in aged.vectors(cell_name, corner_name)
            if name.startswith("check") or name == "mission"]


def main_gate(cell_name, corner_name, model_path, runs, out):
    """The rows of the unseen-vector gate, written whether or not a group misses; the verdict is
    main_verdict's, from the file."""
    cell, cases, case_groups = inputs(cell_name, corner_name)
    model_set = regression.load(model_path)
    (run_cell, run_corner), direct = read_runs(runs)
    if (run_cell, run_corner) != (cell_name, corner_name):
        raise AgedTableError(f"the runs are of {run_cell} at {run_corner}")
    rows = gate_rows(cell, cases, case_groups, model_set, gate_vectors(cell_name, corner_name), direct)
    worst, missed = gate_verdict(rows)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"cell": cell_name, "corner": corner_name, "rows": rows, "worst": worst,
                               "missed": missed}, indent=1) + "\n")
    for group, row in sorted(worst.items()):
        print(f"{cell_name} unseen gate {group}: worst {row['table']} at {row['point'][0]:g}, {row['point'][1]:g} "
              f"of {row['vector']}: table {row['table_value']:.2f} ps, direct {row['direct']:.2f} ps, error "
              f"{row['error']:.2f} ps against {row['bound']:.2f} ps  {'MISS' if group in missed else 'ok'}")
    print(f"{cell_name} unseen gate: {len(rows)} points, {len(worst) - len(missed)} of {len(worst)} groups "
          f"within their bound")


def report_kinds(rows):
    """The kinds a report lists: delay, slew, setup and hold always, the others where rows have them;
    a row of a kind the gate does not know is an error."""
    present = {row["kind"] for row in rows}
    unknown = sorted(present - set(GATE_KINDS))
    if unknown:
        raise AgedTableError(f"gate rows of an unknown kind {unknown[0]}")
    return [kind for kind in GATE_KINDS if kind in GATE_KINDS[:4] or kind in present]


def report_lines(gate, commit, listed=None):
    """The report of the gate; with the aged-arc rows of the pending list, the groups that miss
    and are listed are named as left out rather than failing."""
    rows = gate["rows"]
    worst, missed = gate_verdict(rows)
    lines = [f"# Unseen-vector gate of {gate['cell']} at {gate['corner']}_aged", "",
             f"Generated by `rudas unseen-gate` (`make reports/unseen_{gate['cell']}_{gate['corner']}.md`, "
             f"rudas/agedgate.py) at commit {commit} from the runs of `make library-aged`. The aged table at each "
             f"of the four check vectors and the mission vector (the fresh table plus the ridge prediction, "
             f"interpolated as OpenSTA does) is compared with direct ngspice runs at every subgrid point, four "
             f"full-grid points off the subgrid and two cell centres per table. None of these vectors is fitted "
             f"on. The bound is 5 % or 2 ps, whichever is larger, for delay and slew, and 3 ps for every constraint.",
             "", "| kind | points | worst error ps | bound ps | where | vector | direct ps | table ps | "
             "worst on the subgrid ps |", "|---|---|---|---|---|---|---|---|---|"]
    for kind in report_kinds(rows):
        found = [row for row in rows if row["kind"] == kind]
        if not found:
            lines.append(f"| {kind} | 0 | not run | | | | | | |")
            continue
        row = worst_row(found)
        subgrid_rows = [item for item in found if item["on_subgrid"]]
        model = max(item["error"] for item in subgrid_rows) if subgrid_rows else float("nan")
        lines.append(f"| {kind} | {len(found)} | {row['error']:.2f} | {row['bound']:.2f} | {row['group']} "
                     f"{row['table']} at {row['point'][0]:g}, {row['point'][1]:g} | {row['vector']} | "
                     f"{row['direct']:.2f} | {row['table_value']:.2f} | {model:.2f} |")
    lines += ["", "The worst error is the one nearest its bound. On the subgrid the table holds the prediction "
                  "itself, so the last column is the model's own error; off the subgrid it adds the "
                  "interpolation of the shift and of the fresh table.", ""]
    misses = target_misses(rows)
    judged = len({row["group"] for row in rows if row["on_subgrid"]})
    lines += [f"Design target of the model: {judged - len(misses)} of {judged} timing groups within it on the "
              f"subgrid (the smaller of {TARGET_AGED[0]:.0%} or {TARGET_AGED[1]:g} ps of the aged value and "
              f"{TARGET_SHIFT[0]:.0%} or {TARGET_SHIFT[1]:g} ps of the direct shift against the zero vector's run). "
              "A group that misses it and passes the gate stays in the aged Liberty.", ""]
    if misses:
        lines += ["| group | table | at | vector | direct shift ps | error ps | target ps |", "|---|---|---|---|---|---|---|"]
        lines += [f"| {group} | {row['table']} | {row['point'][0]:g}, {row['point'][1]:g} | {row['vector']} | "
                  f"{row['direct'] - row['fresh']:+.2f} | {row['error']:.2f} | {row['target']:.2f} |"
                  for group, row in misses.items()]
        lines.append("")
    unlisted, stale = (missed, []) if listed is None else pending_verdict(gate["cell"], missed, listed)
    verdict = "FAIL" if unlisted or stale else "PASS"
    lines.append(f"Verdict: {verdict} ({len(worst) - len(missed)} of {len(worst)} timing groups within their bound, "
                 f"{len(rows)} points).")
    if missed:
        lines += ["", "Left out of the aged Liberty, each with its worst error:", ""]
        lines += [f"- {group}: {worst[group]['table']} {worst[group]['error']:.2f} ps against "
                  f"{worst[group]['bound']:.2f} ps at {worst[group]['point'][0]:g}, {worst[group]['point'][1]:g} of "
                  f"{worst[group]['vector']}, " + ("not listed in signoff/pending" if group in unlisted
                                                   else f"listed in signoff/pending as {pending_key(gate['cell'], group)}")
                  for group in missed]
    lines += [f"- {key} is listed in signoff/pending but no longer misses" for key in stale]
    return lines


def listed_rows(pending_path, cell_name):
    """The aged-arc keys of one cell on the pending list."""
    prefix = f"aged-arc/{cell_name}/"
    return {key for key in pending.keys(pending_path) if key.startswith(prefix)}


def pending_verdict(cell_name, missed, listed):
    """(unlisted misses, listed rows that no longer miss): a group that misses must be listed by
    name, and a listed group must still miss."""
    keys = {pending_key(cell_name, group): group for group in missed}
    return sorted(group for key, group in keys.items() if key not in listed), sorted(set(listed) - set(keys))


def main_verdict(gate_path, report=None, commit="unknown", pending_path=None):
    """The gate's verdict from its file: 1 when a group misses, and an error when the file is
    missing or garbled. With a pending list, a group that misses passes when the list names it
    (it is left out of the aged Liberty), and a listed group that no longer misses fails."""
    gate = read_json(gate_path, "the unseen-vector gate has not run")
    try:
        rows = gate["rows"]
        worst, missed = gate_verdict(rows)
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise AgedTableError(f"{gate_path} is garbled: {error}") from error
    if not rows:
        raise AgedTableError(f"{gate_path} holds no gate rows")
    listed = None if pending_path is None else listed_rows(pending_path, gate["cell"])
    if report:
        Path(report).write_text("\n".join(report_lines(gate, commit, listed)) + "\n")
    for kind in report_kinds(rows):
        found = [row for row in rows if row["kind"] == kind]
        if found:
            row = worst_row(found)
            print(f"unseen gate {gate['cell']} {kind}: worst {row['group']} {row['table']} at "
                  f"{row['point'][0]:g}, {row['point'][1]:g} of {row['vector']}: error {row['error']:.2f} ps "
                  f"against {row['bound']:.2f} ps")
    for group in missed:
        row = worst[group]
        print(f"unseen gate MISS {gate['cell']} {group}: {row['table']} error {row['error']:.2f} ps against "
              f"{row['bound']:.2f} ps; left out of the aged Liberty")
    unlisted, stale = list(missed), []
    if listed is not None:
        unlisted, stale = pending_verdict(gate["cell"], missed, listed)
        for group in missed:
            if group not in unlisted:
                print(f"unseen gate {gate['cell']} {group}: listed in {pending_path} as "
                      f"{pending_key(gate['cell'], group)}")
        for key in stale:
            print(f"unseen gate {gate['cell']}: {key} is listed in {pending_path} but its group no longer misses")
    failed = bool(unlisted or stale)
    print(f"unseen gate {gate['cell']}: {'FAIL' if failed else 'PASS'} ({len(worst) - len(missed)} of "
          f"{len(worst)} groups within their bound, {len(missed) - len(unlisted)} left out and listed, "
          f"{len(rows)} points)")
    return 1 if failed else 0


def main_monotone(cell_name, corner_name, model_path, runs, pending_path):
    """Monotonicity of the predicted delay along the ray, with the direct runs on it; 1 when an
    arc falls and signoff/pending does not list it as monotone/CASE/TABLE; a missing or garbled
    list raises."""
    listed = set(pending.keys(pending_path))
    model_set = regression.load(model_path)
    (run_cell, _), direct = read_runs(runs)
    if run_cell != cell_name:
        raise AgedTableError(f"the ray runs are of {run_cell}, not {cell_name}")
    mission = dict(aged.vectors(cell_name, corner_name))["mission"]
    bench_grid = grid(Bench(cell_name, corner_name), "delay")
    point = aged.subgrid(*bench_grid)[-1]
    rows = monotone_rows(model_set, mission, direct, point)
    unlisted = 0
    for row in rows:
        name = f"monotone/{row['case'].replace(' ', '')}/{row['table']}"
        direct_text = ", ".join(f"{value:.2f}" for value in row["direct"])
        state = "monotone" if row["monotone"] else ("NOT MONOTONE, listed" if name in listed else "NOT MONOTONE")
        print(f"{cell_name} {row['case']} {row['table']}: predicted shift along 0 to {RAY_END:g} x mission "
              f"{'falls at ' + str(row['predicted_falls']) if row['predicted_falls'] else 'never falls'}; "
              f"direct at {point[0]:g} ps, {point[1]:g} fF for 0, 0.5, 1 and {RAY_END:g} x mission: {direct_text} ps  "
              f"{state}")
        unlisted += not row["monotone"] and name not in listed
    return 1 if unlisted else 0


# Monotonicity of a cell aged whole at the worst-case vector (no model): direct runs on its ray

WORST_RAY = (0.0, 0.5, 1.0, RAY_END)


def worst_rows(direct_by_factor):
    """One row per delay case and table of the direct runs at each factor of WORST_RAY times the
    worst-case vector, {factor: {key: ps}}; a factor or a key missing from one run raises."""
    missing = [factor for factor in WORST_RAY if factor not in direct_by_factor]
    if missing:
        raise AgedTableError(f"no direct run at {missing[0]:g} x the worst-case vector")
    keys = sorted(key for key in direct_by_factor[0.0] if parse_key(key)[0][2].startswith("cell_"))
    if not keys:
        raise AgedTableError("the direct runs hold no delay")
    rows = []
    for key in keys:
        try:
            values = [direct_by_factor[factor][key] for factor in WORST_RAY]
        except KeyError:
            raise AgedTableError(f"{key}: missing from a direct run on the ray") from None
        table, point = parse_key(key)
        rows.append({"case": table[1], "table": table[2], "point": point, "direct": values,
                     "monotone": not falls(values)})
    return rows


def main_worst_monotone(cell_name, corner_name, profile_path, pending_path, jobs=1):
    """Direct runs of a worst-case aged cell at 0, 0.5, 1 and RAY_END times its vector at the last
    subgrid point; 1 when a delay falls and signoff/pending does not list it as monotone/CASE/TABLE."""
    from rudas import stress
    listed = set(pending.keys(pending_path))
    result = stress.worst_case_stress(cell_name, stress.read_profile(profile_path))
    worst = {device["device"]: device["dvt"] for device in result["devices"]}
    direct = {}
    for factor in WORST_RAY:
        shifts = {device: factor * value for device, value in worst.items()}
        direct[factor], _ = aged.run_points(cell_name, corner_name, shifts, f"worst_ray{factor:g}",
                                            lambda slews, loads: [aged.subgrid(slews, loads)[-1]],
                                            lambda data, clock: [], (), jobs, folder="points")
    unlisted = 0
    for row in worst_rows(direct):
        name = f"monotone/{row['case'].replace(' ', '')}/{row['table']}"
        state = "monotone" if row["monotone"] else ("NOT MONOTONE, listed" if name in listed else "NOT MONOTONE")
        print(f"{cell_name} {row['case']} {row['table']}: direct at {row['point'][0]:g} ps, {row['point'][1]:g} fF "
              f"for {', '.join(f'{factor:g}' for factor in WORST_RAY)} x the worst-case vector: "
              f"{', '.join(f'{value:.2f}' for value in row['direct'])} ps  {state}")
        unlisted += not row["monotone"] and name not in listed
    return 1 if unlisted else 0
