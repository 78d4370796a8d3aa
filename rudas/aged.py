"""Direct aged runs of one cell at one corner on the sampled delta-VT vectors (architecture: Ageing
model; review findings R6 and R22).

Each vector gets its own aged copy of the netlist (Bench with shifts). On it:
- delay and slew of every delay case at the 4 x 4 subgrid: the slews 5, 20, 80 and 320 ps, named
  by value, and the loads of the delay grid at positions 0, 2, 4 and 6, each arc at the time step
  its fresh step check chose;
- every regressed constraint table (setup and hold, recovery and removal) at its four corners and
  at 160 ps on both slews, bisected together at 0.5 ps from the fresh value widened by MARGIN_BASE
  plus MARGIN_PER_MV times the vector's largest shift in mV (R6), at the fresh table's step; a
  release table measured from several stored states takes the greatest of them at each point, as
  the fresh table does.
Pulse width, the non-sequential constraints, pin capacitance and leakage are not regressed: they
are measured on the mission-aged netlist (main_pulse).
The vector of zeros runs the same way, so that a shift is aged minus fresh by one method.
"""

import json
from pathlib import Path

from rudas import ageing, interpolate, kit, stress
from rudas.measure.arcs import constraint_arcs
from rudas.measure.bench import Bench
from rudas.measure.capacitance import task_capacitance
from rudas.measure.common import grid, pulse_loads, side_by_side
from rudas.measure.constraint import constraint_case, measure_constraint_points
from rudas.measure.delay import arc_label, case_name, delay_arcs, measure_points
from rudas.measure.leakage import LEAK_FROM, LEAK_STOP, measure_leakage
from rudas.measure.probe import edge_figures, probe_passes, run_chunks
from rudas.measure.release import RELEASE_KINDS, measure_release_points, release_case, release_states, task_release
from rudas.measure.pulse import (pulse_case, pulse_through, pulse_transient, relaxed_width, task_pulse,
                                 through_delay)

SUBGRID_SLEWS = (5.0, 20.0, 80.0, 320.0)
SUBGRID_LOAD_POSITIONS = (0, 2, 4, 6)
CONSTRAINT_SLEWS = ((5.0, 5.0), (5.0, 320.0), (320.0, 5.0), (320.0, 320.0), (160.0, 160.0))
AGED_RESOLUTION = 0.5            # ps
MARGIN_BASE = 2.0                # ps
MARGIN_PER_MV = 0.8              # ps per mV of the vector's largest shift
CHUNK = 10                       # vectors a make target
KINDS = ("setup", "hold", "recovery", "removal")
TASKS = ("delay",) + KINDS


class AgedError(Exception):
    pass


def subgrid(slews, loads):
    missing = [slew for slew in SUBGRID_SLEWS if slew not in slews]
    if missing:
        raise AgedError(f"the delay grid has no slew of {missing[0]:g} ps for the ageing subgrid")
    if len(loads) <= max(SUBGRID_LOAD_POSITIONS):
        raise AgedError(f"the delay grid has {len(loads)} loads, too few for positions {SUBGRID_LOAD_POSITIONS}")
    return [(slew, loads[position]) for slew in SUBGRID_SLEWS for position in SUBGRID_LOAD_POSITIONS]


def margin(shifts):
    """Half width in ps of an aged sample's starting bracket around the fresh value (R6)."""
    return MARGIN_BASE + MARGIN_PER_MV * 1000.0 * max(shifts.values(), default=0.0)


def fresh_parts(cell_name, corner_name, build):
    parts = {}
    for task in TASKS:
        path = Path(build) / "tables" / corner_name / "parts" / f"{cell_name}.{task}.json"
        if not path.is_file():
            raise AgedError(f"{path} does not exist: the fresh tables come first")
        parts[task] = json.loads(path.read_text())
    return parts


def _step(part, label, when=None):
    """The time step the fresh step check chose for one table; a table measured under several
    minterms has a check for each, told apart by its when."""
    steps = [check["step"] for check in part["step_checks"] if check["arc"] == label
             and (when is None or check.get("when", when) == when)]
    if len(steps) != 1:
        raise AgedError(f"the fresh step checks have {len(steps)} entries for {label}"
                        + (f" under {when}" if when else ""))
    return steps[0]


