"""Minimum pulse width."""

from dataclasses import dataclass

from rudas import bisect, boolean, switchlevel
from rudas.measure.common import (CHECK_RESOLUTION, FIRST_EDGE, MAX_STEP, PUSH_OUT, RAIL, RESOLUTION,
                                  CharacteriseError, NotBuiltError, constraint_load, grid, pulse_loads, settle,
                                  side_by_side, worst)
from rudas.measure.probe import edge_figures, probe_passes, run_chunks
from rudas.measure.steps import bisected_step_check
from rudas.measure.waves import Transient, constant, pulse


@dataclass
class PulseCase:
    pin: str
    state: object
    start: int
    expected: int
    output: str
    edge_index: int              # 0: the output moves on the first edge of the pulse, 1: on the second
    through: bool = False        # the output follows the pulse and returns (ICGx1 GCLK while IQ is 1)


def pulse_case(bench, pin, state_index):
    """What the pulse must do to the output, from the switch-level machine: move it for good
    (a capture, judged by the capture rule) or pulse it and return (judged by pulse_through)."""
    state = bench.analysis.states[state_index]
    out = bench.outputs[0]
    start = state.vector[pin]
    first = bench.after(state, [(pin, 1 - start)])[out]
    expected = bench.after(state, [(pin, 1 - start), (pin, start)])[out]
    if expected == state.values[out]:
        if first == expected:
            raise NotBuiltError(f"{bench.cell_name}: a {pin} pulse from {state.levels} moves the stored value "
                                f"but never {out}, so no output shows whether it was wide enough")
        return PulseCase(pin, state, start, expected, out, 0, through=True)
    return PulseCase(pin, state, start, expected, out, 0 if first != state.values[out] else 1)


def pulse_transient(bench, case, slew, width, load):
    ramp = bench.ramp(slew)
    first_at = FIRST_EDGE + ramp / 2
    waves = {p: constant(bench.vdd * case.state.vector[p]) for p in bench.inputs}
    waves[case.pin] = pulse(case.start, first_at, first_at + width, ramp, bench.vdd)
    stop = first_at + width + ramp / 2 + settle(load)
    window = (first_at - ramp / 2, stop) if case.through else None
    # With uic, BSIM-CMG's internal drain and source nodes, which .ic cannot name, start at 0 V and
    # take charge from the floating stack nodes that no pulse edge drives again (SDFHx2's net 16 fell
    # from 0.74 to 0.49 V in 45 ps, and the CLK low pulse under D * !SE * !SI read 25.35 ps against
    # 30 ps); the operating point with every .ic node held starts them consistent.
    return Transient(waves, load, stop, window=window, start="held"), (first_at, first_at + width)[case.edge_index]


def through_delay(bench, result, case, at, where):
    """Delay of the first output edge of a relaxed pulse that the output follows; the output
    must reach the far rail and come back."""
    if not pulse_through(bench, result, case, at, None):
        out = case.output
        raise CharacteriseError(f"{where}: {out} does not follow the pulse (first crossing {result.first[out]}, "
                                f"between {result.extremes[out][0]:.3f} and {result.extremes[out][1]:.3f} V, "
                                f"ends at {result.final[out]:.3f} V)")
    return result.first[case.output] - at


def pulse_through(bench, result, case, at, reference):
    """The capture rule on an output that must pulse: its first edge crosses 50 % no later
    than PUSH_OUT times the relaxed delay, it comes within RAIL of VDD of the far rail, and it
    ends back at its starting rail. A pulse that never crosses fails."""
    out = case.output
    rail = bench.vdd * case.expected
    if abs(result.final[out] - rail) > RAIL * bench.vdd:
        return False
    first = result.first[out]
    if first is None or (reference is not None and first - at > PUSH_OUT * reference):
        return False
    least, greatest = result.extremes[out]
    far = least if case.expected else greatest
    return abs(far - (bench.vdd - rail)) <= RAIL * bench.vdd


def relaxed_width(bench, slew):
    return bench.ramp(slew) + 200.0


def pulse_reference(bench, case, result, at, where):
    """The delay of a relaxed pulse, against which a narrower one is judged."""
    if case.through:
        return through_delay(bench, result, case, at, where)
    return edge_figures(bench, result, case.output, case.expected, at, where)[0]


def pulse_passes(bench, case, result, at, reference):
    """The pulse-width rule: the capture rule, or on an output that follows the pulse, pulse_through."""
    if case.through:
        return pulse_through(bench, result, case, at, reference)
    return probe_passes(bench, result, case.output, case.expected, at, reference)


def measure_pulse(bench, case, slews, folder, jobs=1, resolution=RESOLUTION, load=None, step=MAX_STEP):
    """The minimum pulse width at each slew, bisected together: the pulse rules' margins are not
    given to the root finder yet."""
    load = constraint_load(bench) if load is None else load
    where = f"{bench.cell_name} pulse {case.pin} from {case.start} at {load} fF"
    made = [pulse_transient(bench, case, slew, relaxed_width(bench, slew), load) for slew in slews]
    results = run_chunks(bench, case.state, [m[0] for m in made], folder / "relaxed", f"{where} relaxed", jobs,
                         step)
    references = [pulse_reference(bench, case, r, at, f"{where} relaxed") for (_, at), r in zip(made, results)]
    rounds = [0]

    def probe(asked):
        rounds[0] += 1
        built = [pulse_transient(bench, case, slews[k], value, load) for k, value in asked]
        found = run_chunks(bench, case.state, [b[0] for b in built], folder / f"round{rounds[0]}",
                           f"{where} round {rounds[0]}", jobs, step)
        return [pulse_passes(bench, case, r, b[1], references[k]) for (k, _), b, r in zip(asked, built, found)]

    brackets = [(1.0, relaxed_width(bench, slew)) for slew in slews]
    values, probes = bisect.bisect_many(probe, brackets, resolution, pass_above=True,
                                        names=[f"{where} at {slew}" for slew in slews])
    return values, {"rounds": rounds[0], "relaxed_delay": references}


