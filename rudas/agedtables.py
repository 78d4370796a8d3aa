"""Aged tables from the ageing model, the unseen-vector gate and the monotonicity check
(architecture: Ageing model; review findings R11, R15, R16 and R22)."""

import copy
import json
from pathlib import Path

from rudas import aged, characterise, interpolate, kit, liberty, netlist, regression, switchlevel

DELAY_SHARE = 0.05               # of the direct value
DELAY_FLOOR = 2.0                # ps
CONSTRAINT_BOUND = 3.0           # ps
CONSTRAINT_CORNERS = (5.0, 320.0)
CONSTRAINT_CENTRE = (160.0, 160.0)
RAY_STEPS = 16
REGRESSED = ("setup", "hold")
RAY_END = aged.RAY_FACTORS["ray_high"]


class AgedTableError(Exception):
    pass


# Figure keys of the direct runs

def parse_key(key):
    """'delay|LABEL|CASE|TABLE|SLEW|LOAD' or 'KIND|PIN|WHEN|TABLE|DATA|CLOCK' as (table key, point)."""
    parts = key.split("|")
    if len(parts) != 6:
        raise AgedTableError(f"figure key {key!r} does not have six fields")
    try:
        point = (float(parts[4]), float(parts[5]))
    except ValueError as error:
        raise AgedTableError(f"figure key {key!r} has no point: {error}") from None
    if parts[0] == "delay":
        return ("delay", f"{parts[1]}|{parts[2]}", parts[3]), point
    return (parts[0], parts[1], parts[2], parts[3]), point


def by_table(figures):
    """{table key: {point: value}}."""
    found = {}
    for key, value in figures.items():
        table, point = parse_key(key)
        found.setdefault(table, {})[point] = value
    return found


# The shift between subgrid points

def delay_shift(points, slew, load):
    """Shift at any point of a delay table, linear in slew and load between the 4 x 4 subgrid
    points (not in log index)."""
    slews = sorted({point[0] for point in points})
    loads = sorted({point[1] for point in points})
    missing = [(s, c) for s in slews for c in loads if (s, c) not in points]
    if missing or len(slews) < 2 or len(loads) < 2:
        raise AgedTableError(f"the shift subgrid lacks {missing[:1] or 'a second slew or load'}")
    values = [[points[(s, c)] for c in loads] for s in slews]
    for value, axis in ((slew, slews), (load, loads)):
        if not axis[0] <= value <= axis[-1]:
            raise AgedTableError(f"{value} lies outside the subgrid {axis}; the shift is not extrapolated")
    return interpolate.bilinear(slews, loads, values, slew, load)


def constraint_shift(points, data_slew, clock_slew):
    """Shift at any point of a constraint table: the bilinear surface through the four corners plus
    a correction that vanishes on the edges and meets the centre point (R16)."""
    low, high = CONSTRAINT_CORNERS
    wanted = [(a, b) for a in (low, high) for b in (low, high)] + [CONSTRAINT_CENTRE]
    missing = [point for point in wanted if point not in points]
    if missing:
        raise AgedTableError(f"the constraint shift has no point at {missing[0]}")
    corners = [[points[(low, low)], points[(low, high)]], [points[(high, low)], points[(high, high)]]]
    centre = (*CONSTRAINT_CENTRE, points[CONSTRAINT_CENTRE])
    try:
        return interpolate.edge_bubble([low, high], [low, high], corners, centre, data_slew, clock_slew)
    except interpolate.TableError as error:
        raise AgedTableError(str(error)) from error


# Which measured cases make each written group

def delay_case_groups(analysis):
    """{(pin, related_pin, timing_type, when): [case key]}, as characterise.task_delay writes the
    groups: one per minterm where the arc is conditional, and the default over all of them."""
    found, every_of = {}, {}
    for arc in analysis.delay_arcs():
        if "default_of" in arc:
            continue
        label = characterise.arc_label(arc)
        every = []
        for minterm in arc["minterms"]:
            keys = [f"{label}|{characterise.case_name(arc, case)}" for case in minterm["cases"]]
            every += keys
            if len(arc["minterms"]) > 1 or minterm["when"] != "1":
                found[(arc["pin"], arc["related_pin"], arc["timing_type"], minterm["when"])] = keys
        if arc.get("default", True):
            found[(arc["pin"], arc["related_pin"], arc["timing_type"], None)] = every
        every_of[(arc["pin"], arc["related_pin"], arc["timing_type"])] = every
    for arc in analysis.delay_arcs():
        if "default_of" in arc:
            found[(arc["pin"], arc["related_pin"], arc["timing_type"], None)] = \
                [key for timing_type in arc["default_of"] for key in every_of[(arc["pin"], arc["related_pin"], timing_type)]]
    return found