def run_vector(cell_name, corner_name, shifts, variant, jobs=1, build=None, kinds=KINDS):
    """{figure key: value} of one vector on the subgrid: 'delay|ARC|CASE|cell_rise|SLEW|LOAD' and
    'setup|PIN|WHEN|rise_constraint|DATA|CLOCK', 'recovery|PIN|WHEN|rise_constraint|PIN SLEW|CLOCK' and
    so on, in ps."""
    return run_points(cell_name, corner_name, shifts, variant, subgrid, lambda data, clock: list(CONSTRAINT_SLEWS),
                      kinds, jobs, build)


def _constraint_points(bench, case, points, fresh, width, folder, step):
    """The constraint at each point, bisected together at AGED_RESOLUTION, each from its fresh value
    widened by the margin."""
    values, _ = measure_constraint_points(
        bench, case, list(points), folder, resolution=AGED_RESOLUTION, step=step,
        brackets=[(value - width, value + width) for value in fresh])
    return values


def _release_points(bench, cases, points, fresh, width, folder, steps):
    """A release constraint at each point: the greatest over the stored states of its minterm, each
    state bisected at AGED_RESOLUTION from the fresh value (the greatest over the states) widened by
    the margin."""
    found = []
    for (index, case), step in zip(cases, steps):
        values, _ = measure_release_points(
            bench, case, list(points), folder / f"s{index}", resolution=AGED_RESOLUTION, step=step,
            brackets=[(value - width, value + width) for value in fresh])
        found.append(values)
    return [max(values) for values in zip(*found)]


def constraint_calls(bench, parts, points, width, runs, kinds):
    """(key, call) of every constraint table of the kinds given, at the points: setup and hold by the
    flop's or the latch's rule, recovery and removal by the release rule."""
    found = []
    for arc in constraint_arcs(bench.analysis):
        timing_type = arc["timing_type"]
        task = next((kind for kind in kinds if timing_type.startswith(kind + "_")), None)
        if task not in KINDS:
            continue
        part = parts[task]
        if task in ("setup", "hold"):
            for minterm in arc["minterms"]:
                for table, rises in (("rise_constraint", True), ("fall_constraint", False)):
                    step = _step(part, f"{arc_label(arc)} {table}", minterm["when"])
                    case = constraint_case(bench, task, arc["pin"], minterm["side"], rises)
                    fresh = [fresh_lookup(part, arc, minterm["when"], table, *point) for point in points]
                    where = runs / task / f"{arc['pin']}_{table}_{minterm['when']}"
                    found.append(((task, arc["pin"], minterm["when"], table, points),
                                  lambda case=case, fresh=fresh, where=where, step=step: _constraint_points(
                                      bench, case, points, fresh, width, where, step)))
            continue
        (kind,) = RELEASE_KINDS[task]
        (table,) = arc["tables"]
        for minterm in arc["minterms"]:
            cases, steps = [], []
            for state in release_states(bench, kind, arc, minterm):
                index = bench.analysis.states.index(state)
                cases.append((index, release_case(bench, kind, arc["pin"], state)))
                steps.append(_step(part, f"{arc_label(arc)} {table} state {index}"))
            fresh = [fresh_lookup(part, arc, minterm["when"], table, *point) for point in points]
            where = runs / task / f"{timing_type}_{arc['pin']}_{arc['related_pin']}_{minterm['when']}"
            found.append(((kind, arc["pin"], minterm["when"], table, points),
                          lambda cases=cases, fresh=fresh, where=where, steps=steps: _release_points(
                              bench, cases, points, fresh, width, where, steps)))
    return found


# Direct runs off the subgrid: the unseen-vector gate and the monotonicity ray

CONSTRAINT_GRID_POINTS = ((40.0, 80.0), (80.0, 40.0), (80.0, 5.0), (320.0, 40.0))
RAY_FACTORS = {"ray_half": 0.5, "ray_high": 1.5}


