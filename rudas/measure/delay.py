"""Delay and output transition tables."""

from rudas import boolean, switchlevel
from rudas.measure.common import (FALLBACK_STEPS, FINE_STEP, FIRST_EDGE, MAX_STEP, STEPS, STEP_TOLERANCE,
                                  TRANSIENTS_PER_DECK, CharacteriseError, chunks, grid, settle, side_by_side,
                                  worst)
from rudas.measure.probe import UnsettledError, edge_figures
from rudas.measure.steps import once_a_step, step_difference, stepped
from rudas.measure.waves import Transient, constant, edge


SETTLE_TRIES = 3


def delay_cases(bench):
    """(arc, output edge, minterm, case) for every delay arc record."""
    for arc in delay_arcs(bench.analysis):
        for minterm in arc["minterms"]:
            for case in minterm["cases"]:
                yield arc, case["output_edge"], minterm, case


def delay_transient(bench, state, pin, slew, load, label, stretch=1):
    ramp = bench.ramp(slew)
    t50 = FIRST_EDGE + ramp / 2
    waves = {p: constant(bench.vdd * state.vector[p]) for p in bench.inputs}
    waves[pin] = edge(state.vector[pin] == 0, t50, ramp, bench.vdd)
    return Transient(waves, load, FIRST_EDGE + ramp + stretch * settle(load), label=label), t50


def measure_delay(bench, case, slews, loads, folder, jobs=1, step=MAX_STEP):
    """Delay and transition of one case over the grid: ([[delay]], [[transition]]) in ps."""
    points = [(slew, load) for slew in slews for load in loads]
    figures = measure_points(bench, case, points, folder, jobs, step)
    delays = [[figures[i * len(loads) + j][0] for j in range(len(loads))] for i in range(len(slews))]
    transitions = [[figures[i * len(loads) + j][1] for j in range(len(loads))] for i in range(len(slews))]
    return delays, transitions


def measure_points(bench, case, points, folder, jobs=1, step=MAX_STEP):
    """(delay, transition) in ps of one case at each (slew, load) point."""
    state = bench.analysis.states[case["state"]]
    pin = case["pin"]
    out = case_output(bench, case)
    expected = bench.after(state, [(pin, 1 - state.vector[pin])])[out]
    figures = [None] * len(points)
    waiting = list(range(len(points)))

    # a weak output at a heavy load (NAND2xp5 at 23 fF) is run again with twice and then four
    # times the settling time; the points that settle keep their first run
    for attempt in range(SETTLE_TRIES):
        stretch = 2 ** attempt
        where = folder if attempt == 0 else folder / f"settle{stretch}"
        made = {k: delay_transient(bench, state, pin, *points[k], f"{points[k][0]},{points[k][1]}", stretch)
                for k in waiting}
        groups = [(state, [made[k][0] for k in chunk], where / f"part{number}",
                   f"delay {pin} to {out} {case['output_edge']} part {number}", step)
                  for number, chunk in enumerate(chunks(waiting, TRANSIENTS_PER_DECK))]
        results = [r for part in bench.simulate_many(jobs, groups) for r in part]
        bench.progress(f"delay {pin} to {out} {case['output_edge']} from state {case['state']}")
        unsettled = []
        for k, result in zip(waiting, results):
            slew, load = points[k]
            try:
                figures[k] = edge_figures(bench, result, out, expected, made[k][1],
                                          f"{bench.cell_name} {pin}->{out} at {slew} ps, {load} fF")
            except UnsettledError as error:
                unsettled.append((k, error))
        waiting = [k for k, _ in unsettled]
        if not waiting:
            return figures
    raise unsettled[0][1]


def case_output(bench, case):
    return case.get("output") or bench.outputs[0]


def step_points(slews, loads):
    """The points a delay arc's step check runs: every point of its table, in the order that
    measure_delay runs them, so that the run at the chosen step is the first table itself."""
    return [(slew, load) for slew in slews for load in loads]


def step_check(bench, case, points, folder, jobs=1):
    """The step an arc's decks use, from its check points run at 5, 2 and 1 ps, and at 0.5 and
    0.25 ps if need be. A step is taken only where it holds at every point."""
    measure = once_a_step(stepped(jobs, lambda step: measure_points(bench, case, points, folder / f"step{step:g}",
                                                                   step=step)))
    fine = measure(FINE_STEP)
    record = {"points": [list(point) for point in points], "figures_1ps": fine}
    for step in STEPS:
        figures = measure(step)
        difference, point = step_difference(figures, fine, points)
        record[f"figures_{step:g}ps"] = figures
        record[f"worst_{step:g}ps"] = [difference, list(point)]
        if difference <= STEP_TOLERANCE:
            record["step"] = step
            return record
    for step, finer in FALLBACK_STEPS:
        difference, point = step_difference(measure(step), measure(finer), points)
        record[f"figures_{finer:g}ps"] = measure(finer)
        record[f"worst_{finer:g}ps"] = [difference, list(point)]
        if difference <= STEP_TOLERANCE:
            record["step"] = step
            return record
    raise CharacteriseError(f"{bench.cell_name}: no step within {STEP_TOLERANCE} ps of the next finer run "
                            f"at every check point: {record}")