def group_id(timing):
    return (timing["pin"], timing["related_pin"], timing["timing_type"], timing.get("when"))


def group_name(timing):
    when = timing.get("when")
    return f"{timing['related_pin']} -> {timing['pin']} {timing['timing_type']}" + (f" when {when}" if when else "")


def constraint_minterms(cell, timing):
    """The minterm whens of the regressed tables behind a constraint group: its own when, '1' for
    the default of an unconditional arc, or every conditional when for a default over them."""
    if timing.get("when") is not None:
        return [timing["when"]]
    conditional = [other["when"] for other in cell["timing"]
                   if group_id(other)[:3] == group_id(timing)[:3] and other.get("when") is not None]
    return conditional or ["1"]


def _kind(timing_type):
    return timing_type.split("_")[0]


# Aged tables at one vector

def aged_timing(cell, cases, case_groups, predicted):
    """{group id: {table name: table}} of the regressed groups (delay, and setup and hold where the
    runs hold them): the fresh table on its full grid plus the predicted shift, the worst over a
    group's cases for delay."""
    shifts = by_table(predicted)
    kinds = {table[0] for table in shifts}
    found = {}
    for timing in cell["timing"]:
        kind = liberty.timing_kind(timing["timing_type"])
        tables = {}
        if kind == "delay":
            keys = case_groups.get(group_id(timing))
            if not keys:
                raise AgedTableError(f"{group_name(timing)}: no measured case behind the group")
            for name, fresh in timing["tables"].items():
                aged_values = []
                for key in keys:
                    if name not in cases.get(key, {}):
                        continue
                    points = shifts.get(("delay", key, name))
                    if points is None:
                        raise AgedTableError(f"{group_name(timing)} {name}: no predicted shift of case {key}")
                    aged_values.append([[value + delay_shift(points, slew, load)
                                         for load, value in zip(fresh["index_2"], row)]
                                        for slew, row in zip(fresh["index_1"], cases[key][name])])
                    _same_grid(fresh, cases[key][name], f"{group_name(timing)} {name} case {key}")
                if not aged_values:
                    raise AgedTableError(f"{group_name(timing)} {name}: no case measures it")
                tables[name] = dict(fresh, values=characterise.worst(aged_values))
        elif kind == "constraint" and _kind(timing["timing_type"]) in REGRESSED and _kind(timing["timing_type"]) in kinds:
            for name, fresh in timing["tables"].items():
                aged_values = []
                for when in constraint_minterms(cell, timing):
                    points = shifts.get((_kind(timing["timing_type"]), timing["pin"], when, name))
                    if points is None:
                        raise AgedTableError(f"{group_name(timing)} {name}: no predicted shift under {when}")
                    source = fresh if when in ("1", timing.get("when")) else _conditional(cell, timing, when)[name]
                    aged_values.append([[value + constraint_shift(points, data_slew, clock_slew)
                                         for clock_slew, value in zip(source["index_2"], row)]
                                        for data_slew, row in zip(source["index_1"], source["values"])])
                tables[name] = dict(fresh, values=characterise.worst(aged_values))
        else:
            continue
        found[group_id(timing)] = tables
    return found


def _conditional(cell, timing, when):
    for other in cell["timing"]:
        if group_id(other) == group_id(timing)[:3] + (when,):
            return other["tables"]
    raise AgedTableError(f"{group_name(timing)}: no group under {when}")


def _same_grid(fresh, case_values, where):
    if len(case_values) != len(fresh["index_1"]) or any(len(row) != len(fresh["index_2"]) for row in case_values):
        raise AgedTableError(f"{where}: the case table is not on the group's grid")


def fresh_case_check(cell, cases, case_groups, tolerance=1e-3):
    """Each fresh delay group must be the worst of its cases, or the case tables are not the ones
    the group was made of."""
    for timing in cell["timing"]:
        if liberty.timing_kind(timing["timing_type"]) != "delay":
            continue
        for name, fresh in timing["tables"].items():
            tables = [cases[key][name] for key in case_groups.get(group_id(timing), []) if name in cases.get(key, {})]
            if not tables:
                raise AgedTableError(f"{group_name(timing)} {name}: no case table")
            worst = characterise.worst(tables)
            for row, fresh_row in zip(worst, fresh["values"]):
                for value, written in zip(row, fresh_row):
                    if abs(value - written) > tolerance:
                        raise AgedTableError(f"{group_name(timing)} {name}: the fresh group holds {written}, "
                                             f"its cases {value}")


# The unseen-vector gate