def delay_gate_points(slews, loads):
    """Four full-grid points off the subgrid, among them one in the last interval of both axes, and
    the centres of two cells, the second in the last interval of both axes."""
    off_slews = [slew for slew in slews if slew not in SUBGRID_SLEWS]
    off_loads = [load for position, load in enumerate(loads) if position not in SUBGRID_LOAD_POSITIONS]
    if not off_slews or not off_loads:
        raise AgedError(f"the delay grid {slews} x {loads} has no point off the ageing subgrid")
    grid_points = [(off_slews[0], off_loads[0]), (off_slews[len(off_slews) // 2], off_loads[len(off_loads) // 2]),
                   (off_slews[-1], off_loads[-1]), (off_slews[-1], off_loads[0])]
    centres = [((slews[2] + slews[3]) / 2, (loads[2] + loads[3]) / 2),
               ((slews[-2] + slews[-1]) / 2, (loads[-2] + loads[-1]) / 2)]
    return list(dict.fromkeys(grid_points)) + centres


def constraint_gate_points(data_slews, clock_slews):
    """40 and 80 ps on each slew at full-grid points, and two cell centres, the second in the last
    interval of both axes."""
    for data_slew, clock_slew in CONSTRAINT_GRID_POINTS:
        if data_slew not in data_slews or clock_slew not in clock_slews:
            raise AgedError(f"the constraint grid has no point at {data_slew:g}, {clock_slew:g} ps")
    centres = [((data_slews[0] + data_slews[1]) / 2, (clock_slews[-2] + clock_slews[-1]) / 2),
               ((data_slews[-2] + data_slews[-1]) / 2, (clock_slews[-3] + clock_slews[-2]) / 2)]
    return list(CONSTRAINT_GRID_POINTS) + centres


def fresh_lookup(part, arc, when, table, data_slew, clock_slew):
    """The fresh constraint at any point, as OpenSTA reads the fresh table (never the prediction)."""
    for timing in part["timing"]:
        if (timing["pin"], timing["related_pin"], timing["timing_type"]) == \
                (arc["pin"], arc["related_pin"], arc["timing_type"]) and \
                timing.get("when") == (None if when == "1" else when):
            found = timing["tables"][table]
            return interpolate.bilinear(found["index_1"], found["index_2"], found["values"], data_slew, clock_slew)
    raise AgedError(f"no fresh {arc['timing_type']} {table} of {arc['pin']} under {when}")


def run_points(cell_name, corner_name, shifts, variant, delay_points, constraint_points, kinds=KINDS,
               jobs=1, build=None, folder=None):
    """{figure key: value} of one vector: every delay case at delay_points(slews, loads) of the delay
    grid, and every constraint table of the kinds given at constraint_points(data slews, clock slews)
    of the constraint grid, bisected together from their fresh values widened by the margin. The
    runs go under the bench's run folder, or its subfolder of that name."""
    build = Path(build) if build else kit.ROOT / "build"
    parts = fresh_parts(cell_name, corner_name, build)
    bench = Bench(cell_name, corner_name, build=build, jobs=jobs, shifts=shifts, variant=variant)
    runs = bench.runs / folder if folder else bench.runs
    at = delay_points(*grid(bench, "delay"))
    calls, keys = [], []
    for arc in delay_arcs(bench.analysis):
        if "default_of" in arc:
            continue
        label = arc_label(arc)
        step = _step(parts["delay"], label)
        for minterm in arc["minterms"]:
            for case in minterm["cases"]:
                name = case_name(arc, case)
                keys.append(("delay", label, name, case["output_edge"], at))
                calls.append(lambda case=case, arc=arc, name=name, step=step: measure_points(
                    bench, dict(case, output=arc["pin"]), at, runs / "delay" / name, step=step))
    points = constraint_points(*grid(bench, "constraint"))
    for key, call in constraint_calls(bench, parts, points, margin(shifts), runs, kinds):
        keys.append(key)
        calls.append(call)
    found = side_by_side(jobs, calls)
    figures = {}
    for key, values in zip(keys, found):
        if key[0] == "delay":
            _, label, name, output_edge, at = key
            for (slew, load), (delay, transition) in zip(at, values):
                figures[f"delay|{label}|{name}|cell_{output_edge}|{slew:g}|{load:g}"] = delay
                figures[f"delay|{label}|{name}|{output_edge}_transition|{slew:g}|{load:g}"] = transition
        else:
            kind, pin, when, table, at = key
            for (data_slew, clock_slew), value in zip(at, values):
                figures[f"{kind}|{pin}|{when}|{table}|{data_slew:g}|{clock_slew:g}"] = value
    return figures, bench.transients


def main_points(cell_name, corner_name, vector, out, kinds=KINDS, jobs=1):
    """The direct runs of one gate vector (check0 to check3, mission) at the gate points, or of one
    ray vector (ray_half, ray_high: that share of the mission vector) at the last subgrid point."""
    every = dict(vectors(cell_name, corner_name))
    build = kit.ROOT / "build"
    if vector in RAY_FACTORS:
        kinds = ()
        shifts = {device: RAY_FACTORS[vector] * value for device, value in every["mission"].items()}
        figures, spent = run_points(cell_name, corner_name, shifts, vector, lambda slews, loads: [
            subgrid(slews, loads)[-1]], lambda data, clock: [], (), jobs, build, "points")
    elif vector in every and vector.startswith(("check", "mission")):
        shifts = every[vector]
        figures, spent = run_points(cell_name, corner_name, shifts, vector, delay_gate_points,
                                    constraint_gate_points, kinds, jobs, build, "points")
    else:
        raise AgedError(f"{vector} is no gate or ray vector of {cell_name}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"cell": cell_name, "corner": corner_name, "transients": spent,
                               "kinds": list(kinds), "vectors": {vector: {"largest_shift_mv": 1000.0 * max(shifts.values()),
                                                    "figures": figures}}}, indent=1) + "\n")
    print(f"{cell_name} {corner_name} points of {vector}: {len(figures)} figures, {spent} transients -> {out}",
          flush=True)


