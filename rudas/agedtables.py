"""Aged tables: the fresh table on its full grid plus the shift the ageing model predicts."""

import copy
import json
from pathlib import Path

from rudas import aged, interpolate, kit, liberty, netlist, regression, switchlevel
from rudas.measure.capacitance import written
from rudas.measure.common import NotBuiltError, worst
from rudas.measure.delay import arc_label, case_name, delay_arcs
from rudas.measure.leakage import leakage_groups

CONSTRAINT_CORNERS = (5.0, 320.0)
CONSTRAINT_CENTRE = (160.0, 160.0)
REGRESSED = ("setup", "hold", "recovery", "removal")
MEASURED_AGED = ("min_pulse_width", "non_seq_setup", "non_seq_hold")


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
    a correction that vanishes on the edges and meets the centre point."""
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
    """{(pin, related_pin, timing_type, when): [case key]}, as the delay task writes the
    groups: one per minterm where the arc is conditional, and the default over all of them."""
    found, every_of = {}, {}
    for arc in delay_arcs(analysis):
        if "default_of" in arc:
            continue
        label = arc_label(arc)
        every = []
        for minterm in arc["minterms"]:
            keys = [f"{label}|{case_name(arc, case)}" for case in minterm["cases"]]
            every += keys
            if len(arc["minterms"]) > 1 or minterm["when"] != "1":
                found[(arc["pin"], arc["related_pin"], arc["timing_type"], minterm["when"])] = keys
        if arc.get("default", True):
            found[(arc["pin"], arc["related_pin"], arc["timing_type"], None)] = every
        every_of[(arc["pin"], arc["related_pin"], arc["timing_type"])] = every
    for arc in delay_arcs(analysis):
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


def constraint_kind(timing_type):
    """The kind of a constraint's timing type, as the figure keys of the aged runs name it: its
    first word (setup, hold, recovery, removal), or non_seq_setup and non_seq_hold."""
    if timing_type.startswith("non_seq_"):
        return "_".join(timing_type.split("_")[:3])
    return timing_type.split("_")[0]


# Aged tables at one vector

def aged_timing(cell, cases, case_groups, predicted):
    """{group id: {table name: table}} of the regressed groups (delay, and each constraint kind the
    runs hold): the fresh table on its full grid plus the predicted shift, the worst over a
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
                tables[name] = dict(fresh, values=worst(aged_values))
        elif (kind == "constraint" and constraint_kind(timing["timing_type"]) in REGRESSED
              and constraint_kind(timing["timing_type"]) in kinds):
            for name, fresh in timing["tables"].items():
                aged_values = []
                for when in constraint_minterms(cell, timing):
                    points = shifts.get((constraint_kind(timing["timing_type"]), timing["pin"], when, name))
                    if points is None:
                        raise AgedTableError(f"{group_name(timing)} {name}: no predicted shift under {when}")
                    source = fresh if when in ("1", timing.get("when")) else _conditional(cell, timing, when)[name]
                    aged_values.append([[value + constraint_shift(points, data_slew, clock_slew)
                                         for clock_slew, value in zip(source["index_2"], row)]
                                        for data_slew, row in zip(source["index_1"], source["values"])])
                tables[name] = dict(fresh, values=worst(aged_values))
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
            greatest = worst(tables)
            for row, fresh_row in zip(greatest, fresh["values"]):
                for value, written in zip(row, fresh_row):
                    if abs(value - written) > tolerance:
                        raise AgedTableError(f"{group_name(timing)} {name}: the fresh group holds {written}, "
                                             f"its cases {value}")


# Files and commands

def read_json(path, what):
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
    cell = read_json(build / "tables" / corner_name / f"{cell_name}.json", "the fresh tables come first")
    delay = read_json(build / "tables" / corner_name / "parts" / f"{cell_name}.delay.json",
                      "the fresh tables come first")
    if "cases" not in delay:
        raise AgedTableError(f"the fresh delay part of {cell_name} has no case tables")
    analysis = switchlevel.Analysis(netlist.read_cell(cell_name, kit.netlist_path()))
    analysis.storage()
    case_groups = delay_case_groups(analysis)
    fresh_case_check(cell, delay["cases"], case_groups)
    return cell, delay["cases"], case_groups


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


def pending_key(cell_name, group):
    """The signoff/pending key of a timing group left out of the aged Liberty:
    aged-arc/CELL/RELATED-PIN/TIMING_TYPE, and @WHEN where it has one, without spaces."""
    text = group.replace(" -> ", "-").replace(" when ", "@").replace(" ", "/", 1).replace(" ", "")
    return f"aged-arc/{cell_name}/{text}"


def aged_cell(cell, tables_of, direct, missed, corner_name):
    """The aged cell record for the Liberty writer: regressed tables, pulse width, the
    non-sequential constraints, capacitance and leakage as measured on the mission-aged netlist,
    and no group that missed the gate."""
    aged_record = copy.deepcopy(cell)
    aged_record["corner"] = corner_name
    pulse = {(timing["pin"], timing.get("when")): timing["tables"] for timing in direct["timing"]}
    if "non_seq" not in direct:
        raise AgedTableError(f"{cell['cell']}: the mission-aged figures have no non-sequential entry")
    non_sequential = {group_id(timing): timing["tables"] for timing in direct["non_seq"]}
    timing = []
    left_out = [f"{name}: missed the unseen-vector gate (signoff/pending {pending_key(cell['cell'], name)})"
                for name in sorted(missed)]
    for group in aged_record["timing"]:
        if group_name(group) in missed:
            continue
        if group_id(group) in tables_of:
            group["tables"] = tables_of[group_id(group)]
        elif constraint_kind(group["timing_type"]) in REGRESSED:
            left_out.append(f"{group_name(group)}: its kind is not in this build's aged runs")
            continue
        elif group["timing_type"] == "min_pulse_width":
            key = (group["pin"], group.get("when"))
            if key not in pulse:
                raise AgedTableError(f"{group_name(group)}: no pulse width measured on the mission-aged netlist")
            group["tables"] = pulse[key]
        elif constraint_kind(group["timing_type"]) in MEASURED_AGED:
            if group_id(group) not in non_sequential:
                raise AgedTableError(f"{group_name(group)}: not measured on the mission-aged netlist")
            group["tables"] = non_sequential[group_id(group)]
        else:
            raise NotBuiltError(f"{group_name(group)}: {group['timing_type']} is not aged yet")
        timing.append(group)
    aged_record["timing"] = timing
    aged_record["left_out"] = left_out
    for pin in aged_record["pins"]:
        if pin["direction"] == "input":
            pin.update(written(direct["capacitance"][pin["name"]], f"{cell['cell']} aged pin {pin['name']}"))
    if not direct["leakage"]:
        raise AgedTableError(f"{cell['cell']}: no leakage measured on the mission-aged netlist")
    aged_record["leakage"], aged_record["cell_leakage_power"] = leakage_groups(
        [(entry["state"], entry["aged_nw"]) for entry in direct["leakage"]])
    return aged_record


def main_tables(cell_name, corner_name, model_path, gate_path, direct_path, out):
    cell, cases, case_groups = inputs(cell_name, corner_name)
    model_set = regression.load(model_path)
    gate = read_json(gate_path, "the unseen-vector gate has not run")
    direct = read_json(direct_path, "the mission-aged pulse width and leakage have not run")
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