def task_delay(bench, jobs=1):
    slews, loads = grid(bench, "delay")
    folder = bench.runs / "delay"

    def measure_arc(arc):
        first_case = dict(arc["minterms"][0]["cases"][0], output=arc["pin"])
        check = step_check(bench, first_case, step_points(slews, loads),
                           folder / f"step_{arc['related_pin']}_{arc['pin']}_{arc['timing_type']}", jobs)
        cases = [(minterm["when"], case) for minterm in arc["minterms"] for case in minterm["cases"]]

        def measure_case(case):
            return measure_delay(bench, dict(case, output=arc["pin"]), slews, loads, folder / case_name(arc, case),
                                 jobs, check["step"])

        found = side_by_side(jobs, [lambda case=case: measure_case(case) for _, case in cases])
        return check, list(zip(cases, found))

    timing = []
    checks = []
    every_of = {}
    by_case = {}
    arcs = [arc for arc in delay_arcs(bench.analysis) if "default_of" not in arc]
    for arc, (check, measured) in zip(arcs, side_by_side(jobs, [lambda arc=arc: measure_arc(arc) for arc in arcs])):
        checks.append(dict(check, arc=arc_label(arc)))
        every = every_of.setdefault((arc["pin"], arc["related_pin"], arc["timing_type"]), {})
        groups = []
        for minterm in arc["minterms"]:
            tables = {}
            for (when, case), (delays, transitions) in measured:
                if when != minterm["when"]:
                    continue
                by_case[f"{arc_label(arc)}|{case_name(arc, case)}"] = {f"cell_{case['output_edge']}": delays,
                                                 f"{case['output_edge']}_transition": transitions}
                for table, values in ((f"cell_{case['output_edge']}", delays),
                                      (f"{case['output_edge']}_transition", transitions)):
                    tables.setdefault(table, []).append(values)
                    every.setdefault(table, []).append(values)
            groups.append((minterm["when"], minterm.get("timing_sense"), tables))

        # one arc per sensitising minterm, and the default arc holding the worst of them
        if len(groups) > 1 or groups[0][0] != "1":
            for when, sense, tables in groups:
                timing.append(delay_group(arc, when, tables, slews, loads, sense))
        if arc.get("default", True):
            timing.append(delay_group(arc, None, every, slews, loads))
    timing += [composed_default(arc, every_of, slews, loads)
               for arc in delay_arcs(bench.analysis) if "default_of" in arc]
    return {"timing": timing, "cases": by_case, "step_checks": checks, "max_capacitance": loads[-1]}


def arc_label(arc):
    return f"{arc['related_pin']} -> {arc['pin']} {arc['timing_type']}"


def case_name(arc, case):
    """The run folder and figure name of one delay case."""
    return f"{arc['related_pin']}_{case['edge']}_{arc['pin']}_{case['output_edge']}_s{case['state']}"


def composed_default(arc, every_of, slews, loads):
    """A default arc whose edges were measured as one-edge arcs: the worst of their groups."""
    every = {}
    for timing_type in arc["default_of"]:
        found = every_of.get((arc["pin"], arc["related_pin"], timing_type))
        if not found:
            raise CharacteriseError(f"{arc['related_pin']} -> {arc['pin']}: no measured {timing_type} arc "
                                    "for the default arc")
        for table, values in found.items():
            every.setdefault(table, []).extend(values)
    missing = [name for name in arc["tables"] if name not in every]
    if missing:
        raise CharacteriseError(f"{arc['related_pin']} -> {arc['pin']} default arc: no {', '.join(missing)} measured")
    return delay_group(arc, None, every, slews, loads)


def delay_group(arc, when, tables, slews, loads, sense=None):
    written = {}
    for name in arc["tables"]:
        if name in tables:
            written[name] = {"index_1": slews, "index_2": loads, "values": worst(tables[name])}
    return {"pin": arc["pin"], "related_pin": arc["related_pin"], "timing_type": arc["timing_type"],
            "timing_sense": sense or arc["timing_sense"], "when": when, "tables": written}


# Arcs

def output_edge(before, after):
    return "rise" if after > before else "fall"


def delay_records(analysis):
    """Every single input change that moves an output, with its side inputs and state."""
    records = []
    for index, state in enumerate(analysis.states):
        for pin in analysis.inputs:
            new = 1 - state.vector[pin]
            after = analysis.transition(state, pin, new)
            for output in analysis.outputs:
                before_value, after_value = state.values[output], after[output]
                if after_value == switchlevel.X:
                    raise switchlevel.SwitchLevelError(
                        f"{analysis.cell.name}: {output} goes to X when {pin} changes from {state.vector}")
                if after_value != before_value:
                    records.append({"state": index, "output": output, "pin": pin,
                                    "edge": "rise" if new else "fall",
                                    "output_edge": output_edge(before_value, after_value)})
    return records