def vectors(cell_name, corner_name, profile_path=None):
    """[(name, shifts)]: zero, the 40 fitting and 4 check vectors of the sample, and the mission vector."""
    sample = ageing.sample(cell_name)
    profile = stress.read_profile(profile_path or kit.ROOT / "config" / "mission_profile.toml")
    mission = {device["device"]: device["dvt"] for device in stress.stress(cell_name, profile)["devices"]}
    found = [("zero", {device: 0.0 for device in mission})]
    found += [(f"fit{number:02d}", shifts) for number, shifts in enumerate(sample["fit"])]
    found += [(f"check{number}", shifts) for number, shifts in enumerate(sample["check"])]
    found.append(("mission", mission))
    return found


def chunk_names(cell_name, corner_name):
    names = [name for name, _ in vectors(cell_name, corner_name)]
    return [names[start:start + CHUNK] for start in range(0, len(names), CHUNK)]


def main_chunk(cell_name, corner_name, chunk, out, jobs=1, kinds=KINDS):
    """Runs the chunk-th CHUNK of vectors and writes {vector: {figure: value}} to out."""
    every = vectors(cell_name, corner_name)
    chosen = every[chunk * CHUNK:(chunk + 1) * CHUNK]
    if not chosen:
        raise AgedError(f"{cell_name} has {len(every)} vectors, no chunk {chunk}")
    results = {}
    transients = 0
    for name, shifts in chosen:
        figures, spent = run_vector(cell_name, corner_name, shifts, name, jobs, kinds=kinds)
        results[name] = {"largest_shift_mv": 1000.0 * max(shifts.values()), "figures": figures}
        transients += spent
        print(f"{cell_name} {corner_name} aged {name}: {len(figures)} figures, {spent} transients", flush=True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"cell": cell_name, "corner": corner_name, "transients": transients,
                               "kinds": list(kinds), "vectors": results}, indent=1) + "\n")


def check_kinds(kinds):
    """The constraint kinds of an aged run, in KINDS order; an unknown one raises."""
    unknown = [kind for kind in kinds if kind not in KINDS]
    if unknown:
        raise AgedError(f"{unknown[0]} is no aged constraint kind; the kinds are {', '.join(KINDS)}")
    return tuple(kind for kind in KINDS if kind in kinds)


