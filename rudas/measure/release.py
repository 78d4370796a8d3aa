"""Recovery, removal and non-sequential setup and hold of the asynchronous pins."""

import itertools
from dataclasses import dataclass

from rudas import boolean, switchlevel
from rudas.measure.common import (FIRST_EDGE, MAX_STEP, RESOLUTION, CharacteriseError, NotBuiltError,
                                  constraint_load, grid, search_method, settle, side_by_side, states_at, transpose,
                                  worst)
from rudas.measure.constraint import capture_suffix, constraint_groups
from rudas.measure.probe import (edge_figures, glitch_margin, holds, push_out_margin, relaxed_offset, run_chunks,
                                 search_points)
from rudas.measure.steps import table_step_check
from rudas.measure.waves import Transient, constant, edge

RELEASE_KINDS = {"recovery": ("recovery",), "removal": ("removal",), "non_seq": ("non_seq_setup", "non_seq_hold")}
# A release is searched from the write cycle's voltages held through the operating point and from the
# stored state's own operating point (the asynchronous pin held long enough for its floating stack
# nets to settle at their DC voltages); the table keeps the greater, the worse for every release
# constraint.
RELEASE_STARTS = ("held", "settled")


@dataclass
class ReleaseCase:
    kind: str                    # recovery, removal, non_seq_setup or non_seq_hold
    pin: str                     # the asynchronous pin whose release is constrained
    related: str                 # the clock, or the other asynchronous pin
    state: object
    pin_rises: bool
    related_rises: bool
    pin_first: bool              # the order of the two edges in a passing probe
    output: str
    initial: int
    expected: int
    moving: str = None           # "pin" or "related": the edge that moves the output; None where it holds


def release_case(bench, kind, pin, state):
    """The two edges of a release constraint from one stored state, and what a pass looks like."""
    analysis = bench.analysis
    levels = analysis.async_level
    if pin not in levels:
        raise CharacteriseError(f"{bench.cell_name}: {pin} is not an asynchronous pin")
    if kind in ("recovery", "removal"):
        related = analysis.clock
        related_rises = analysis.clock_active == 1
        pin_first = kind == "recovery"
        if state.vector[related] == analysis.clock_active:
            raise CharacteriseError(f"{bench.cell_name}: {kind} of {pin} from {state.levels} starts with "
                                    f"{related} already active")
    elif kind in ("non_seq_setup", "non_seq_hold"):
        others = [p for p in levels if p != pin]
        if len(others) != 1:
            raise NotBuiltError(f"{bench.cell_name}: non-sequential constraints among {len(levels)} "
                                "asynchronous pins are not built yet")
        related = others[0]
        related_rises = levels[related] == 0
        pin_first = kind == "non_seq_setup"
        if state.vector[related] != levels[related]:
            raise CharacteriseError(f"{bench.cell_name}: {kind} of {pin} from {state.levels} with {related} "
                                    "released")
    else:
        raise CharacteriseError(f"unknown release constraint {kind}")
    if state.vector[pin] != levels[pin]:
        raise CharacteriseError(f"{bench.cell_name}: {kind} of {pin} from {state.levels} with {pin} released")

    out = bench.outputs[0]
    edges = {"pin": (pin, 1 - levels[pin]), "related": (related, int(related_rises))}
    order = ["pin", "related"] if pin_first else ["related", "pin"]
    values = [state.values[out]]
    for name in order:
        values.append(bench.after(state, [edges[k] for k in order[:order.index(name) + 1]])[out])
    moves = [name for name, before, after in zip(order, values, values[1:]) if before != after]
    if len(moves) > 1:
        raise NotBuiltError(f"{bench.cell_name}: {kind} of {pin} from {state.levels} moves {out} on both "
                            "edges; a pass rule for a pulse on the output is not built yet")
    reversed_end = bench.after(state, [edges[k] for k in order[::-1]])[out]
    if reversed_end == values[-1]:
        raise CharacteriseError(f"{bench.cell_name}: {kind} of {pin} from {state.levels}: {out} ends at "
                                f"{values[-1]} in either order, so no probe can fail")
    return ReleaseCase(kind, pin, related, state, levels[pin] == 0, related_rises, pin_first, out,
                       values[0], values[-1], moves[0] if moves else None)


