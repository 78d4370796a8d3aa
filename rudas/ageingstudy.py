"""The ageing model's study: where a plane in delta-VT misses, told from direct runs of one cell.

`rudas ageing-study CELL` runs the cell's delay cases, delay alone, at the ageing subgrid and at
the four points of POINTS, on:
- the zero vector, the 40 fitting and 4 check vectors of config/ageing.toml drawn on each box of
  BOXES_MV (the same seeds, so a smaller box holds the same vectors scaled down);
- the mission vector and its multiples in SCALES;
- every transistor alone at its mission value.
It fits the ridge model of rudas/regression.py on each box's fitting vectors and writes, for the
report, the shift of ngspice and of each model at the mission vector at POINTS (off the subgrid
the model's shift is interpolated linearly in slew and load, as the aged table is), the sum of
the single-transistor shifts against the mission shift, and each model's worst error at each
vector against the design target of the ageing model (3 % or 1.2 ps of the aged value, and 10 %
of the direct shift or 0.2 ps, whichever is larger)."""

import json
from pathlib import Path

from rudas import aged, ageing, interpolate, kit, regression
from rudas.measure.bench import Bench
from rudas.measure.common import grid

BOXES_MV = (50.0, 25.0)
SCALES = (0.5, 1.5, 2.0, 3.0)
POINTS = ((20.0, 2.88), (40.0, 5.76), (80.0, 11.52), (320.0, 0.72))
TARGET_AGED = (0.03, 1.2)       # share of the aged value, ps
TARGET_SHIFT = (0.10, 0.2)      # share of the direct shift, ps


class StudyError(Exception):
    pass


def box_name(box_mv, name):
    """The run name of a sample vector on a box: the configured 50 mV box keeps the names of the
    aged runs (fit00, check0), another box is prefixed (box25_fit00)."""
    return name if box_mv == 50.0 else f"box{box_mv:g}_{name}"


def study_vectors(cell_name, corner_name, config=None):
    """[(run name, shifts)] of the study."""
    config = dict(config or ageing.load_sample_config())
    every = dict(aged.vectors(cell_name, corner_name))
    mission = every["mission"]
    found = [("zero", every["zero"]), ("mission", mission)]
    for box_mv in BOXES_MV:
        drawn = ageing.sample(cell_name, dict(config, box_mv=box_mv))
        found += [(box_name(box_mv, f"fit{number:02d}"), shifts) for number, shifts in enumerate(drawn["fit"])]
        found += [(box_name(box_mv, f"check{number}"), shifts) for number, shifts in enumerate(drawn["check"])]
    found += [(f"scale{factor:g}", {device: factor * value for device, value in mission.items()})
              for factor in SCALES]
    found += [(f"single_{device}", {other: (value if other == device else 0.0) for other, value in mission.items()})
              for device, value in sorted(mission.items())]
    return found


def study_points(slews, loads):
    at = aged.subgrid(slews, loads)
    missing = [point for point in POINTS if point[0] not in slews or point[1] not in loads]
    if missing:
        raise StudyError(f"the delay grid has no point at {missing[0][0]:g} ps, {missing[0][1]:g} fF")
    return at + [point for point in POINTS if point not in at]


def delay_only_parts(cell_name, corner_name, build):
    path = Path(build) / "tables" / corner_name / "parts" / f"{cell_name}.delay.json"
    if not path.is_file():
        raise StudyError(f"{path} does not exist: the fresh delay tables come first")
    return {"delay": json.loads(path.read_text())}


def run(cell_name, corner_name, out, jobs=1):
    """The direct runs of the study, written to out as {run name: {shifts, figures}}."""
    build = kit.ROOT / "build"
    slews, loads = grid(Bench(cell_name, corner_name, build=build), "delay")
    aged.fresh_parts = delay_only_parts          # delay alone: no constraint table is read
    results, spent = {}, 0
    for name, shifts in study_vectors(cell_name, corner_name):
        figures, transients = aged.run_points(cell_name, corner_name, shifts, name, study_points,
                                              lambda data, clock: [], (), jobs, build)
        results[name] = {"shifts": shifts, "figures": figures}
        spent += transients
        print(f"{cell_name} {corner_name} study {name}: {transients} transients", flush=True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"cell": cell_name, "corner": corner_name, "transients": spent,
                               "slews": slews, "loads": loads, "runs": results}, indent=1) + "\n")