def read_chunks(paths):
    """{vector: {figure: value}} over the chunk files, which must share a cell, a corner and the
    constraint kinds run."""
    merged, cells = {}, set()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AgedError(f"{path} does not exist")
        try:
            data = json.loads(path.read_text())
            cells.add((data["cell"], data["corner"], tuple(data["kinds"])))
            for name, entry in data["vectors"].items():
                if name in merged:
                    raise AgedError(f"{path}: vector {name} is in two chunks")
                figures = entry["figures"]
                if not all(isinstance(value, (int, float)) for value in figures.values()):
                    raise AgedError(f"{path}: vector {name} has a figure that is not a number")
                merged[name] = figures
        except (ValueError, KeyError, TypeError) as error:
            raise AgedError(f"{path} is garbled: {error}") from error
    if len(cells) != 1:
        raise AgedError(f"the chunks are of {sorted(cells)}, not of one cell, corner and set of kinds")
    return next(iter(cells))[:2], merged


def shift_rows(merged):
    """Per figure: (key, fresh, mission shift, least and greatest shift over the sample, the
    largest |shift| in % of |fresh|); the sample is every fit and check vector."""
    for needed in ("zero", "mission"):
        if needed not in merged:
            raise AgedError(f"the runs have no {needed} vector")
    sampled = sorted(name for name in merged if name.startswith(("fit", "check")))
    if not sampled:
        raise AgedError("the runs have no sampled vector")
    keys = list(merged["zero"])
    for name in sampled + ["mission"]:
        if set(merged[name]) != set(keys):
            raise AgedError(f"vector {name} has other figures than the zero vector")
    rows = []
    for key in keys:
        fresh = merged["zero"][key]
        shifts = [merged[name][key] - fresh for name in sampled]
        largest = max(shifts, key=abs)
        percent = 100.0 * abs(largest) / abs(fresh) if fresh else float("inf")
        rows.append((key, fresh, merged["mission"][key] - fresh, min(shifts), max(shifts), percent))
    return rows, len(sampled)


def pulse_lines(path):
    """The mission-aged pulse widths against fresh, with their replay, from rudas aged-pulse."""
    path = Path(path)
    if not path.is_file():
        raise AgedError(f"{path} does not exist")
    try:
        rows = json.loads(path.read_text())["replay"]
        lines = ["", f"Minimum pulse width measured on the mission-aged netlist (`rudas aged-pulse`, R15) against "
                     f"fresh at {REPLAY_SLEW:g} ps of slew, and the aged width replayed at plus and minus "
                     f"{REPLAY_MARGIN:g} ps at every state and load of its table:", "",
                 "| table | when | fresh ps | mission-aged ps | shift ps | plus side | minus side |",
                 "|---|---|---|---|---|---|---|"]
        for row in rows:
            lines.append(f"| {row['pin']} {row['table']} | {row['when']} | {row['fresh']:.2f} | {row['aged']:.2f} | "
                         f"{row['aged'] - row['fresh']:+.2f} | {'captures' if row['plus_captures'] else 'fails'} | "
                         f"{'fails' if row['minus_fails'] else 'captures'} |")
        leaks = json.loads(path.read_text())["leakage"]
        lines += ["", f"Leakage power of every stable state (`measure_leakage`: VDD times the supply current averaged "
                      f"from {LEAK_FROM / 1e6:g} to {LEAK_STOP / 1e6:g} us, at ngspice's default current tolerance):",
                  "", "| state | fresh nW | mission-aged nW | change % |", "|---|---|---|---|"]
        for leak in leaks:
            state = " ".join(f"{pin}={value}" for pin, value in leak["state"].items())
            lines.append(f"| {state} | {leak['fresh_nw']:.4f} | {leak['aged_nw']:.4f} | "
                         f"{100 * (leak['aged_nw'] / leak['fresh_nw'] - 1):+.1f} |")
    except (ValueError, KeyError, TypeError) as error:
        raise AgedError(f"{path} is garbled: {error}") from error
    return lines


