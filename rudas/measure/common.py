"""Units, limits and helpers shared by every measurement family."""

import tomllib
from concurrent.futures import ThreadPoolExecutor

from rudas import kit


class CharacteriseError(Exception):
    pass


class NotBuiltError(CharacteriseError):
    pass

PS = 1e-12
FF = 1e-15
# transient timing, ps
FIRST_EDGE = 50.0
SETTLE = 150.0
SETTLE_PER_FF = 8.0
MAX_STEP = 5.0
STEPS = (5.0, 2.0)
FINE_STEP = 1.0
# Where neither candidate meets the 1 ps run: 1 ps held to a 0.5 ps run, then 0.5 ps to a 0.25 ps run
FALLBACK_STEPS = ((1.0, 0.5), (0.5, 0.25))
STEP_TOLERANCE = 0.2
CHECK_RESOLUTION = 0.05
# pass rule of a constraint probe
PUSH_OUT = 1.10
RAIL = 0.10
RESOLUTION = 0.2
# constraint search: "root" (safeguarded root finding on the rule's margin) or "bisect"
SEARCH = "root"


def search_method(search=None):
    """The search asked for, else the module's SEARCH as it stands when the search starts."""
    method = search or SEARCH
    if method not in ("bisect", "root"):
        raise CharacteriseError(f"no search named {method!r}; the searches are bisect and root")
    return method
TRANSIENTS_PER_DECK = 10    # fixed, so that the decks and their results do not depend on --jobs
# Current tolerance of every deck (A). At ngspice's default of 1 pA, Newton takes about 21
# iterations a time point on SDFHx2 (an SDFHx2 hold transient ran 5.2 s); at 100 pA it takes 2.6
# (0.25 s), and SDFHx2's CLK to QN delay and transition move by at most 0.157 ps, inside the
# step check's 0.2 ps (tests/test_tolerance.py).
ABSTOL = 1e-10


def settle(load):
    return SETTLE + SETTLE_PER_FF * load


def side_by_side(jobs, calls):
    """The results of independent calls, in their order. With more than one job every call
    runs on its own thread; the spice slots bound how many ngspice processes run at once."""
    if jobs <= 1 or len(calls) <= 1:
        return [call() for call in calls]
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def measured_value(values, name, title):
    if name not in values:
        raise CharacteriseError(f"{title}: {name} was not measured")
    return values[name]


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def worst(tables):
    """Greatest value at every point over equally shaped tables."""
    if not tables:
        raise CharacteriseError("no tables to take the worst of")
    shape = [len(row) for row in tables[0]]
    for table in tables:
        if [len(row) for row in table] != shape:
            raise CharacteriseError("tables of different shapes")
    return [[max(table[i][j] for table in tables) for j in range(len(tables[0][i]))]
            for i in range(len(tables[0]))]


def transpose(table):
    return [list(row) for row in zip(*table)]


def grid(bench, kind):
    """Table indices: config/grids/CELL.toml where it names them, else the kit's."""
    path = kit.ROOT / "config" / "grids" / f"{bench.cell_name}.toml"
    if path.is_file():
        with path.open("rb") as file:
            chosen = tomllib.load(file).get(bench.corner_name, {}).get(kind)
        if chosen is not None:
            indices = [list(map(float, chosen[key])) for key in ("index_1", "index_2") if key in chosen]
            for axis in indices:
                if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                    raise CharacteriseError(f"{path}: {kind} index {axis} is not increasing")
            return indices
    names = {"delay": "delay_template_7x7", "constraint": "constraint_template_7x7",
             "pulse": "mpw_constraint_template_7x7"}
    return [list(axis) for axis in bench.header.template(names[kind]).indices]


def constraint_load(bench):
    """The lightest load of the delay grid: a fast output stage makes the narrowest pulses fail."""
    return grid(bench, "delay")[1][0]


def pulse_loads(bench, case=None):
    """The lightest and the middle load of the delay grid. A pulse that the output only follows
    (ICGx1's GCLK) is judged at the lightest load alone: at a heavier load a narrow output pulse
    does not reach its far rail, which is a limit of the net it drives, not of the cell's storage."""
    loads = grid(bench, "delay")[1]
    if case is not None and case.through:
        return [loads[0]]
    return [loads[0], loads[len(loads) // 2]]


def states_at(analysis, *levels):
    """The stable states whose inputs sit at every level given, in discovery order."""
    return [state for state in analysis.states
            if all(state.vector[pin] == level for given in levels for pin, level in given.items())]