def release_states(bench, kind, arc, minterm):
    """The stored states a minterm of a release constraint is measured from."""
    if kind.startswith("non_seq"):
        return [bench.analysis.states[case["state"]] for case in minterm["cases"]]
    analysis = bench.analysis
    found = states_at(analysis, {arc["pin"]: analysis.async_level[arc["pin"]],
                                 analysis.clock: 1 - analysis.clock_active}, minterm["side"])
    if not found:
        raise CharacteriseError(f"{bench.cell_name}: no stored state for {kind} of {arc['pin']} "
                                f"under {minterm['when']}")
    return found


def release_transient(bench, case, pin_slew, related_slew, offset, load, start="held"):
    """The two edges offset apart in the order of the case; the window covers both and the settling;
    start is the deck's (waves.Transient)."""
    pin_ramp = bench.ramp(pin_slew)
    related_ramp = bench.ramp(related_slew)
    pin_at, related_at = (0.0, offset) if case.pin_first else (offset, 0.0)
    shift = FIRST_EDGE + max(pin_ramp / 2 - pin_at, related_ramp / 2 - related_at)
    pin_at += shift
    related_at += shift
    waves = {p: constant(bench.vdd * case.state.vector[p]) for p in bench.inputs}
    waves[case.pin] = edge(case.pin_rises, pin_at, pin_ramp, bench.vdd)
    waves[case.related] = edge(case.related_rises, related_at, related_ramp, bench.vdd)
    stop = max(pin_at + pin_ramp / 2, related_at + related_ramp / 2) + settle(load)
    first = min(pin_at - pin_ramp / 2, related_at - related_ramp / 2)
    return (Transient(waves, load, stop, window=(first, stop - 1.0), start=start),
            {"pin": pin_at, "related": related_at})


def release_margin(bench, case, result, times, reference):
    """Recovery's push-out or removal's glitch, as the case's rule has it."""
    if case.moving is None:
        return glitch_margin(bench, result, case.output, case.expected)
    return push_out_margin(bench, result, case.output, case.expected, times[case.moving], reference)


def measure_release(bench, case, pin_slews, related_slews, folder, jobs=1, resolution=RESOLUTION, step=MAX_STEP,
                    brackets=None, search=None):
    """Release constraint at every (pin slew, related slew), in row order."""
    pairs = [(pin_slew, related_slew) for pin_slew in pin_slews for related_slew in related_slews]
    values, record = measure_release_points(bench, case, pairs, folder, jobs, resolution, step, brackets,
                                            (len(pin_slews), len(related_slews)), search)
    return [values[row * len(related_slews):(row + 1) * len(related_slews)] for row in range(len(pin_slews))], record


def measure_release_points(bench, case, pairs, folder, jobs=1, resolution=RESOLUTION, step=MAX_STEP, brackets=None,
                           shape=None, search=None):
    """Release constraint at a list of (pin slew, related slew) points, searched together from each
    of RELEASE_STARTS, the greater of the two at each point; brackets, one (low, high) a point,
    replaces the fresh starting bracket (an aged sample's)."""
    searches = side_by_side(min(jobs, len(RELEASE_STARTS)), [
        lambda start=start: _release_search(bench, case, pairs, folder / start, jobs, resolution, step, brackets,
                                            shape, search, start)
        for start in RELEASE_STARTS])
    found = dict(zip(RELEASE_STARTS, searches))
    values = [max(found[start][0][k] for start in RELEASE_STARTS) for k in range(len(pairs))]
    records = {start: record for start, (_, record) in found.items()}
    return values, {"rounds": sum(record["rounds"] for record in records.values()),
                    "probes": sum(record["probes"] for record in records.values()),
                    "point_probes": [sum(record["point_probes"][k] for record in records.values())
                                     for k in range(len(pairs))],
                    "points": [list(pair) for pair in pairs], "search": search_method(search),
                    "starts": {start: dict(record, values=found[start][0]) for start, record in records.items()}}