def main_report(paths, out, commit="unknown"):
    pulse = [path for path in paths if Path(path).name.startswith("pulse_")]
    paths = [path for path in paths if path not in pulse]
    (cell, corner), merged = read_chunks(paths)
    rows, count = shift_rows(merged)
    lines = [f"# Direct aged runs of {cell} at {corner}", "",
             f"Generated by `rudas aged-report` (`make reports/aged_{cell}_{corner}.md`, rudas/aged.py) at commit "
             f"{commit} from the runs of `make aged-runs`. Every figure is run on the zero vector (fresh), the {count} sampled "
             f"vectors (40 fitting and 4 check vectors of config/ageing.toml, 0 to 50 mV per transistor) and the "
             f"mission vector of `rudas stress`; a shift is the aged value less the zero vector's, in ps. Delay "
             f"and slew are at the 4 x 4 subgrid (slew ps, load fF); setup and hold at the corners and at 160 ps "
             f"(data slew ps, clock slew ps), bisected at {AGED_RESOLUTION} ps.", "",
             "| figure | at | fresh ps | mission shift ps | sample shift ps | largest % |", "|---|---|---|---|---|---|"]
    for key, fresh, mission, least, greatest, percent in rows:
        parts = key.split("|")
        what = " ".join(parts[:-2]).replace("delay ", "")
        lines.append(f"| {what} | {parts[-2]}, {parts[-1]} | {fresh:.2f} | {mission:+.2f} | "
                     f"{least:+.2f} to {greatest:+.2f} | {percent:.1f} |")
    for path in pulse:
        lines += pulse_lines(path)
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"{cell} {corner}: {len(rows)} figures over {count} sampled vectors -> {out}")


# Pulse width on the mission-aged netlist, and its replay (issue: direct figures, R15)

REPLAY_SLEW = 20.0               # ps
REPLAY_MARGIN = 1.0              # ps either side of the aged width


def pulse_passes(bench, case, slew, width, load, folder):
    """Whether a pulse of this width passes the pulse-width rule, against a relaxed pulse."""
    made = [pulse_transient(bench, case, slew, relaxed_width(bench, slew), load),
            pulse_transient(bench, case, slew, width, load)]
    relaxed, tried = run_chunks(bench, case.state, [m[0] for m in made], folder, "pulse replay", 1)
    if case.through:
        reference = through_delay(bench, relaxed, case, made[0][1], "pulse replay relaxed")
        return pulse_through(bench, tried, case, made[1][1], reference)
    reference = edge_figures(bench, relaxed, case.output, case.expected, made[0][1],
                                          "pulse replay relaxed")[0]
    return probe_passes(bench, tried, case.output, case.expected, made[1][1], reference)


def replay_widths(bench, timings):
    """Each min_pulse_width table of the timing groups replayed at REPLAY_SLEW at its width plus and
    minus REPLAY_MARGIN, at every state and load it was measured at: one row a table."""
    arcs = [arc for arc in constraint_arcs(bench.analysis) if arc["timing_type"] == "min_pulse_width"]
    rows = []
    for timing in timings:
        (arc,) = [arc for arc in arcs if arc["pin"] == timing["pin"]]
        (minterm,) = [m for m in arc["minterms"] if (None if m["when"] == "1" else m["when"]) == timing.get("when")]
        for name, table in timing["tables"].items():
            index = table["index_1"].index(REPLAY_SLEW)
            width = table["values"][index]
            plus, minus = [], []
            for case_entry in minterm["cases"]:
                if case_entry["table"] != name:
                    continue
                case = pulse_case(bench, arc["pin"], case_entry["state"])
                for load in pulse_loads(bench, case):
                    folder = bench.runs / "pulse_replay" / f"{name}_s{case_entry['state']}_{load:g}fF"
                    plus.append(pulse_passes(bench, case, REPLAY_SLEW, width + REPLAY_MARGIN, load, folder / "plus"))
                    minus.append(pulse_passes(bench, case, REPLAY_SLEW, width - REPLAY_MARGIN, load, folder / "minus"))
            rows.append({"pin": timing["pin"], "when": timing.get("when"), "table": name, "slew": REPLAY_SLEW,
                         "index": index, "aged": width, "plus_captures": all(plus), "minus_fails": not all(minus)})
    return rows