def bound(kind, direct):
    if kind == "delay":
        return max(DELAY_SHARE * abs(direct), DELAY_FLOOR)
    return CONSTRAINT_BOUND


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
        sources = [measured[(_kind(timing["timing_type"]), timing["pin"], when, name)]
                   for when in constraint_minterms(cell, timing)
                   if (_kind(timing["timing_type"]), timing["pin"], when, name) in measured]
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
                for point, direct in group_direct(cell, timing, case_groups, direct_runs[vector], name).items():
                    value = interpolate.bilinear(table["index_1"], table["index_2"], table["values"], *point)
                    rows.append({"group": group_name(timing), "table": name, "kind": kind_of(timing, name),
                                 "vector": vector, "point": list(point), "direct": direct, "table_value": value,
                                 "error": abs(value - direct), "bound": bound(kind, direct),
                                 "on_subgrid": point in fitted.get("delay" if kind == "delay"
                                                                   else _kind(timing["timing_type"]), set())})
    return rows


def kind_of(timing, name):
    """The arc kind of a gate row: delay, slew, setup, hold."""
    if liberty.timing_kind(timing["timing_type"]) == "delay":
        return "slew" if name.endswith("transition") else "delay"
    return _kind(timing["timing_type"])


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

def _json(path, what):
    path = Path(path)
    if not path.is_file():
        raise AgedTableError(f"{path} does not exist: {what}")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise AgedTableError(f"{path} is garbled: {error}") from error


def inputs(cell_name, corner_name, build=None):
    """The fresh cell, the fresh case tables and the case groups of one cell."""
    build = Path(build) if build else kit.ROOT / "build"
    cell = _json(build / "tables" / corner_name / f"{cell_name}.json", "the fresh tables come first")
    delay = _json(build / "tables" / corner_name / "parts" / f"{cell_name}.delay.json", "the fresh tables come first")
    if "cases" not in delay:
        raise AgedTableError(f"the fresh delay part of {cell_name} has no case tables")
    analysis = switchlevel.Analysis(netlist.read_cell(cell_name, kit.netlist_path()))
    analysis.storage()
    case_groups = delay_case_groups(analysis)
    fresh_case_check(cell, delay["cases"], case_groups)
    return cell, delay["cases"], case_groups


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


def main_fit(cell_name, corner_name, chunks, out):
    (cell, corner), merged = aged.read_chunks(chunks)
    if (cell, corner) != (cell_name, corner_name):
        raise AgedTableError(f"the runs are of {cell} at {corner}, not {cell_name} at {corner_name}")
    config = aged.ageing.load_sample_config()
    model_set = regression.fit(merged, aged.vectors(cell_name, corner_name), config["model_seed"])
    model_set.update(cell=cell_name, corner=corner_name, box_mv=config["box_mv"])
    regression.save(model_set, out)
    alphas = sorted({model["alpha"] for model in model_set["models"].values()})
    print(f"{cell_name} {corner_name}: {len(model_set['models'])} ridge models on {len(model_set['fitted_on'])} "
          f"vectors, penalties {alphas[0]:g} to {alphas[-1]:g} -> {out}")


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


def report_lines(gate, commit):
    rows = gate["rows"]
    worst, missed = gate_verdict(rows)
    lines = [f"# Unseen-vector gate of {gate['cell']} at {gate['corner']}_aged", "",
             f"Generated by `rudas unseen-gate` (`make reports/unseen_{gate['cell']}_{gate['corner']}.md`, "
             f"rudas/agedtables.py) at commit {commit} from the runs of `make sample-aged`. The aged table at each "
             f"of the four check vectors and the mission vector (the fresh table plus the ridge prediction, "
             f"interpolated as OpenSTA does) is compared with direct ngspice runs at every subgrid point, four "
             f"full-grid points off the subgrid and two cell centres per table. None of these vectors is fitted "
             f"on. The bound is 5 % or 2 ps, whichever is larger, for delay and slew, and 3 ps for setup and hold.",
             "", "| kind | points | worst error ps | bound ps | where | vector | direct ps | table ps | "
             "worst on the subgrid ps |", "|---|---|---|---|---|---|---|---|---|"]
    for kind in ("delay", "slew", "setup", "hold"):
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
    lines.append(f"Verdict: {'FAIL, ' + ', '.join(missed) + ' left out of the aged Liberty' if missed else 'PASS'} "
                 f"({len(worst) - len(missed)} of {len(worst)} timing groups, {len(rows)} points).")
    return lines


