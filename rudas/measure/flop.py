"""Setup and hold of an edge-triggered flop or clock gate."""

from dataclasses import dataclass

from rudas.measure.common import (MAX_STEP, RESOLUTION, CharacteriseError, NotBuiltError, constraint_load,
                                  search_method, states_at)
from rudas.measure.probe import (constraint_transient, edge_figures, glitch_margin, output_holds, push_out_margin,
                                 relaxed_offset, run_chunks, search_points)


@dataclass
class ConstraintCase:
    kind: str                    # setup or hold
    pin: str
    clock: str
    state: object
    data_rises: bool
    expected: int
    initial: int
    output: str
    active: int
    holds: bool = False          # the correct capture leaves the output where it is


def constraint_case(bench, kind, pin, side, data_rises):
    """A stored state from which the capture decides the output, for one data edge."""
    analysis = bench.analysis
    clock = analysis.clock
    active = analysis.clock_active
    if kind not in ("setup", "hold"):
        raise CharacteriseError(f"{kind} is measured by release_case, on the release edge only")
    if analysis.kind != "ff":
        raise NotBuiltError(f"{bench.cell_name}: {kind} of a {analysis.kind} is not built yet")
    before = 0 if data_rises else 1
    out = bench.outputs[0]
    for state in states_at(analysis, {clock: 1 - active, pin: before}, side):
        if kind == "setup":
            moves = [(pin, 1 - before), (clock, active)]
        else:
            moves = [(clock, active), (pin, 1 - before)]
        expected = bench.after(state, moves)[out]
        if expected != state.values[out]:
            return ConstraintCase(kind, pin, clock, state, data_rises, expected, state.values[out], out, active)
    return held_case(bench, kind, pin, side, data_rises)


def held_case(bench, kind, pin, side, data_rises):
    """A stored state in which the correct capture holds the output while the other order of
    the data and the capturing or closing clock edge moves it (ICGx1's ENA falling before CLK
    rises: GCLK stays low)."""
    analysis = bench.analysis
    clock = analysis.clock
    active = analysis.clock_active if analysis.kind == "ff" else 1 - analysis.clock_active
    before = 0 if data_rises else 1
    out = bench.outputs[0]
    data, edge = (pin, 1 - before), (clock, active)
    correct, other = ([data, edge], [edge, data]) if kind == "setup" else ([edge, data], [data, edge])
    for state in states_at(analysis, {clock: 1 - active, pin: before}, side):
        held = state.values[out]
        if all(bench.after(state, correct[:k])[out] == held for k in (1, 2)) and \
                any(bench.after(state, other[:k])[out] != held for k in (1, 2)):
            return ConstraintCase(kind, pin, clock, state, data_rises, held, held, out, active, holds=True)
    raise NotBuiltError(f"{bench.cell_name}: no state in which {kind} of {pin} "
                        f"{'rising' if data_rises else 'falling'} decides {out}")


def measure_constraint_points(bench, case, pairs, folder, jobs=1, resolution=RESOLUTION, step=MAX_STEP,
                              brackets=None, shape=None, search=None):
    """Constraint values at a list of (data slew, clock slew) points, searched together on the
    push-out of the output or, where the capture holds it, its glitch."""
    load = constraint_load(bench)
    where = f"{bench.cell_name} {case.kind} {case.pin} {'rise' if case.data_rises else 'fall'}"

    # relaxed delays
    made = [constraint_transient(bench, case, data_slew, clock_slew,
                                 relaxed_offset(bench, data_slew, clock_slew), load)
            for data_slew, clock_slew in pairs]
    results = run_chunks(bench, case.state, [m[0] for m in made], folder / "relaxed", f"{where} relaxed", jobs,
                         step)
    references = []
    for (transient, clock_at), result in zip(made, results):
        if case.holds:
            if not output_holds(bench, result, case.output, case.expected):
                raise CharacteriseError(f"{where} relaxed: {case.output} leaves its {case.expected} rail "
                                        f"(between {result.extremes[case.output][0]:.3f} and "
                                        f"{result.extremes[case.output][1]:.3f} V)")
            references.append(None)
            continue
        delay, _ = edge_figures(bench, result, case.output, case.expected, clock_at, f"{where} relaxed")
        references.append(delay)

    rounds = [0]

    def probe(asked):
        rounds[0] += 1
        built = [constraint_transient(bench, case, *pairs[k], value, load) for k, value in asked]
        found = run_chunks(bench, case.state, [b[0] for b in built], folder / f"round{rounds[0]}",
                           f"{where} round {rounds[0]}", jobs, step)
        if case.holds:
            return [glitch_margin(bench, r, case.output, case.expected) for r in found]
        return [push_out_margin(bench, r, case.output, case.expected, b[1], references[k])
                for (k, _), b, r in zip(asked, built, found)]

    relaxed = [relaxed_offset(bench, data_slew, clock_slew) for data_slew, clock_slew in pairs]
    values, probes = search_points(probe, relaxed, pairs, resolution, where, brackets, shape, search)
    return values, {"rounds": rounds[0], "probes": sum(probes), "point_probes": probes, "points": [list(pair) for pair in pairs], "relaxed_delay": references,
                    "search": search_method(search)}
