"""Setup and hold tables: the flop rule or the latch rule, by the cell's storage."""

from rudas import boolean
from rudas.measure import flop, latch
from rudas.measure.common import MAX_STEP, RESOLUTION, grid, side_by_side, worst
from rudas.measure.steps import table_step_check


def constraint_case(bench, kind, pin, side, data_rises):
    """The stored state and pass rule of one setup or hold table: the latch's closing-edge rule
    or the flop's capture rule."""
    if bench.analysis.kind == "latch":
        return latch.constraint_case(bench, kind, pin, side, data_rises)
    return flop.constraint_case(bench, kind, pin, side, data_rises)


def measure_constraint_points(bench, case, pairs, folder, jobs=1, resolution=RESOLUTION, step=MAX_STEP,
                              brackets=None, shape=None, search=None):
    """Constraint values at a list of (data slew, clock slew) points, searched together by the rule
    of the case: the latch's closing edge or the flop's capture; brackets, one (low, high) a point,
    replaces the fresh starting bracket (an aged sample's)."""
    if isinstance(case, latch.LatchConstraintCase):
        return latch.measure_constraint_points(bench, case, pairs, folder, jobs, resolution, step, brackets, shape,
                                               search)
    return flop.measure_constraint_points(bench, case, pairs, folder, jobs, resolution, step, brackets, shape,
                                          search)


def measure_constraint(bench, case, data_slews, clock_slews, folder, jobs=1, resolution=RESOLUTION,
                       step=MAX_STEP, brackets=None, search=None):
    """Constraint value at every (data slew, clock slew) by a search on the offset, in row order."""
    pairs = [(data_slew, clock_slew) for data_slew in data_slews for clock_slew in clock_slews]
    values, record = measure_constraint_points(bench, case, pairs, folder, jobs, resolution, step, brackets,
                                               (len(data_slews), len(clock_slews)), search)
    table = [values[row * len(clock_slews):(row + 1) * len(clock_slews)] for row in range(len(data_slews))]
    return table, record


def constraint_step_check(bench, case, data_slews, clock_slews, folder, jobs=1):
    return table_step_check(measure_constraint, bench, case, data_slews, clock_slews, folder, jobs)


def task_constraint(bench, kind, jobs=1):
    data_slews, clock_slews = grid(bench, "constraint")
    arcs = [arc for arc in setup_hold_arcs(bench.analysis) if arc["timing_type"].startswith(kind + "_")]
    tables_of = [(arc, minterm, name, rises) for arc in arcs for minterm in arc["minterms"]
                 for name, rises in (("rise_constraint", True), ("fall_constraint", False))]

    def measure_table(arc, minterm, name, rises):
        case = constraint_case(bench, kind, arc["pin"], minterm["side"], rises)
        folder = bench.runs / kind / f"{arc['pin']}_{name}_{minterm['when']}"
        check = constraint_step_check(bench, case, data_slews, clock_slews, folder, jobs)
        values, record = measure_constraint(bench, case, data_slews, clock_slews, folder, jobs, step=check["step"])
        return check, values, record

    measured = dict(zip([(id(arc), id(minterm), name) for arc, minterm, name, _ in tables_of],
                        side_by_side(jobs, [lambda item=item: measure_table(*item) for item in tables_of])))
    timing = []
    spent = {}
    checks = []
    for arc in arcs:
        by_minterm = []
        for minterm in arc["minterms"]:
            tables = {}
            for name in ("rise_constraint", "fall_constraint"):
                check, values, record = measured[(id(arc), id(minterm), name)]
                tables[name] = values
                spent[f"{arc['pin']} {name} {minterm['when']}"] = record
                checks.append(dict(check, arc=f"{arc['related_pin']} -> {arc['pin']} {arc['timing_type']} {name}",
                                   when=minterm["when"]))
            by_minterm.append((minterm["when"], tables))
        timing += constraint_groups(arc, by_minterm, data_slews, clock_slews)
    return {"timing": timing, "spent": spent, "step_checks": checks}


def constraint_groups(arc, by_minterm, data_slews, clock_slews):
    """One group per minterm, and where the minterms are conditional a default holding the
    greatest of them, as the delay arcs are written."""
    def group(when, tables):
        return {"pin": arc["pin"], "related_pin": arc["related_pin"], "timing_type": arc["timing_type"],
                "when": when, "tables": {name: {"index_1": data_slews, "index_2": clock_slews, "values": values}
                                         for name, values in tables.items()}}

    if [when for when, _ in by_minterm] == ["1"]:
        return [group(None, by_minterm[0][1])]
    groups = [group(when, tables) for when, tables in by_minterm]
    names = by_minterm[0][1].keys()
    return groups + [group(None, {name: worst([tables[name] for _, tables in by_minterm]) for name in names})]


# Arcs

def capture_suffix(analysis):
    """rising or falling: the capturing edge of a flop, the closing edge of a latch."""
    edge = analysis.clock_active if analysis.kind == "ff" else 1 - analysis.clock_active
    return "rising" if edge else "falling"


def setup_hold_arcs(analysis):
    """Setup and hold of each data pin, with a minterm for each side state in which the pin
    decides the captured value."""
    if analysis.kind == "combinational":
        return []
    arcs = []
    suffix = capture_suffix(analysis)
    capture = analysis.next_state_table()
    for pin in analysis.data_pins:
        minterms = {}
        for key, value in capture.items():
            vector = dict(key)
            flipped = dict(vector, **{pin: 1 - vector[pin]})
            if capture[tuple(sorted(flipped.items()))] == value:
                continue
            side = {p: vector[p] for p in analysis.inputs if p not in (pin, analysis.clock)}
            minterms.setdefault(tuple(sorted(side.items())), side)
        if minterms:
            entries = [{"side": side, "when": boolean.minterm_text(side)} for side in minterms.values()]
            for kind in ("setup", "hold"):
                arcs.append({"pin": pin, "related_pin": analysis.clock, "timing_type": f"{kind}_{suffix}",
                             "tables": ["rise_constraint", "fall_constraint"], "minterms": entries})
    return arcs