def pulse_check_slews(slews):
    """The slews of a pulse-width table's step check: its centre, then both ends."""
    return [slews[len(slews) // 2], slews[0], slews[-1]]


def pulse_step_check(bench, case, slews, load, folder, jobs=1):
    points = pulse_check_slews(slews)

    def measure(step):
        values, _ = measure_pulse(bench, case, points, folder / f"step{step:g}", resolution=CHECK_RESOLUTION,
                                  load=load, step=step)
        return values

    record = bisected_step_check(measure, f"{bench.cell_name} pulse {case.pin} at {load} fF", points, jobs)
    return dict(record, load=load)


def task_pulse(bench, jobs=1):
    (slews,) = grid(bench, "pulse")[:1]
    arcs = [arc for arc in pulse_arcs(bench.analysis) if arc["timing_type"] == "min_pulse_width"]
    items = [(arc, name, case_entry) for arc in arcs for minterm in arc["minterms"] for name in minterm["tables"]
             for case_entry in minterm["cases"] if case_entry["table"] == name]

    def measure_case(arc, name, case_entry):
        case = pulse_case(bench, arc["pin"], case_entry["state"])
        check = pulse_step_check(bench, case, slews, pulse_loads(bench)[0],
                                 bench.runs / "pulse" / f"{arc['pin']}_{name}_s{case_entry['state']}", jobs)

        def measure_load(load):
            folder = bench.runs / "pulse" / f"{arc['pin']}_{name}_s{case_entry['state']}_{load:g}fF"
            return measure_pulse(bench, case, slews, folder, jobs, load=load, step=check["step"])

        loads = pulse_loads(bench, case)
        return check, list(zip(loads, side_by_side(jobs, [lambda load=load: measure_load(load) for load in loads])))

    measured = dict(zip([id(case_entry) for _, _, case_entry in items],
                        side_by_side(jobs, [lambda item=item: measure_case(*item) for item in items])))
    timing = []
    spent = {}
    checks = []
    for arc in arcs:
        for minterm in arc["minterms"]:
            tables = {}
            for name in minterm["tables"]:
                found = []
                for case_entry in minterm["cases"]:
                    if case_entry["table"] != name:
                        continue
                    check, by_load = measured[id(case_entry)]
                    checks.append(dict(check, arc=f"{arc['pin']} min_pulse_width {name} state {case_entry['state']}"))
                    for load, (values, record) in by_load:
                        found.append([values])
                        spent[f"{arc['pin']} {name} state {case_entry['state']} {load:g} fF"] = record
                tables[name] = {"index_1": slews, "values": worst(found)[0]}
            timing.append({"pin": arc["pin"], "related_pin": arc["related_pin"],
                           "timing_type": "min_pulse_width",
                           "when": None if minterm["when"] == "1" else minterm["when"], "tables": tables})
    return {"timing": timing, "spent": spent, "step_checks": checks}


# Arcs

def pulse_moves(analysis, state, pin, values):
    """Apply a sequence of values to one pin; report whether the state or an output moved."""
    current = state.values
    moved = False
    for value in values:
        current = analysis.machine.transition(current, pin, value, analysis.direct)
        if any(current[o] != state.values[o] for o in analysis.outputs):
            moved = True
    if current[analysis.state_net] == switchlevel.X or any(current[n] == switchlevel.X for n in analysis.machine.gate_nets):
        raise switchlevel.SwitchLevelError(f"{analysis.cell.name}: a pulse on {pin} leaves X from {state.levels}")
    return moved or current[analysis.state_net] != state.values[analysis.state_net]


def pulse_arcs(analysis):
    """Minimum pulse width of the clock and of each asynchronous pin, from every state in which
    a pulse moves the stored value or an output while no other asynchronous pin acts."""
    if analysis.kind == "combinational":
        return []
    arcs = []
    levels = analysis.async_level
    for pin in [analysis.clock] + list(levels):
        pulses = {}
        for index, state in enumerate(analysis.states):
            if any(state.vector[p] == levels[p] for p in levels if p != pin):
                continue
            start = state.vector[pin]
            if pin in levels and start == levels[pin]:
                continue
            if pulse_moves(analysis, state, pin, [1 - start, start]):
                table = "rise_constraint" if start == 0 else "fall_constraint"
                side = {p: state.vector[p] for p in analysis.inputs if p != pin}
                entry = pulses.setdefault(tuple(sorted(side.items())), {"side": side, "tables": set(), "cases": []})
                entry["tables"].add(table)
                entry["cases"].append({"state": index, "table": table})
        if pulses:
            entries = [{"side": e["side"], "when": boolean.minterm_text(e["side"]),
                        "tables": sorted(e["tables"], reverse=True), "cases": e["cases"]}
                       for e in pulses.values()]
            tables = sorted({t for e in entries for t in e["tables"]}, reverse=True)
            arcs.append({"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width",
                         "tables": tables, "minterms": entries})
    return arcs