# The analysis

def read_runs(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    try:
        data = json.loads(path.read_text())
        runs = data["runs"]
        for name, entry in runs.items():
            if not all(isinstance(value, (int, float)) for value in entry["figures"].values()):
                raise StudyError(f"{path}: run {name} has a figure that is not a number")
            entry["shifts"].items()
        return data, runs
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise StudyError(f"{path} is garbled: {error}") from error


def shifts_of(runs, name):
    """{figure: aged less zero} of one run."""
    for needed in ("zero", name):
        if needed not in runs:
            raise StudyError(f"the study has no run {needed}")
    zero = runs["zero"]["figures"]
    missing = [key for key in zero if key not in runs[name]["figures"]]
    if missing:
        raise StudyError(f"run {name} has no {missing[0]}")
    return {key: runs[name]["figures"][key] - value for key, value in zero.items()}


def fit_box(runs, box_mv, seed):
    """The ridge model set of the box's 40 fitting vectors, as rudas aged-fit makes it."""
    names = sorted(name for name in runs if name.startswith(box_name(box_mv, "fit"))
                   and name[len(box_name(box_mv, "fit")):].isdigit())
    merged = {"zero": runs["zero"]["figures"]}
    merged.update({name.replace(box_name(box_mv, ""), ""): runs[name]["figures"] for name in names})
    named = [(name.replace(box_name(box_mv, ""), ""), runs[name]["shifts"]) for name in names]
    return regression.fit(merged, named, seed)


def single_sum(runs):
    """{figure: sum of the single-transistor shifts}."""
    names = [name for name in runs if name.startswith("single_")]
    if not names:
        raise StudyError("the study has no single-transistor runs")
    total = {}
    for name in names:
        for key, value in shifts_of(runs, name).items():
            total[key] = total.get(key, 0.0) + value
    return total


def label(key):
    """A figure's name for a table cell: its case and table (and point), without the arc."""
    return " ".join(key.split("|")[2:])


def point_key(key):
    """(figure without its point, slew, load) of 'delay|ARC|CASE|TABLE|SLEW|LOAD'."""
    parts = key.split("|")
    if len(parts) != 6 or parts[0] != "delay":
        raise StudyError(f"{key} is no delay figure")
    return "|".join(parts[:4]), float(parts[4]), float(parts[5])


def table_shift(predicted, figure, slew, load, slews, loads):
    """The model's shift at one point as the aged table holds it: the prediction on the subgrid,
    interpolated linearly in slew and load off it."""
    sub_slews = sorted({s for s, _ in aged.subgrid(slews, loads)})
    sub_loads = sorted({l for _, l in aged.subgrid(slews, loads)})
    values = [[predicted[f"{figure}|{s:g}|{l:g}"] for l in sub_loads] for s in sub_slews]
    return interpolate.bilinear(sub_slews, sub_loads, values, slew, load)


def target(aged_value, direct_shift):
    """The model's design target in ps at one figure: the smaller of its two bounds."""
    return min(max(TARGET_AGED[0] * abs(aged_value), TARGET_AGED[1]),
               max(TARGET_SHIFT[0] * abs(direct_shift), TARGET_SHIFT[1]))


def worst(rows):
    """The row of the largest error over its target; the first of equals."""
    found = None
    for row in rows:
        if found is None or row["ratio"] > found["ratio"]:
            found = row
    if found is None:
        raise StudyError("no figure to judge")
    return found


def on_subgrid(key, slews, loads):
    _, slew, load = point_key(key)
    return (slew, load) in aged.subgrid(slews, loads)


def judge(runs, model_set, names, slews, loads):
    """{run name: worst row} of one model over the subgrid figures of the runs named."""
    zero = runs["zero"]["figures"]
    found = {}
    for name in names:
        direct = shifts_of(runs, name)
        predicted = regression.predict(model_set, runs[name]["shifts"])
        rows = []
        for key, model in predicted.items():
            if not on_subgrid(key, slews, loads):
                continue
            error = model - direct[key]
            bound = target(zero[key] + direct[key], direct[key])
            rows.append({"figure": key, "direct": direct[key], "model": model, "error": error,
                         "target": bound, "ratio": abs(error) / bound})
        found[name] = worst(rows)
    return found


# The report

def report(path, seed=None):
    """Markdown lines of the study's report."""
    data, runs = read_runs(path)
    cell, corner, slews, loads = data["cell"], data["corner"], data["slews"], data["loads"]
    seed = ageing.load_sample_config()["model_seed"] if seed is None else seed
    models = {box_mv: fit_box(runs, box_mv, seed) for box_mv in BOXES_MV}
    mission = shifts_of(runs, "mission")
    summed = single_sum(runs)
    figures = sorted({point_key(key)[0] for key in mission if "|cell_" in key})
    lines = [f"## Mission shifts at the four points, {cell} at {corner}", "",
             "Aged less fresh in ps: ngspice at the mission vector, the sum of the "
             f"{sum(name.startswith('single_') for name in runs)} single-transistor runs, and the table of the ridge model "
             "fitted on each box (off the subgrid interpolated linearly in slew and load, as the aged table is).", "",
             "| figure | slew ps | load fF | ngspice | sum of singles | "
             + " | ".join(f"model, box {box:g} mV" for box in BOXES_MV) + " |",
             "|---|---|---|---|---|" + "---|" * len(BOXES_MV)]
    predicted = {box: regression.predict(model, runs["mission"]["shifts"]) for box, model in models.items()}
    for figure in figures:
        for slew, load in POINTS:
            key = f"{figure}|{slew:g}|{load:g}"
            cells = [f"{table_shift(predicted[box], figure, slew, load, slews, loads):.3f}" for box in BOXES_MV]
            lines.append(f"| {label(figure)} | {slew:g} | {load:g} | {mission[key]:.3f} | "
                         f"{summed[key]:.3f} | " + " | ".join(cells) + " |")
    lines += ["", "## Each model's worst error against the design target", "",
              "Over every delay and slew figure of the subgrid; the target is the smaller of "
              f"{TARGET_AGED[0]:.0%} or {TARGET_AGED[1]:g} ps of the aged value and {TARGET_SHIFT[0]:.0%} or "
              f"{TARGET_SHIFT[1]:g} ps of the direct shift. A ratio above 1 misses the target.", "",
              "| model | vector | worst ratio | error ps | direct shift ps | figure |", "|---|---|---|---|---|---|"]
    names = ["mission"] + [f"scale{factor:g}" for factor in SCALES]
    for box_mv, model in models.items():
        checks = sorted(name for name in runs if name.startswith(box_name(box_mv, "check"))
                        and name[len(box_name(box_mv, "check")):].isdigit())
        for name, row in judge(runs, model, names + checks, slews, loads).items():
            lines.append(f"| box {box_mv:g} mV | {name} | {row['ratio']:.2f} | {row['error']:+.3f} | "
                         f"{row['direct']:.3f} | {label(row['figure'])} |")
    lines += ["", "## The fitted planes at the mission vector's corner", "",
              "| model | figure | penalty | intercept ps |", "|---|---|---|---|"]
    for box_mv, model in models.items():
        for figure in figures:
            key = f"{figure}|{POINTS[-1][0]:g}|{POINTS[-1][1]:g}"
            fitted = model["models"][key]
            lines.append(f"| box {box_mv:g} mV | {label(figure)} at {POINTS[-1][0]:g} ps, "
                         f"{POINTS[-1][1]:g} fF | {fitted['alpha']:g} | {fitted['intercept']:+.3f} |")
    return lines


def main_report(path, out, commit):
    data, _ = read_runs(path)
    head = [f"# Ageing model study of {data['cell']} at {data['corner']}", "",
            f"Generated by `rudas ageing-study-report` (rudas/ageingstudy.py) at commit {commit} from the runs of "
            f"`rudas ageing-study {data['cell']}` ({data['transients']} transients, delay alone).", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(head + report(path)) + "\n")
    print(f"{data['cell']} {data['corner']}: ageing study report -> {out}")