def delay_type(analysis, record):
    pin = record["pin"]
    if pin == analysis.clock and not (analysis.kind == "latch" and record["output"] == analysis.gated_output):
        active = analysis.clock_active
        if (record["edge"] == "rise") != bool(active):
            raise switchlevel.SwitchLevelError(f"{analysis.cell.name}: {record['output']} moves on the inactive {pin} edge")
        return "rising_edge" if active else "falling_edge"
    if pin in analysis.async_level:
        return "preset" if record["output_edge"] == "rise" else "clear"
    return "combinational"


def unateness(records):
    """The timing_sense of input-to-output edge records."""
    same = {record["edge"] == record["output_edge"] for record in records}
    return "positive_unate" if same == {True} else "negative_unate" if same == {False} else "non_unate"


def delay_arcs(analysis):
    groups = {}
    for record in delay_records(analysis):
        kind = delay_type(analysis, record)
        state = analysis.states[record["state"]]
        drop = {record["pin"]}
        if kind in ("rising_edge", "falling_edge"):
            drop |= set(analysis.data_pins)
        side = {p: state.vector[p] for p in analysis.inputs if p not in drop}
        key = (record["output"], record["pin"], kind)
        group = groups.setdefault(key, {"records": [], "minterms": {}})
        group["records"].append(record)
        entry = group["minterms"].setdefault(tuple(sorted(side.items())), {"side": side, "cases": []})
        entry["cases"].append(record)

    # a combinational arc's conditional groups carry their own sense (XOR2xp5 A to Y is
    # positive under !B and negative under B); an edge arc's keep the arc's
    arcs = []
    for (output, pin, kind), group in groups.items():
        sense = unateness(group["records"])
        minterms = []
        for entry in group["minterms"].values():
            edges = sorted({c["output_edge"] for c in entry["cases"]})
            minterms.append({"side": entry["side"], "when": boolean.minterm_text(entry["side"]),
                             "output_edges": edges, "cases": entry["cases"],
                             "timing_sense": unateness(entry["cases"]) if kind == "combinational" else sense})
        if kind == "combinational" and any(len(m["output_edges"]) == 1 for m in minterms):
            arcs += one_edge_arcs(output, pin, sense, minterms)
            continue
        entry = arc_entry(output, pin, kind, sense, minterms)
        senses = {minterm["timing_sense"] for minterm in minterms}
        if kind == "combinational" and len(senses) > 1 and "non_unate" not in senses:
            # each state passes one sense (XOR2xp5): a non_unate default would pair each input
            # edge with both output edges, the worst of the two senses, which no state allows;
            # OpenSTA takes it beside the conditional groups, and it put 31.2 ps on a counter
            # stage that ngspice ran in 16.1 (reports/paths_tt.md). The kit writes none either.
            entry["default"] = False
        arcs.append(entry)
    return arcs


def one_edge_arcs(output, pin, sense, minterms):
    """Where some side state passes only one output edge, each edge is an arc of its own
    with one conditional group per minterm that passes it, and the default `combinational`
    arc holds the worst of both, taken from those groups (ICGx1 CLK to GCLK)."""
    arcs = []
    for direction in ("rise", "fall"):
        if any(direction in m["output_edges"] for m in minterms):
            arcs.append(dict(arc_entry(output, pin, f"combinational_{direction}", sense, minterms, direction),
                             default=False))
    default = {"side": {}, "when": boolean.minterm_text({}), "output_edges": ["fall", "rise"], "cases": []}
    arcs.append({"pin": output, "related_pin": pin, "timing_type": "combinational", "timing_sense": sense,
                 "tables": ["cell_rise", "rise_transition", "cell_fall", "fall_transition"],
                 "minterms": [default], "default_of": [arc["timing_type"] for arc in arcs]})
    return arcs


def arc_entry(output, pin, kind, sense, minterms, only_edge=None):
    chosen = []
    for minterm in minterms:
        if only_edge and only_edge not in minterm["output_edges"]:
            continue
        cases = [c for c in minterm["cases"] if not only_edge or c["output_edge"] == only_edge]
        chosen.append(dict(minterm, cases=cases,
                           output_edges=sorted({c["output_edge"] for c in cases})))
    tables = []
    edges = {direction for m in chosen for direction in m["output_edges"]}
    for direction in ("rise", "fall"):
        if direction in edges:
            tables += [f"cell_{direction}", f"{direction}_transition"]
    return {"pin": output, "related_pin": pin, "timing_type": kind, "timing_sense": sense,
            "tables": tables, "minterms": chosen}
