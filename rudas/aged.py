"""Direct aged runs of one cell at one corner on the sampled delta-VT vectors.

Each vector gets its own aged copy of the netlist (Bench with shifts). On it:
- delay and slew of every delay case at the 4 x 4 subgrid: the slews 5, 20, 80 and 320 ps, named
  by value, and the loads of the delay grid at positions 0, 2, 4 and 6, each arc at the time step
  its fresh step check chose;
- every regressed constraint table (setup and hold, recovery and removal) at its four corners and
  at 160 ps on both slews, bisected together at 0.5 ps from the fresh value widened by MARGIN_BASE
  plus MARGIN_PER_MV times the vector's largest shift in mV, at the fresh table's step; a
  release table measured from several stored states takes the greatest of them at each point, as
  the fresh table does.
Pulse width, the non-sequential constraints, pin capacitance and leakage are not regressed: they
are measured on the mission-aged netlist (agedpulse.main_pulse).
The vector of zeros runs the same way, so that a shift is aged minus fresh by one method.
"""

import json
from pathlib import Path

from rudas import ageing, interpolate, kit, stress
from rudas.measure.arcs import constraint_arcs
from rudas.measure.bench import Bench
from rudas.measure.common import grid, side_by_side
from rudas.measure.constraint import constraint_case, measure_constraint_points
from rudas.measure.delay import arc_label, case_name, delay_arcs, measure_points
from rudas.measure.release import RELEASE_KINDS, measure_release_points, release_case, release_states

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
    """Half width in ps of an aged sample's starting bracket around the fresh value."""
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