def _release_search(bench, case, pairs, folder, jobs, resolution, step, brackets, shape, search, start):
    """The release constraint at each point from one start."""
    load = constraint_load(bench)
    where = f"{bench.cell_name} {case.kind} {case.pin} to {case.related} from {case.state.levels} ({start} start)"

    # relaxed probes
    made = [release_transient(bench, case, pin_slew, related_slew, relaxed_offset(bench, pin_slew, related_slew),
                              load, start) for pin_slew, related_slew in pairs]
    results = run_chunks(bench, case.state, [m[0] for m in made], folder / "relaxed", f"{where} relaxed", jobs,
                         step)
    references = []
    for (_, times), result, (pin_slew, related_slew) in zip(made, results, pairs):
        if case.moving is None:
            if not holds(bench, result, case.output, case.expected):
                lowest, highest = result.extremes[case.output]
                raise CharacteriseError(f"{where} relaxed at {pin_slew}, {related_slew}: {case.output} "
                                        f"leaves its {case.expected} rail ({lowest:.3f} to {highest:.3f} V)")
            references.append(None)
        else:
            delay, _ = edge_figures(bench, result, case.output, case.expected, times[case.moving],
                                    f"{where} relaxed")
            references.append(delay)

    rounds = [0]

    def probe(asked):
        rounds[0] += 1
        built = [release_transient(bench, case, *pairs[k], value, load, start) for k, value in asked]
        found = run_chunks(bench, case.state, [b[0] for b in built], folder / f"round{rounds[0]}",
                           f"{where} round {rounds[0]}", jobs, step)
        return [release_margin(bench, case, r, b[1], references[k]) for (k, _), b, r in zip(asked, built, found)]

    relaxed = [relaxed_offset(bench, pin_slew, related_slew) for pin_slew, related_slew in pairs]
    values, probes = search_points(probe, relaxed, pairs, resolution, where, brackets, shape, search)
    return values, {"rounds": rounds[0], "probes": sum(probes), "point_probes": probes, "relaxed_delay": references}


def release_step_check(bench, case, pin_slews, related_slews, folder, jobs=1):
    return table_step_check(measure_release, bench, case, pin_slews, related_slews, folder, jobs)


def release_experiment(case):
    """What a probe of the case runs and judges: the state, the pins in the order they are released
    with their edges, and the pin whose edge moves the output, or None where it holds."""
    edges = [(case.pin, case.pin_rises), (case.related, case.related_rises)]
    moving = {"pin": case.pin, "related": case.related, None: None}[case.moving]
    return (id(case.state), tuple(edges if case.pin_first else edges[::-1]), case.expected, moving)


def task_release(bench, task, jobs=1):
    """Recovery, removal or non-sequential tables; an empty list on a cell without such arcs."""
    pin_slews, related_slews = grid(bench, "constraint")
    kinds = RELEASE_KINDS[task]
    arcs = [arc for arc in recovery_removal_arcs(bench.analysis) + non_sequential_arcs(bench.analysis)
            if any(arc["timing_type"].startswith(kind + "_") for kind in kinds)]
    items = []
    for arc in arcs:
        kind = next(kind for kind in kinds if arc["timing_type"].startswith(kind + "_"))
        (name,) = arc["tables"]
        for minterm in arc["minterms"]:
            for state in release_states(bench, kind, arc, minterm):
                case = release_case(bench, kind, arc["pin"], state)
                if name != ("rise_constraint" if case.pin_rises else "fall_constraint"):
                    raise CharacteriseError(f"{bench.cell_name}: {arc['timing_type']} of {arc['pin']} has a "
                                            f"{name} but the release edge is the other one")
                items.append((arc, minterm, case))

    def measure_item(arc, minterm, case):
        index = bench.analysis.states.index(case.state)
        folder = bench.runs / task / f"{arc['timing_type']}_{arc['pin']}_{arc['related_pin']}_s{index}"
        check = release_step_check(bench, case, pin_slews, related_slews, folder, jobs)
        values, record = measure_release(bench, case, pin_slews, related_slews, folder, jobs, step=check["step"])
        return check, values, record

    # The non-sequential setup of one pin and the hold of the other against it release the same
    # two pins in the same order from the same state, under the same rule, so on a square grid
    # one table is the other transposed and is measured once.
    first_of = {}
    if pin_slews == related_slews:
        for position, (_, _, case) in enumerate(items):
            first_of.setdefault(release_experiment(case), position)
    once = [position for position, (_, _, case) in enumerate(items)
            if first_of.get(release_experiment(case), position) == position]
    found = dict(zip(once, side_by_side(jobs, [lambda item=items[position]: measure_item(*item) for position in once])))
    measured = []
    for position, (_, _, case) in enumerate(items):
        if position in found:
            measured.append(found[position])
            continue
        check, values, record = found[first_of[release_experiment(case)]]
        measured.append((dict(check, transposed=True), transpose(values), {"transposed": True}))

    timing = []
    spent = {}
    checks = []
    for arc in arcs:
        (name,) = arc["tables"]
        by_minterm = []
        for minterm in arc["minterms"]:
            found = []
            for (item_arc, item_minterm, case), (check, values, record) in zip(items, measured):
                if item_arc is not arc or item_minterm is not minterm:
                    continue
                index = bench.analysis.states.index(case.state)
                label = f"{arc['related_pin']} -> {arc['pin']} {arc['timing_type']} {name} state {index}"
                checks.append(dict(check, arc=label))
                spent[label] = record
                found.append(values)
            by_minterm.append((minterm["when"], {name: worst(found)}))
        timing += constraint_groups(arc, by_minterm, pin_slews, related_slews)
    return {"timing": timing, "spent": spent, "step_checks": checks}