def main_verdict(gate_path, report=None, commit="unknown"):
    """The gate's verdict from its file: 1 when a group misses, and an error when the file is
    missing or garbled."""
    gate = _json(gate_path, "the unseen-vector gate has not run")
    try:
        rows = gate["rows"]
        worst, missed = gate_verdict(rows)
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise AgedTableError(f"{gate_path} is garbled: {error}") from error
    if not rows:
        raise AgedTableError(f"{gate_path} holds no gate rows")
    if report:
        Path(report).write_text("\n".join(report_lines(gate, commit)) + "\n")
    for kind in ("delay", "slew", "setup", "hold"):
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
    print(f"unseen gate {gate['cell']}: {'FAIL' if missed else 'PASS'} ({len(worst) - len(missed)} of "
          f"{len(worst)} groups, {len(rows)} points)")
    return 1 if missed else 0


def aged_cell(cell, tables_of, direct, missed, corner_name):
    """The aged cell record for the Liberty writer: regressed tables, pulse width, capacitance
    and leakage as measured on the mission-aged netlist, and no group that missed the gate."""
    aged_record = copy.deepcopy(cell)
    aged_record["corner"] = corner_name
    pulse = {(timing["pin"], timing.get("when")): timing["tables"] for timing in direct["timing"]}
    timing, left_out = [], [f"{name}: missed the unseen-vector gate" for name in sorted(missed)]
    for group in aged_record["timing"]:
        if group_name(group) in missed:
            continue
        if group_id(group) in tables_of:
            group["tables"] = tables_of[group_id(group)]
        elif _kind(group["timing_type"]) in REGRESSED:
            left_out.append(f"{group_name(group)}: its kind is not in this build's aged runs")
            continue
        elif group["timing_type"] == "min_pulse_width":
            key = (group["pin"], group.get("when"))
            if key not in pulse:
                raise AgedTableError(f"{group_name(group)}: no pulse width measured on the mission-aged netlist")
            group["tables"] = pulse[key]
        else:
            raise aged.characterise.NotBuiltError(f"{group_name(group)}: {group['timing_type']} is not aged yet")
        timing.append(group)
    aged_record["timing"] = timing
    aged_record["left_out"] = left_out
    for pin in aged_record["pins"]:
        if pin["direction"] == "input":
            measured = direct["capacitance"][pin["name"]]
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                pin[key] = round(measured[key], 6)
    if not direct["leakage"]:
        raise AgedTableError(f"{cell['cell']}: no leakage measured on the mission-aged netlist")
    aged_record["leakage"], aged_record["cell_leakage_power"] = characterise.leakage_groups(
        [(entry["state"], entry["aged_nw"]) for entry in direct["leakage"]])
    return aged_record


def main_tables(cell_name, corner_name, model_path, gate_path, direct_path, out):
    cell, cases, case_groups = inputs(cell_name, corner_name)
    model_set = regression.load(model_path)
    gate = _json(gate_path, "the unseen-vector gate has not run")
    direct = _json(direct_path, "the mission-aged pulse width and leakage have not run")
    mission = dict(aged.vectors(cell_name, corner_name))["mission"]
    for device, millivolts in regression.outside_box(mission, model_set["box_mv"]):
        print(f"{cell_name}: model extrapolation: {device} shifts by {millivolts:.2f} mV at the mission, outside "
              f"the sampled box of 0 to {model_set['box_mv']:g} mV")
    predicted = regression.predict(model_set, mission)
    tables_of = aged_timing(cell, cases, case_groups, predicted)
    corner = f"{corner_name}_aged"
    record = aged_cell(cell, tables_of, direct, set(gate["missed"]), corner)
    record["extrapolated"] = [list(item) for item in regression.outside_box(mission, model_set["box_mv"])]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    for line in record["left_out"]:
        print(f"{cell_name} {corner}: left out {line}")
    print(f"{cell_name} {corner}: {len(record['timing'])} timing groups, {len(record['left_out'])} left out -> {out}")


def main_monotone(cell_name, corner_name, model_path, runs, pending_path):
    """Monotonicity of the predicted delay along the ray, with the direct runs on it; 1 when an
    arc falls and signoff/pending does not list it as monotone/CASE/TABLE."""
    model_set = regression.load(model_path)
    (run_cell, _), direct = read_runs(runs)
    if run_cell != cell_name:
        raise AgedTableError(f"the ray runs are of {run_cell}, not {cell_name}")
    mission = dict(aged.vectors(cell_name, corner_name))["mission"]
    bench_grid = characterise.grid(characterise.Bench(cell_name, corner_name), "delay")
    point = aged.subgrid(*bench_grid)[-1]
    rows = monotone_rows(model_set, mission, direct, point)
    listed = set()
    if Path(pending_path).is_file():
        listed = {line.split()[0] for line in Path(pending_path).read_text().splitlines()
                  if line.strip() and not line.startswith("#")}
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
