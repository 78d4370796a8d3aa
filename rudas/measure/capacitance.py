"""Input pin capacitance from the charge drawn through an edge, in every stable state of the other
pins and at every input slew of the delay grid."""

from rudas.measure.common import (FF, FIRST_EDGE, CharacteriseError, constraint_load, grid, settle,
                                  side_by_side)
from rudas.measure.waves import Transient, constant, edge

# charge is summed until this long after the ramp ends (ps)
CAPACITANCE_WINDOW = 20.0
DIRECTIONS = ("rise", "fall")


def capacitance_transient(bench, state, pin, slew):
    ramp = bench.ramp(slew)
    t50 = FIRST_EDGE + ramp / 2
    waves = {p: constant(bench.vdd * state.vector[p]) for p in bench.inputs}
    waves[pin] = edge(state.vector[pin] == 0, t50, ramp, bench.vdd)
    start = t50 - ramp / 2 - 1.0
    stop = t50 + ramp / 2 + CAPACITANCE_WINDOW
    load = constraint_load(bench)
    return Transient(waves, load, stop + settle(load), charge=(pin, start, stop))


def summary(where, found):
    """The written figures of one pin from its measured charge capacitances.

    found: {"rise": [fF or None, ...], "fall": [...]}, one value a stable state and input slew.
    The greatest of a direction is its rise_capacitance or fall_capacitance and the upper end of
    its range, the least the lower end; capacitance is the greater of the two directions. A
    direction with no value, or a value missing (None) or not above zero, fails."""
    result = {}
    for direction in DIRECTIONS:
        values = found.get(direction)
        if not values:
            raise CharacteriseError(f"{where}: no state to measure the {direction} capacitance")
        bad = [value for value in values if value is None or not value > 0]
        if bad:
            raise CharacteriseError(f"{where}: {len(bad)} of {len(values)} {direction} charges are missing "
                                    f"or not above zero")
        result[f"{direction}_capacitance"] = max(values)
        result[f"{direction}_capacitance_range"] = [min(values), max(values)]
    result["capacitance"] = max(result["rise_capacitance"], result["fall_capacitance"])
    return result


def measure_capacitance(bench, pin, folder, jobs=1, slews=None):
    """Charge per volt drawn through the pin (fF) in every stable state and at every input slew of
    the delay grid (or of slews), with the summary of summary()."""
    slews = grid(bench, "delay")[0] if slews is None else slews
    groups, keys = [], []
    for index, state in enumerate(bench.analysis.states):
        direction = "rise" if state.vector[pin] == 0 else "fall"
        for slew in slews:
            groups.append((state, [capacitance_transient(bench, state, pin, slew)],
                           folder / f"{pin}_s{index}_{slew:g}", f"capacitance {pin} state {index} slew {slew:g}"))
            keys.append((direction, index, slew))
    results = bench.simulate_many(jobs, groups)
    values = {direction: [] for direction in DIRECTIONS}
    points = {direction: [] for direction in DIRECTIONS}
    for (direction, index, slew), (result,) in zip(keys, results):
        charge = None if result.charge is None else abs(result.charge) / bench.vdd / FF
        values[direction].append(charge)
        points[direction].append({"state": index, "slew": slew, "capacitance": charge})
    found = summary(f"{bench.cell_name} pin {pin}", values)
    found["points"] = points
    return found


def task_capacitance(bench, jobs=1):
    found = side_by_side(jobs, [lambda pin=pin: measure_capacitance(bench, pin, bench.runs / "capacitance", jobs)
                                for pin in bench.inputs])
    return {"pins": dict(zip(bench.inputs, found))}


WRITTEN = ("capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range", "fall_capacitance_range")


def written(measured, where):
    """A pin's capacitance attributes as the Liberty writer takes them, rounded to 1e-6 fF."""
    missing = [key for key in WRITTEN if key not in measured]
    if missing:
        raise CharacteriseError(f"{where}: no {', '.join(missing)} measured")
    return {key: ([round(value, 6) for value in measured[key]] if key.endswith("_range")
                  else round(measured[key], 6)) for key in WRITTEN}