# Arcs

def recovery_removal_arcs(analysis):
    """Recovery and removal of each asynchronous pin against the capturing edge, with a minterm
    for each side state whose captured value differs from the one the pin forces."""
    if analysis.kind == "combinational":
        return []
    arcs = []
    suffix = capture_suffix(analysis)
    capture = analysis.next_state_table()
    for pin, level in analysis.async_level.items():
        forced = analysis.forced_values(pin)
        minterms = {}
        for key, value in capture.items():
            if value in forced:
                continue
            vector = dict(key)
            side = {p: vector[p] for p in analysis.inputs if p not in (pin, analysis.clock)}
            minterms.setdefault(tuple(sorted(side.items())), side)
        if minterms:
            table = "rise_constraint" if level == 0 else "fall_constraint"
            entries = [{"side": side, "when": boolean.minterm_text(side)} for side in minterms.values()]
            for kind in ("recovery", "removal"):
                arcs.append({"pin": pin, "related_pin": analysis.clock, "timing_type": f"{kind}_{suffix}",
                             "tables": [table], "minterms": entries})
    return arcs


def release_race(analysis, state, pin, related):
    """Storage and output nets that end differently when pin is released before related
    rather than after it, from a state where both act: (net, value if pin first, value if
    related first) for each, or an empty set when the order does not matter."""
    nets = sorted({net for loop in analysis.loops for net in loop} | set(analysis.outputs))
    ends = []
    for order in ((pin, related), (related, pin)):
        values = state.values
        for name in order:
            values = analysis.machine.transition(values, name, 1 - analysis.async_level[name], analysis.direct)
        if any(values[net] == switchlevel.X for net in nets):
            raise switchlevel.SwitchLevelError(f"{analysis.cell.name}: releasing {' then '.join(order)} from "
                                   f"{state.levels} leaves X")
        ends.append(values)
    return frozenset((net, ends[0][net], ends[1][net]) for net in nets if ends[0][net] != ends[1][net])


def non_sequential_arcs(analysis):
    """Setup and hold between the releases of two asynchronous pins, where the order of the
    releases decides the stored value. The when keeps only the side pins that change which
    nets the order decides, and how."""
    arcs = []
    for pin, related in itertools.permutations(analysis.async_level, 2):
        others = [p for p in analysis.async_level if p not in (pin, related)]
        side_pins = [p for p in analysis.inputs if p not in (pin, related) and p not in others]
        races = {}
        for index, state in enumerate(analysis.states):
            vector = state.vector
            if vector[pin] != analysis.async_level[pin] or vector[related] != analysis.async_level[related]:
                continue
            if any(vector[p] == analysis.async_level[p] for p in others):
                continue
            key = tuple(vector[p] for p in side_pins)
            race = release_race(analysis, state, pin, related)
            if races.setdefault(key, (race, []))[0] != race:
                raise switchlevel.SwitchLevelError(f"{analysis.cell.name}: the {pin}/{related} release order decides "
                                       f"different nets in stored states of {switchlevel.pin_levels(dict(zip(side_pins, key)))}")
            races[key][1].append(index)
        if not any(race for race, _ in races.values()):
            continue

        # drop side pins that never change the race
        kept = list(side_pins)
        for name in side_pins:
            trial = [p for p in kept if p != name]
            projected = {}
            if all(projected.setdefault(tuple(key[side_pins.index(p)] for p in trial), race) == race
                   for key, (race, _) in races.items()):
                kept = trial

        minterms = {}
        for key, (race, states) in sorted(races.items()):
            if not race:
                continue
            side = {p: key[side_pins.index(p)] for p in kept}
            entry = minterms.setdefault(tuple(sorted(side.items())),
                                        {"side": side, "when": boolean.minterm_text(side), "cases": []})
            entry["cases"] += [{"state": index} for index in states]
        suffix = "rising" if analysis.async_level[related] == 0 else "falling"
        table = "rise_constraint" if analysis.async_level[pin] == 0 else "fall_constraint"
        for kind in ("non_seq_setup", "non_seq_hold"):
            arcs.append({"pin": pin, "related_pin": related, "timing_type": f"{kind}_{suffix}",
                         "tables": [table], "minterms": list(minterms.values())})
    return arcs