def main_pulse_check(cell_name, corner_name, liberty_path, jobs=1):
    """The min_pulse_width tables of a written aged Liberty replayed on the mission-aged netlist at
    their width plus and minus REPLAY_MARGIN; 1 when one does not capture at the plus side or
    still captures at the minus side."""
    from liberty.parser import parse_liberty
    path = Path(liberty_path)
    if not path.is_file():
        raise AgedError(f"{path} does not exist")
    try:
        library = parse_liberty(path.read_text())
        (cell,) = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell_name]
        timings = []
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if str(timing.get("timing_type")).strip('"') != "min_pulse_width":
                    continue
                when = timing.get("when")
                tables = {}
                for name in ("rise_constraint", "fall_constraint"):
                    for group in timing.get_groups(name):
                        index = [float(v) for v in str(group.get("index_1")[0]).strip('"').split(",")]
                        tables[name] = {"index_1": index, "values": group.get_array("values").tolist()[0]}
                timings.append({"pin": str(pin.args[0]).strip('"'), "tables": tables,
                                "when": None if when is None else str(when).strip('"')})
    except (ValueError, TypeError, AttributeError, IndexError) as error:
        raise AgedError(f"{path}: cannot read the pulse widths of {cell_name}: {error}") from error
    if not timings:
        raise AgedError(f"{path}: {cell_name} has no min_pulse_width group")
    mission = dict(vectors(cell_name, corner_name))["mission"]
    bench = Bench(cell_name, corner_name, jobs=jobs, shifts=mission, variant="mission")
    rows = replay_widths(bench, timings)
    for row in rows:
        print(f"{cell_name} written aged {row['pin']} min_pulse_width {row['table']} when {row['when']} at "
              f"{row['slew']:g} ps: {row['aged']:.3f} ps; +{REPLAY_MARGIN:g} ps "
              f"{'captures' if row['plus_captures'] else 'FAILS'}, -{REPLAY_MARGIN:g} ps "
              f"{'fails' if row['minus_fails'] else 'STILL CAPTURES'}")
    return 0 if all(row["plus_captures"] and row["minus_fails"] for row in rows) else 1


def main_pulse(cell_name, corner_name, out, jobs=1):
    """The figures measured on the mission-aged netlist rather than regressed: min_pulse_width
    against fresh, each table replayed at REPLAY_SLEW and the aged width plus and minus
    REPLAY_MARGIN (every state and load passes at the plus side, and at least one fails at the
    minus side), the non-sequential constraints, pin capacitance and leakage."""
    build = kit.ROOT / "build"
    mission = dict(vectors(cell_name, corner_name))["mission"]
    bench = Bench(cell_name, corner_name, build=build, jobs=jobs, shifts=mission, variant="mission")
    found = task_pulse(bench, jobs)
    fresh_path = build / "tables" / corner_name / "parts" / f"{cell_name}.pulse.json"
    if not fresh_path.is_file():
        raise AgedError(f"{fresh_path} does not exist: the fresh tables come first")
    fresh = {(t["pin"], t.get("when")): t["tables"] for t in json.loads(fresh_path.read_text())["timing"]}
    rows = replay_widths(bench, found["timing"])
    for row in rows:
        row["fresh"] = fresh[(row["pin"], row["when"])][row["table"]]["values"][row["index"]]
    non_sequential = task_release(bench, "non_seq", jobs)["timing"]
    capacitance = task_capacitance(bench, jobs)["pins"]
    fresh_bench = Bench(cell_name, corner_name, build=build, jobs=jobs)
    leaks = [{"state": vector, "fresh_nw": before, "aged_nw": after}
             for (vector, before), (_, after) in zip(measure_leakage(fresh_bench, fresh_bench.runs / "leakage"),
                                                     measure_leakage(bench, bench.runs / "leakage"))]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"cell": cell_name, "corner": corner_name, "timing": found["timing"],
                               "replay": rows, "leakage": leaks, "capacitance": capacitance,
                               "non_seq": non_sequential}, indent=1) + "\n")
    for leak in leaks:
        print(f"{cell_name} leakage in {leak['state']}: fresh {leak['fresh_nw']:.4f} nW, "
              f"mission-aged {leak['aged_nw']:.4f} nW")
    for row in rows:
        print(f"{cell_name} {row['pin']} min_pulse_width {row['table']} when {row['when']} at {row['slew']:g} ps: "
              f"fresh {row['fresh']:.3f}, mission-aged {row['aged']:.3f} ps; +{REPLAY_MARGIN:g} ps "
              f"{'captures' if row['plus_captures'] else 'FAILS'}, -{REPLAY_MARGIN:g} ps "
              f"{'fails' if row['minus_fails'] else 'STILL CAPTURES'}")
    return 0 if all(row["plus_captures"] and row["minus_fails"] for row in rows) else 1
