"""Input pin capacitance from the charge drawn through an edge."""

from rudas.measure.common import FF, FIRST_EDGE, CharacteriseError, constraint_load, settle, side_by_side
from rudas.measure.waves import Transient, constant, edge

# capacitance measurement
CAPACITANCE_SLEW = 20.0
CAPACITANCE_WINDOW = 20.0


def capacitance_transient(bench, state, pin, slew):
    ramp = bench.ramp(slew)
    t50 = FIRST_EDGE + ramp / 2
    waves = {p: constant(bench.vdd * state.vector[p]) for p in bench.inputs}
    waves[pin] = edge(state.vector[pin] == 0, t50, ramp, bench.vdd)
    start = t50 - ramp / 2 - 1.0
    stop = t50 + ramp / 2 + CAPACITANCE_WINDOW
    load = constraint_load(bench)
    return Transient(waves, load, stop + settle(load), charge=(pin, start, stop))


def measure_capacitance(bench, pin, folder, jobs=1, slew=CAPACITANCE_SLEW):
    """Greatest charge per volt drawn through the pin over every stable state, rise and fall (fF)."""
    found = {"rise": [], "fall": []}
    groups = []
    for index, state in enumerate(bench.analysis.states):
        direction = "rise" if state.vector[pin] == 0 else "fall"
        groups.append((state, [capacitance_transient(bench, state, pin, slew)],
                       folder / f"{pin}_s{index}", f"capacitance {pin} state {index}"))
        found[direction].append(None)
    results = bench.simulate_many(jobs, groups)
    values = {"rise": [], "fall": []}
    for (state, *_), (result,) in zip(groups, results):
        direction = "rise" if state.vector[pin] == 0 else "fall"
        values[direction].append(abs(result.charge) / bench.vdd / FF)
    for direction, items in values.items():
        if not items:
            raise CharacteriseError(f"{bench.cell_name}: no state to measure {pin} {direction} capacitance")
    return {"rise": max(values["rise"]), "fall": max(values["fall"]), "states": values}


def task_capacitance(bench, jobs=1):
    pins = {}
    found = side_by_side(jobs, [lambda pin=pin: measure_capacitance(bench, pin, bench.runs / "capacitance", jobs)
                                for pin in bench.inputs])
    for pin, measured in zip(bench.inputs, found):
        pins[pin] = {"capacitance": max(measured["rise"], measured["fall"]),
                     "rise_capacitance": measured["rise"], "fall_capacitance": measured["fall"],
                     "states": measured["states"]}
    return {"pins": pins}
