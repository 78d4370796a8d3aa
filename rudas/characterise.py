"""Delay, slew, constraint, pulse-width and capacitance tables of one cell from ngspice."""

import json
import math
import os
import tempfile
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from rudas import bisect, boolean, kit, netlist, spice, switchlevel

TASKS = ("delay", "setup", "hold", "pulse", "capacitance", "recovery", "removal", "non_seq", "leakage")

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
TRANSIENTS_PER_DECK = 10    # fixed, so that the decks and their results do not depend on --jobs

# state snapshot: a write cycle before the measured decks start
CYCLE_SPACING = 200.0
CYCLE_SLEW = 20.0
CYCLE_SETTLE = 400.0
CYCLE_MOVES = 8
# Current tolerance of every deck (A). At ngspice's default of 1 pA, Newton takes about 21
# iterations a time point on SDFHx2 (an SDFHx2 hold transient ran 5.2 s); at 100 pA it takes 2.6
# (0.25 s) and the output crossings move by less than 0.01 ps (doc/design_review.rst, R10).
ABSTOL = 1e-10

# capacitance measurement
CAPACITANCE_SLEW = 20.0
CAPACITANCE_WINDOW = 20.0


class CharacteriseError(Exception):
    pass


class NotBuiltError(CharacteriseError):
    pass


# Input waves

@dataclass
class Wave:
    """Six-point PWL of one input: v0 until t1, v1 from t2 to t3, v2 from t4 on (ps, V)."""
    t1: float
    t2: float
    t3: float
    t4: float
    v0: float
    v1: float
    v2: float

    def __post_init__(self):
        if not (0 < self.t1 < self.t2 < self.t3 < self.t4):
            raise CharacteriseError(f"wave times are not increasing: {self}")

    @property
    def start(self):
        """First moment the level leaves v0, or None for a constant."""
        if self.v0 == self.v1 == self.v2:
            return None
        return self.t1 if self.v1 != self.v0 else self.t3


def constant(level):
    return Wave(1.0, 2.0, 3.0, 4.0, level, level, level)


def edge(low_to_high, t50, ramp, vdd):
    """One straight ramp over the full swing, its 50 % point at t50."""
    first, last = (0.0, vdd) if low_to_high else (vdd, 0.0)
    t1 = t50 - ramp / 2
    t2 = t50 + ramp / 2
    return Wave(t1, t2, t2 + 1.0, t2 + 2.0, first, last, last)


def pulse(start_level, t50_first, t50_second, ramp, vdd):
    """A pulse away from start_level and back; a pulse narrower than its ramp is a triangle."""
    width = t50_second - t50_first
    if width <= 0:
        raise CharacteriseError(f"pulse width {width} ps is not positive")
    first = vdd * start_level
    far = vdd * (1 - start_level)
    if width >= ramp:
        t2 = t50_first + ramp / 2
        t3 = max(t50_second - ramp / 2, t2 + 1e-3)
        return Wave(t50_first - ramp / 2, t2, t3, t50_second + ramp / 2, first, far, first)
    middle = (t50_first + t50_second) / 2
    peak = first + (far - first) * (0.5 + width / (2 * ramp))
    return Wave(t50_first - ramp / 2, middle, middle + 1e-3, t50_second + ramp / 2, first, peak, first)


@dataclass
class Transient:
    waves: dict                  # input pin -> Wave
    load: float                  # fF on every output
    stop: float                  # ps
    charge: tuple = None         # (pin, from ps, to ps): integral of the pin's source current
    label: str = ""
    window: tuple = None         # (from ps, to ps): each output's extremes and first 50 % crossing
    measures: tuple = ()         # (name, meas text after the name); a measure that fails reads None
    held_start: bool = False     # start from the operating point with every .ic node held, not uic


@dataclass
class Result:
    final: dict                  # output -> V at stop
    crossing: dict               # output -> (t50, t_low, t_high) in ps, None where it never crossed
    charge: float = None         # C
    extremes: dict = None        # output -> (least, greatest) V over the window
    first: dict = None           # output -> first 50 % crossing in ps, None where it never crossed
    measured: dict = field(default_factory=dict)    # name of each extra measure -> value or None


# Cell under test

def settle(load):
    return SETTLE + SETTLE_PER_FF * load


class Bench:
    """One cell at one corner: its switch-level model, simulation netlist and run folders."""

    def __init__(self, cell_name, corner_name, build=None, spice_runner=None, jobs=1, shifts=None, variant=None):
        """shifts: {device: dVT in V} for an aged copy of the netlist, named by variant (its
        netlist goes to build/netlist/CORNER_aged/VARIANT/ and its runs under runs/.../aged/VARIANT)."""
        self.cell_name = cell_name
        self.corner_name = corner_name
        self.build = Path(build) if build else kit.ROOT / "build"
        self.corner = kit.corner(corner_name)
        self.header = kit.read_header(kit.liberty_path(corner_name))
        kit.check_corner_header(self.header, self.corner)
        self.vdd = float(self.corner["vdd"])
        self.slew_fraction = self.header.slew_fraction()
        kit.check_cells([cell_name])
        self.cell = netlist.read_cell(cell_name, kit.netlist_path())
        self.analysis = switchlevel.Analysis(self.cell)
        self.storage = self.analysis.storage()
        self.inputs = self.analysis.inputs
        self.outputs = self.analysis.outputs
        text = netlist.simulation_netlist(cell_name, kit.netlist_path())
        if (shifts is None) != (variant is None):
            raise CharacteriseError(f"{cell_name}: an aged bench needs both its shifts and its variant name")
        if shifts is None:
            self.netlist_file = self.build / "netlist" / corner_name / f"{cell_name}.sp"
            self.runs = self.build / "runs" / corner_name / cell_name
        else:
            from rudas import ageing
            text = ageing.aged_netlist(text, shifts)
            self.netlist_file = self.build / "netlist" / f"{corner_name}_aged" / variant / f"{cell_name}.sp"
            self.runs = self.build / "runs" / corner_name / cell_name / "aged" / variant
        if not self.netlist_file.is_file() or self.netlist_file.read_text() != text:
            # written whole under another name, then renamed: the tasks of one cell start side
            # by side, and one must never read the netlist while another writes it
            self.netlist_file.parent.mkdir(parents=True, exist_ok=True)
            handle, partial = tempfile.mkstemp(dir=self.netlist_file.parent, suffix=".partial")
            with os.fdopen(handle, "w") as file:
                file.write(text)
            os.replace(partial, self.netlist_file)
        self.jobs = jobs
        self.spice = spice_runner or spice.Ngspice(cache=self.build / "cache",
                                                   slots=spice.Slots(jobs, self.build / "slots"))
        self.template = resources.files("rudas").joinpath("decks/transient.sp").read_text()
        self.transients = 0
        self.counter = threading.Lock()
        self.snapshots = {}
        self.snapshot_lock = threading.Lock()
        self.snapshot_locks = {}

    # nets and nodes

    def node(self, net):
        """An ngspice name of one node of a net: the port itself, or an alias inside the cell."""
        if net in self.cell.ports:
            return net
        aliases = self.cell.aliases.get(net)
        if not aliases:
            raise CharacteriseError(f"{self.cell_name}: net {net} has no node")
        return f"xdut.{aliases[0]}"

    def net_nodes(self, net):
        """Every ngspice node of a net: its port, aliases and the inner nodes of its parasitics."""
        nodes = []
        for alias in self.cell.aliases.get(net, [net]):
            if alias in self.cell.ports:
                if alias not in self.inputs and alias not in ("VDD", "VSS"):
                    nodes.append(alias)
            else:
                nodes.append(f"xdut.{alias}")
        nodes += [f"xdut.{instance}.{inner}" for instance, inner in self.cell.inner.get(net, [])]
        return nodes

    def switch_level_lines(self, state):
        """.ic at the rail on every node of every net whose switch-level value is known (R4)."""
        lines = []
        for net, value in sorted(state.values.items()):
            if value not in (0, 1) or net in self.inputs or net in ("VDD", "VSS"):
                continue
            volts = spice.format_value(self.vdd * value)
            lines += [f".ic v({node})={volts}" for node in self.net_nodes(net)]
        return lines

    def initial_lines(self, state):
        """.ic on every node at the voltage it settles to after a write cycle into the state."""
        return [f".ic v({node})={spice.format_value(volts)}" for node, volts in self.snapshot(state).items()]

    def write_cycle(self, state):
        """The shortest input sequence from the state back to it in which every storage net
        takes both values, so that the nets the switch-level model leaves floating are charged
        as a real capture leaves them."""
        storage = self.storage_nets(state)
        known = [(net, value) for net, value in state.values.items() if value in (0, 1)]
        start = (tuple(sorted(state.values.items())), frozenset())
        queue = [(state.values, [], frozenset())]
        seen = {start}
        for _ in range(CYCLE_MOVES):
            following = []
            for values, moves, toggled in queue:
                for pin in self.inputs:
                    after = self.analysis.machine.transition(values, pin, 1 - values[pin], self.analysis.direct)
                    flipped = toggled | {net for net in storage if after.get(net) != state.values[net]}
                    path = moves + [(pin, 1 - values[pin])]
                    if flipped == set(storage) and all(after[net] == value for net, value in known):
                        return path
                    key = (tuple(sorted(after.items())), flipped)
                    if key not in seen:
                        seen.add(key)
                        following.append((after, path, flipped))
            queue = following
        raise CharacteriseError(f"{self.cell_name}: no write cycle of up to {CYCLE_MOVES} moves "
                                f"returns to {state.vector} with every storage net toggled")

    def snapshot(self, state):
        """The write cycle into a state runs once; threads that ask for it meanwhile wait for it."""
        with self.snapshot_lock:
            lock = self.snapshot_locks.setdefault(id(state), threading.Lock())
        with lock:
            if id(state) not in self.snapshots:
                self.snapshots[id(state)] = self._snapshot(state)
            return self.snapshots[id(state)]

    def _snapshot(self, state):
        moves = self.write_cycle(state)
        ramp = self.ramp(CYCLE_SLEW)
        points = {pin: [(0.0, self.vdd * state.vector[pin])] for pin in self.inputs}
        for number, (pin, value) in enumerate(moves):
            t50 = FIRST_EDGE + number * CYCLE_SPACING
            points[pin] += [(t50 - ramp / 2, self.vdd * (1 - value)), (t50 + ramp / 2, self.vdd * value)]
        stop = FIRST_EDGE + len(moves) * CYCLE_SPACING + CYCLE_SETTLE
        sources = [f"vin_{pin.lower()} {pin} 0 pwl(" +
                   " ".join(f"{spice.format_value(t * PS)} {spice.format_value(v)}" for t, v in points[pin]) + ")"
                   for pin in self.inputs]
        nodes = [node for net in sorted(self.cell.nets) if net not in self.inputs and net not in ("VDD", "VSS")
                 for node in self.net_nodes(net)]
        runs = [f"tran {spice.format_value(FINE_STEP * PS)} {spice.format_value(stop * PS)} 0 "
                f"{spice.format_value(FINE_STEP * PS)} uic"]
        runs += [f"meas tran s{number} find v({node}) at={spice.format_value((stop - 1.0) * PS)}"
                 for number, node in enumerate(nodes)]
        index = self.analysis.states.index(state)
        folder = self.runs / "snapshot" / f"s{index}"
        deck = self.render(f"write cycle into {state.vector}", folder,
                           [f".param cl={spice.format_value(constraint_load(self) * FF)}"], sources,
                           [f"cload_{out.lower()} {out} 0 {{cl}}" for out in self.outputs],
                           self.switch_level_lines(state), runs)
        with spice.folder_held(folder):
            found = spice.run_with_retry(lambda step: deck, FINE_STEP, folder,
                                         expect=[f"s{number}" for number in range(len(nodes))], spice=self.spice,
                                         name="cycle")
        with self.counter:
            self.transients += 1
        volts = {node: found[f"s{number}"] for number, node in enumerate(nodes)}
        for net in self.storage_nets(state) + list(self.outputs):
            for node in self.net_nodes(net):
                wanted = self.vdd * state.values[net]
                if abs(volts[node] - wanted) > RAIL * self.vdd:
                    raise CharacteriseError(f"{self.cell_name}: after the write cycle {moves} node {node} of "
                                            f"{net} is at {volts[node]:.3f} V, not {wanted:.3f} V (deck in {folder})")
        return volts

    def storage_nets(self, state):
        """Loop and clock-inverter nets with a definite value in the state (R4)."""
        nets = {net for loop in self.analysis.loops for net in loop} | set(self.analysis.direct)
        return sorted(net for net in nets if state.values.get(net) in (0, 1))

    # decks

    def netlist_from(self, folder):
        """The netlist as a path from the run folder, so that a copy of the project hits the cache."""
        return os.path.relpath(self.netlist_file.resolve(), Path(folder).resolve())

    def deck(self, state, transients, step, title, folder):
        first = transients[0]
        params = []
        sources = []
        for pin in self.inputs:
            key = f"p_{pin.lower()}"
            wave = first.waves[pin]
            params.append(".param " + " ".join(
                f"{key}_{name}={spice.format_value(value)}"
                for name, value in self._wave_values(wave).items()))
            sources.append(f"vin_{pin.lower()} {pin} 0 pwl(0 {{{key}_v0}} {{{key}_t1}} {{{key}_v0}} "
                           f"{{{key}_t2}} {{{key}_v1}} {{{key}_t3}} {{{key}_v1}} "
                           f"{{{key}_t4}} {{{key}_v2}} 1 {{{key}_v2}})")
        params.append(f".param cl={spice.format_value(first.load * FF)}")
        loads = [f"cload_{out.lower()} {out} 0 {{cl}}" for out in self.outputs]

        checks = self.storage_nets(state)
        runs = []
        for index, transient in enumerate(transients):
            check_time = self._check_time(transient)
            for pin in self.inputs:
                key = f"p_{pin.lower()}"
                for name, value in self._wave_values(transient.waves[pin]).items():
                    runs.append(f"alterparam {key}_{name}={spice.format_value(value)}")
            runs.append(f"alterparam cl={spice.format_value(transient.load * FF)}")
            runs.append("reset")
            start = "" if transient.held_start else " uic"
            runs.append(f"tran {spice.format_value(FINE_STEP * PS)} {spice.format_value(transient.stop * PS)} 0 "
                        f"{spice.format_value(step * PS)}{start}")
            for number, net in enumerate(checks):
                runs.append(f"meas tran k{number}_{index} find v({self.node(net)}) "
                            f"at={spice.format_value(check_time * PS)}")
            for out in self.outputs:
                name = out.lower()
                runs.append(f"meas tran f_{name}_{index} find v({out}) "
                            f"at={spice.format_value((transient.stop - 1.0) * PS)}")
                for prefix, fraction in (("m", 0.5), ("l", self._lower()), ("h", self._upper())):
                    runs.append(f"meas tran {prefix}_{name}_{index} when v({out})="
                                f"{spice.format_value(fraction * self.vdd)} cross=LAST")
            if transient.charge:
                pin, start, stop = transient.charge
                runs.append(f"meas tran q_{index} integ i(vin_{pin.lower()}) "
                            f"from={spice.format_value(start * PS)} to={spice.format_value(stop * PS)}")
            if transient.window:
                runs += self.window_lines(transient.window, index)
            for name, text in transient.measures:
                runs.append(f"meas tran {name}_{index} {text}")
            runs.append("destroy all")

        return self.render(title, folder, params, sources, loads, self.initial_lines(state), runs)

    def window_lines(self, window, index):
        start, stop = (spice.format_value(t * PS) for t in window)
        lines = []
        for out in self.outputs:
            name = out.lower()
            lines += [f"meas tran xl_{name}_{index} min v({out}) from={start} to={stop}",
                      f"meas tran xh_{name}_{index} max v({out}) from={start} to={stop}",
                      f"meas tran c_{name}_{index} when v({out})={spice.format_value(0.5 * self.vdd)} cross=1"]
        return lines

    def render(self, title, folder, params, sources, loads, initial, runs):
        values = {
            "TITLE": f"{self.cell_name} {self.corner_name} {title}",
            "MODEL": self.corner["model"],
            "NETLIST": self.netlist_from(folder),
            "TEMP": self.corner["temp"],
            "ABSTOL": ABSTOL,
            "VDD": self.vdd,
            "PARAMS": "\n".join(params),
            "SOURCES": "\n".join(sources),
            "PORTS": " ".join(self.cell.ports),
            "CELL": self.cell_name,
            "LOADS": "\n".join(loads),
            "INITIAL": "\n".join(initial),
            "RUNS": "\n".join(runs),
        }
        return spice.render(self.template, values)

    def _lower(self):
        return float(self.header.attributes["slew_lower_threshold_pct_rise"]) / 100

    def _upper(self):
        return float(self.header.attributes["slew_upper_threshold_pct_rise"]) / 100

    @staticmethod
    def _wave_values(wave):
        return {"t1": wave.t1 * PS, "t2": wave.t2 * PS, "t3": wave.t3 * PS, "t4": wave.t4 * PS,
                "v0": wave.v0, "v1": wave.v1, "v2": wave.v2}

    @staticmethod
    def _check_time(transient):
        starts = [wave.start for wave in transient.waves.values() if wave.start is not None]
        return (min(starts) if starts else transient.stop) - 2.0

    def simulate(self, state, transients, folder, title, step=MAX_STEP):
        """Run the transients from one stored state and return one Result each."""
        if not transients:
            return []
        for transient in transients:
            if set(transient.waves) != set(self.inputs):
                raise CharacteriseError(f"{title}: waves for {sorted(transient.waves)}, "
                                        f"inputs are {self.inputs}")
            if self._check_time(transient) <= 0:
                raise CharacteriseError(f"{title}: an input moves before the state is checked")
        optional = [f"{prefix}_{out.lower()}_{index}" for index in range(len(transients))
                    for out in self.outputs for prefix in "mlhc"]
        optional += [f"{name}_{index}" for index, transient in enumerate(transients)
                     for name, _ in transient.measures]
        values = spice.run_with_retry(lambda size: self.deck(state, transients, size, title, folder), step,
                                      folder, spice=self.spice, name="deck", optional=optional)
        with self.counter:
            self.transients += len(transients)
        checks = self.storage_nets(state)
        results = []
        for index, transient in enumerate(transients):
            for number, net in enumerate(checks):
                seen = _value(values, f"k{number}_{index}", title)
                wanted = self.vdd * state.values[net]
                if abs(seen - wanted) > RAIL * self.vdd:
                    raise CharacteriseError(
                        f"{title}, transient {index}: storage net {net} is at {seen:.3f} V before the "
                        f"first edge, not {wanted:.3f} V (deck in {folder})")
            final = {}
            crossing = {}
            for out in self.outputs:
                name = out.lower()
                final[out] = _value(values, f"f_{name}_{index}", title)
                times = [values.get(f"{prefix}_{name}_{index}") for prefix in "mlh"]
                crossing[out] = None if times[0] is None else tuple(
                    None if t is None else t / PS for t in times)
            charge = _value(values, f"q_{index}", title) if transient.charge else None
            result = Result(final, crossing, charge,
                            measured={name: values.get(f"{name}_{index}") for name, _ in transient.measures})
            if transient.window:
                result.extremes = {out: (_value(values, f"xl_{out.lower()}_{index}", title),
                                         _value(values, f"xh_{out.lower()}_{index}", title)) for out in self.outputs}
                result.first = {out: None if values.get(f"c_{out.lower()}_{index}") is None
                                else values[f"c_{out.lower()}_{index}"] / PS for out in self.outputs}
            results.append(result)
        return results

    def simulate_many(self, jobs, groups):
        """groups: (state, transients, folder, title[, step]); the decks run side by side."""
        return side_by_side(jobs, [lambda group=group: self.simulate(*group) for group in groups])

    # switch-level expectations

    def after(self, state, moves):
        """Net values after a sequence of (pin, value) moves from a stable state."""
        values = state.values
        for pin, value in moves:
            values = self.analysis.machine.transition(values, pin, value, self.analysis.direct)
        for out in self.outputs:
            if values[out] not in (0, 1):
                raise CharacteriseError(f"{self.cell_name}: {out} is X after {moves} from {state.vector}")
        return values

    def ramp(self, slew):
        return slew / self.slew_fraction


def side_by_side(jobs, calls):
    """The results of independent calls, in their order. With more than one job every call
    runs on its own thread; the spice slots bound how many ngspice processes run at once."""
    if jobs <= 1 or len(calls) <= 1:
        return [call() for call in calls]
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def _value(values, name, title):
    if name not in values:
        raise CharacteriseError(f"{title}: {name} was not measured")
    return values[name]


def _chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


# Grids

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


# Delay and slew

def delay_cases(bench):
    """(arc, output edge, minterm, case) for every delay arc record."""
    for arc in bench.analysis.delay_arcs():
        for minterm in arc["minterms"]:
            for case in minterm["cases"]:
                yield arc, case["output_edge"], minterm, case


def delay_transient(bench, state, pin, slew, load, label):
    ramp = bench.ramp(slew)
    t50 = FIRST_EDGE + ramp / 2
    waves = {p: constant(bench.vdd * state.vector[p]) for p in bench.inputs}
    waves[pin] = edge(state.vector[pin] == 0, t50, ramp, bench.vdd)
    return Transient(waves, load, FIRST_EDGE + ramp + settle(load), label=label), t50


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
    made = [delay_transient(bench, state, pin, slew, load, f"{slew},{load}") for slew, load in points]
    groups = []
    for number, chunk in enumerate(_chunks(list(range(len(points))), TRANSIENTS_PER_DECK)):
        groups.append((state, [made[k][0] for k in chunk], folder / f"part{number}",
                       f"delay {pin} to {out} {case['output_edge']} part {number}", step))
    results = [r for part in bench.simulate_many(jobs, groups) for r in part]
    return [edge_figures(bench, result, out, expected, t50,
                         f"{bench.cell_name} {pin}->{out} at {slew} ps, {load} fF")
            for (slew, load), (_, t50), result in zip(points, made, results)]


def case_output(bench, case):
    return case.get("output") or bench.outputs[0]


def edge_figures(bench, result, out, expected, t50, where):
    final = result.final[out]
    if abs(final - bench.vdd * expected) > RAIL * bench.vdd:
        raise CharacteriseError(f"{where}: {out} ends at {final:.3f} V, not at its {expected} rail")
    crossing = result.crossing[out]
    if crossing is None or None in crossing:
        raise CharacteriseError(f"{where}: {out} never crossed its thresholds")
    middle, low, high = crossing
    transition = (high - low) if expected == 1 else (low - high)
    if transition <= 0:
        raise CharacteriseError(f"{where}: {out} transition {transition:.3f} ps is not positive")
    return middle - t50, transition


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


def once_a_step(measure):
    """measure(step), run once for each step however often it is asked for."""
    found = {}

    def measured(step):
        if step not in found:
            found[step] = measure(step)
        return found[step]
    return measured


def stepped(jobs, measure):
    """measure(step) for the step checks. With one job each step runs when it is asked for;
    with more, the 1 ps run and every candidate step run at once, side by side, and the
    0.5 ps run when it is asked for."""
    if jobs <= 1:
        return measure
    steps = (FINE_STEP,) + STEPS
    found = dict(zip(steps, side_by_side(jobs, [lambda step=step: measure(step) for step in steps])))
    return lambda step: found[step] if step in found else measure(step)


def step_points(slews, loads):
    """The points a delay arc's step check runs: every point of its table, in the order that
    measure_delay runs them, so that the run at the chosen step is the first table itself."""
    return [(slew, load) for slew in slews for load in loads]


def step_difference(figures, fine, points):
    """Greatest difference of delay or transition between two runs over the points, and where it is."""
    differences = [(abs(a - b), point) for these, those, point in zip(figures, fine, points)
                   for a, b in zip(these, those)]
    if not differences or len(figures) != len(points) or len(fine) != len(points):
        raise CharacteriseError(f"step check: {len(figures)} and {len(fine)} results for {len(points)} points")
    return max(differences, key=lambda item: item[0])


def step_check(bench, case, points, folder, jobs=1):
    """R10: the step an arc's decks use, from its check points run at 5, 2 and 1 ps, and at 0.5 and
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
    arcs = [arc for arc in bench.analysis.delay_arcs() if "default_of" not in arc]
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
            groups.append((minterm["when"], tables))

        # one arc per sensitising minterm, and the default arc holding the worst of them
        if len(groups) > 1 or groups[0][0] != "1":
            for when, tables in groups:
                timing.append(delay_group(arc, when, tables, slews, loads))
        if arc.get("default", True):
            timing.append(delay_group(arc, None, every, slews, loads))
    timing += [composed_default(arc, every_of, slews, loads)
               for arc in bench.analysis.delay_arcs() if "default_of" in arc]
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


def delay_group(arc, when, tables, slews, loads):
    written = {}
    for name in arc["tables"]:
        if name in tables:
            written[name] = {"index_1": slews, "index_2": loads, "values": worst(tables[name])}
    return {"pin": arc["pin"], "related_pin": arc["related_pin"], "timing_type": arc["timing_type"],
            "timing_sense": arc["timing_sense"], "when": when, "tables": written}


# Setup and hold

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
    holds: bool = False          # the correct capture leaves the output where it is (R13)


def constraint_case(bench, kind, pin, side, data_rises):
    """A stored state from which the capture decides the output, for one data edge."""
    analysis = bench.analysis
    clock = analysis.clock
    active = analysis.clock_active
    if analysis.kind == "latch":
        from rudas import latch
        return latch.constraint_case(bench, kind, pin, side, data_rises)
    if kind not in ("setup", "hold"):
        raise CharacteriseError(f"{kind} is measured by release_case, on the release edge only")
    if analysis.kind != "ff":
        raise NotBuiltError(f"{bench.cell_name}: {kind} of a {analysis.kind} is not built yet")
    before = 0 if data_rises else 1
    out = bench.outputs[0]
    for state in analysis.states:
        vector = state.vector
        if vector[clock] == active or vector[pin] != before:
            continue
        if any(vector[p] != v for p, v in side.items()):
            continue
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
    for state in analysis.states:
        vector = state.vector
        if vector[clock] == active or vector[pin] != before:
            continue
        if any(vector[p] != v for p, v in side.items()):
            continue
        held = state.values[out]
        if all(bench.after(state, correct[:k])[out] == held for k in (1, 2)) and \
                any(bench.after(state, other[:k])[out] != held for k in (1, 2)):
            return ConstraintCase(kind, pin, clock, state, data_rises, held, held, out, active, holds=True)
    raise NotBuiltError(f"{bench.cell_name}: no state in which {kind} of {pin} "
                        f"{'rising' if data_rises else 'falling'} decides {out}")


def constraint_transient(bench, case, data_slew, clock_slew, offset, load):
    data_ramp = bench.ramp(data_slew)
    clock_ramp = bench.ramp(clock_slew)
    if case.kind == "setup":
        data_at, clock_at = 0.0, offset
    else:
        data_at, clock_at = offset, 0.0
    shift = FIRST_EDGE + max(data_ramp / 2 - data_at, clock_ramp / 2 - clock_at)
    data_at += shift
    clock_at += shift
    waves = {p: constant(bench.vdd * case.state.vector[p]) for p in bench.inputs}
    waves[case.pin] = edge(case.data_rises, data_at, data_ramp, bench.vdd)
    waves[case.clock] = edge(case.active == 1, clock_at, clock_ramp, bench.vdd)
    stop = max(data_at + data_ramp / 2, clock_at + clock_ramp / 2) + settle(load)
    window = (min(data_at - data_ramp / 2, clock_at - clock_ramp / 2), stop) if getattr(case, "holds", False) else None
    return Transient(waves, load, stop, window=window), clock_at


def relaxed_offset(bench, data_slew, clock_slew):
    return (bench.ramp(data_slew) + bench.ramp(clock_slew)) / 2 + 200.0


def output_holds(bench, result, out, held):
    """R13: a held output passes only when it stays within RAIL of VDD of its rail through the
    whole window, so a runt pulse fails."""
    if result.extremes is None:
        raise CharacteriseError(f"{bench.cell_name}: {out} was not watched over a window")
    rail = bench.vdd * held
    return all(abs(value - rail) <= RAIL * bench.vdd for value in result.extremes[out])


def probe_passes(bench, result, out, expected, reference_at, reference):
    """Settled at the captured value, no later than PUSH_OUT times the relaxed delay."""
    if abs(result.final[out] - bench.vdd * expected) > RAIL * bench.vdd:
        return False
    crossing = result.crossing[out]
    if crossing is None:
        return False
    return crossing[0] - reference_at <= PUSH_OUT * reference


def measure_constraint(bench, case, data_slews, clock_slews, folder, jobs=1, resolution=RESOLUTION,
                       step=MAX_STEP, brackets=None):
    """Constraint value at every (data slew, clock slew) by bisection on the offset; brackets, one
    (low, high) a point in row order, replaces the fresh starting bracket (an aged sample's, R6)."""
    from rudas import latch
    if isinstance(case, latch.LatchConstraintCase):
        return latch.measure_constraint(bench, case, data_slews, clock_slews, folder, jobs, resolution, step)
    pairs = [(data_slew, clock_slew) for data_slew in data_slews for clock_slew in clock_slews]
    values, record = measure_constraint_points(bench, case, pairs, folder, jobs, resolution, step, brackets)
    table = [values[row * len(clock_slews):(row + 1) * len(clock_slews)] for row in range(len(data_slews))]
    return table, record


def measure_constraint_points(bench, case, pairs, folder, jobs=1, resolution=RESOLUTION, step=MAX_STEP,
                              brackets=None):
    """Constraint values at a list of (data slew, clock slew) points, bisected together."""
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
            return [output_holds(bench, r, case.output, case.expected) for r in found]
        return [probe_passes(bench, r, case.output, case.expected, b[1], references[k])
                for (k, _), b, r in zip(asked, built, found)]

    relaxed = [relaxed_offset(bench, data_slew, clock_slew) for data_slew, clock_slew in pairs]
    values, probes = bisect_points(probe, relaxed, pairs, resolution, where, brackets)
    return values, {"rounds": rounds[0], "probes": probes, "relaxed_delay": references}


def bisect_table(probe, relaxed, rows, columns, resolution, where, brackets=None):
    """A table of offsets bisected together, one point per (row, column) in row order, each from
    150 ps less than the negative of its relaxed offset up to the relaxed offset, or from the
    brackets given."""
    pairs = [(row, column) for row in rows for column in columns]
    values, probes = bisect_points(probe, relaxed, pairs, resolution, where, brackets)
    return [values[i * len(columns):(i + 1) * len(columns)] for i in range(len(rows))], probes


def bisect_points(probe, relaxed, pairs, resolution, where, brackets=None):
    """Offsets at a list of points bisected together, each from 150 ps less than the negative of
    its relaxed offset up to the relaxed offset, or from the brackets given."""
    if brackets is None:
        brackets = [(-high + 150.0, high) for high in relaxed]
    elif len(brackets) != len(pairs):
        raise CharacteriseError(f"{where}: {len(brackets)} brackets for {len(pairs)} points")
    values, probes = bisect.bisect_many(probe, brackets, resolution, pass_above=True,
                                        names=[f"{where} at {first},{second}" for first, second in pairs])
    return values, sum(probes)


def run_chunks(bench, state, transients, folder, title, jobs, step=MAX_STEP):
    groups = [(state, chunk, folder / f"part{number}", f"{title} part {number}", step)
              for number, chunk in enumerate(_chunks(transients, TRANSIENTS_PER_DECK))]
    return [r for part in bench.simulate_many(jobs, groups) for r in part]


def bisected_step_check(measure, where, points, jobs=1):
    """R10 for a bisected figure: measure(step) gives its values at the check points, at 5 and 2 ps
    against a 1 ps run, and if neither agrees at every point, at 1 ps against a 0.5 ps run and at
    0.5 ps against a 0.25 ps run, all bisected at 0.05 ps. A step is taken only where it holds at
    every point."""
    measure = once_a_step(stepped(jobs, measure))

    def values(step):
        found = list(measure(step))
        if len(found) != len(points):
            raise CharacteriseError(f"{where}: {len(found)} values at {step:g} ps for {len(points)} check points")
        return found

    def worst_difference(these, those):
        return max(((abs(a - b), point) for a, b, point in zip(these, those, points)), key=lambda item: item[0])

    fine = values(FINE_STEP)
    record = {"points": [list(point) if isinstance(point, tuple) else point for point in points], "values_1ps": fine}
    for step in STEPS:
        found = values(step)
        difference, point = worst_difference(found, fine)
        record[f"values_{step:g}ps"] = found
        record[f"worst_{step:g}ps"] = [difference, point]
        if difference <= STEP_TOLERANCE:
            record["step"] = step
            return record
    for step, finer in FALLBACK_STEPS:
        difference, point = worst_difference(values(step), values(finer))
        record[f"values_{finer:g}ps"] = values(finer)
        record[f"worst_{finer:g}ps"] = [difference, point]
        if difference <= STEP_TOLERANCE:
            record["step"] = step
            return record
    raise CharacteriseError(f"{where}: no step within {STEP_TOLERANCE} ps of the next finer run at every "
                            f"check point: {record}")


def table_check_points(rows, columns):
    """The points of a two-axis table's step check: its centre, then its four corners."""
    return [(rows[len(rows) // 2], columns[len(columns) // 2])] + \
        [(row, column) for row in (rows[0], rows[-1]) for column in (columns[0], columns[-1])]


def checked_table(measure_table, rows, columns, folder, step):
    """The figure at table_check_points(rows, columns) from two bisected runs of measure_table:
    the centre alone, then the four corners as a 2 x 2 table."""
    centre = measure_table([rows[len(rows) // 2]], [columns[len(columns) // 2]], folder / f"step{step:g}", step)
    corners = measure_table([rows[0], rows[-1]], [columns[0], columns[-1]], folder / f"step{step:g}_corners", step)
    return [centre[0][0]] + [value for row in corners for value in row]


def table_step_check(measure, bench, case, rows, columns, folder, jobs=1):
    """R10 for a bisected two-axis table (measure is measure_constraint or measure_release): its
    centre and four corners, bisected at CHECK_RESOLUTION at each step."""
    def measure_table(these_rows, these_columns, where, step):
        table, _ = measure(bench, case, these_rows, these_columns, where, resolution=CHECK_RESOLUTION, step=step)
        return table

    points = table_check_points(rows, columns)
    return bisected_step_check(lambda step: checked_table(measure_table, rows, columns, folder, step),
                               f"{bench.cell_name} {case.kind} {case.pin}", points, jobs)


def constraint_step_check(bench, case, data_slews, clock_slews, folder, jobs=1):
    return table_step_check(measure_constraint, bench, case, data_slews, clock_slews, folder, jobs)


def task_constraint(bench, kind, jobs=1):
    data_slews, clock_slews = grid(bench, "constraint")
    arcs = [arc for arc in bench.analysis.constraint_arcs() if arc["timing_type"].startswith(kind + "_")]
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
                checks.append(dict(check, arc=f"{arc['related_pin']} -> {arc['pin']} {arc['timing_type']} {name}"))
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


# Recovery, removal and non-sequential setup and hold

RELEASE_KINDS = {"recovery": ("recovery",), "removal": ("removal",), "non_seq": ("non_seq_setup", "non_seq_hold")}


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
            raise CharacteriseError(f"{bench.cell_name}: {kind} of {pin} from {state.vector} starts with "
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
            raise CharacteriseError(f"{bench.cell_name}: {kind} of {pin} from {state.vector} with {related} "
                                    "released")
    else:
        raise CharacteriseError(f"unknown release constraint {kind}")
    if state.vector[pin] != levels[pin]:
        raise CharacteriseError(f"{bench.cell_name}: {kind} of {pin} from {state.vector} with {pin} released")

    out = bench.outputs[0]
    edges = {"pin": (pin, 1 - levels[pin]), "related": (related, int(related_rises))}
    order = ["pin", "related"] if pin_first else ["related", "pin"]
    values = [state.values[out]]
    for name in order:
        values.append(bench.after(state, [edges[k] for k in order[:order.index(name) + 1]])[out])
    moves = [name for name, before, after in zip(order, values, values[1:]) if before != after]
    if len(moves) > 1:
        raise NotBuiltError(f"{bench.cell_name}: {kind} of {pin} from {state.vector} moves {out} on both "
                            "edges; a pass rule for a pulse on the output is not built yet")
    reversed_end = bench.after(state, [edges[k] for k in order[::-1]])[out]
    if reversed_end == values[-1]:
        raise CharacteriseError(f"{bench.cell_name}: {kind} of {pin} from {state.vector}: {out} ends at "
                                f"{values[-1]} in either order, so no probe can fail")
    return ReleaseCase(kind, pin, related, state, levels[pin] == 0, related_rises, pin_first, out,
                       values[0], values[-1], moves[0] if moves else None)


def release_states(bench, kind, arc, minterm):
    """The stored states a minterm of a release constraint is measured from."""
    if kind.startswith("non_seq"):
        return [bench.analysis.states[case["state"]] for case in minterm["cases"]]
    analysis = bench.analysis
    found = [state for state in analysis.states
             if state.vector[arc["pin"]] == analysis.async_level[arc["pin"]]
             and state.vector[analysis.clock] != analysis.clock_active
             and all(state.vector[p] == v for p, v in minterm["side"].items())]
    if not found:
        raise CharacteriseError(f"{bench.cell_name}: no stored state for {kind} of {arc['pin']} "
                                f"under {minterm['when']}")
    return found


def release_transient(bench, case, pin_slew, related_slew, offset, load):
    """The two edges offset apart in the order of the case; the window covers both and the settling."""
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
    start = min(pin_at - pin_ramp / 2, related_at - related_ramp / 2)
    return Transient(waves, load, stop, window=(start, stop - 1.0)), {"pin": pin_at, "related": related_at}


def holds(bench, result, out, level):
    """The output stays within RAIL of VDD of its rail through the whole window."""
    if not result.extremes or out not in result.extremes:
        raise CharacteriseError(f"no window was measured on {out}")
    figures = [*result.extremes[out], result.final[out]]
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in figures):
        raise CharacteriseError(f"{out} window figures {figures} are not numbers")
    rail = bench.vdd * level
    return max(abs(value - rail) for value in figures) <= RAIL * bench.vdd


def release_passes(bench, case, result, times, reference):
    if case.moving is None:
        return holds(bench, result, case.output, case.expected)
    return probe_passes(bench, result, case.output, case.expected, times[case.moving], reference)


def measure_release(bench, case, pin_slews, related_slews, folder, jobs=1, resolution=RESOLUTION, step=MAX_STEP):
    """Release constraint at every (pin slew, related slew) by bisection on the offset."""
    load = constraint_load(bench)
    points = [(i, j) for i in range(len(pin_slews)) for j in range(len(related_slews))]
    where = f"{bench.cell_name} {case.kind} {case.pin} to {case.related} from {case.state.vector}"

    # relaxed probes
    made = [release_transient(bench, case, pin_slews[i], related_slews[j],
                              relaxed_offset(bench, pin_slews[i], related_slews[j]), load) for i, j in points]
    results = run_chunks(bench, case.state, [m[0] for m in made], folder / "relaxed", f"{where} relaxed", jobs,
                         step)
    references = []
    for (_, times), result, (i, j) in zip(made, results, points):
        if case.moving is None:
            if not holds(bench, result, case.output, case.expected):
                lowest, highest = result.extremes[case.output]
                raise CharacteriseError(f"{where} relaxed at {pin_slews[i]}, {related_slews[j]}: {case.output} "
                                        f"leaves its {case.expected} rail ({lowest:.3f} to {highest:.3f} V)")
            references.append(None)
        else:
            delay, _ = edge_figures(bench, result, case.output, case.expected, times[case.moving],
                                    f"{where} relaxed")
            references.append(delay)

    rounds = [0]

    def probe(asked):
        rounds[0] += 1
        built = [release_transient(bench, case, pin_slews[points[k][0]], related_slews[points[k][1]], value, load)
                 for k, value in asked]
        found = run_chunks(bench, case.state, [b[0] for b in built], folder / f"round{rounds[0]}",
                           f"{where} round {rounds[0]}", jobs, step)
        return [release_passes(bench, case, r, b[1], references[k]) for (k, _), b, r in zip(asked, built, found)]

    relaxed = [relaxed_offset(bench, pin_slews[i], related_slews[j]) for i, j in points]
    table, probes = bisect_table(probe, relaxed, pin_slews, related_slews, resolution, where)
    return table, {"rounds": rounds[0], "probes": probes, "relaxed_delay": references}


def release_step_check(bench, case, pin_slews, related_slews, folder, jobs=1):
    return table_step_check(measure_release, bench, case, pin_slews, related_slews, folder, jobs)


def release_experiment(case):
    """What a probe of the case runs and judges: the state, the pins in the order they are released
    with their edges, and the pin whose edge moves the output, or None where it holds."""
    edges = [(case.pin, case.pin_rises), (case.related, case.related_rises)]
    moving = {"pin": case.pin, "related": case.related, None: None}[case.moving]
    return (id(case.state), tuple(edges if case.pin_first else edges[::-1]), case.expected, moving)


def transpose(table):
    return [list(row) for row in zip(*table)]


def task_release(bench, task, jobs=1):
    """Recovery, removal or non-sequential tables; an empty list on a cell without such arcs."""
    pin_slews, related_slews = grid(bench, "constraint")
    kinds = RELEASE_KINDS[task]
    arcs = [arc for arc in bench.analysis.constraint_arcs()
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


# Minimum pulse width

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
            raise NotBuiltError(f"{bench.cell_name}: a {pin} pulse from {state.vector} moves the stored value "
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
    return Transient(waves, load, stop, window=window, held_start=True), (first_at, first_at + width)[case.edge_index]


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


def measure_pulse(bench, case, slews, folder, jobs=1, resolution=RESOLUTION, load=None, step=MAX_STEP):
    load = constraint_load(bench) if load is None else load
    where = f"{bench.cell_name} pulse {case.pin} from {case.start} at {load} fF"
    made = [pulse_transient(bench, case, slew, relaxed_width(bench, slew), load) for slew in slews]
    results = run_chunks(bench, case.state, [m[0] for m in made], folder / "relaxed", f"{where} relaxed", jobs,
                         step)
    if case.through:
        references = [through_delay(bench, r, case, at, f"{where} relaxed") for (_, at), r in zip(made, results)]
    else:
        references = [edge_figures(bench, r, case.output, case.expected, at, f"{where} relaxed")[0]
                      for (_, at), r in zip(made, results)]
    rounds = [0]

    def probe(asked):
        rounds[0] += 1
        built = [pulse_transient(bench, case, slews[k], value, load) for k, value in asked]
        found = run_chunks(bench, case.state, [b[0] for b in built], folder / f"round{rounds[0]}",
                           f"{where} round {rounds[0]}", jobs, step)
        if case.through:
            return [pulse_through(bench, r, case, b[1], references[k]) for (k, _), b, r in zip(asked, built, found)]
        return [probe_passes(bench, r, case.output, case.expected, b[1], references[k])
                for (k, _), b, r in zip(asked, built, found)]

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
    arcs = [arc for arc in bench.analysis.constraint_arcs() if arc["timing_type"] == "min_pulse_width"]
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


# Pin capacitance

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


# Leakage of every stable state

LEAK_STEP = 1000.0               # ps, the greatest time step
LEAK_FROM = 1800000.0            # ps, the average runs from here
LEAK_STOP = 2000000.0            # ps; the 0.9 to 1 us average of DFFHQNx2 was within 2.2 % of this one


def measure_leakage(bench, folder):
    """[(inputs and outputs of the state, leakage power in nW)] of every stable state: VDD times the
    supply current averaged from LEAK_FROM to LEAK_STOP; the storage nets must keep the state's
    values there."""
    template = resources.files("rudas").joinpath("decks/leakage.sp").read_text()
    found = []
    for index, state in enumerate(bench.analysis.states):
        nets = bench.storage_nets(state) + list(bench.outputs)
        nodes = [bench.node(net) for net in nets]
        prints = [f"meas tran n{number} find v({node}) at={spice.format_value(LEAK_STOP * PS)}"
                  for number, node in enumerate(nodes)]
        deck = spice.render(template, {
            "TITLE": f"{bench.cell_name} {bench.corner_name} leakage of state {index}",
            "MODEL": bench.corner["model"], "NETLIST": bench.netlist_from(folder / f"s{index}"),
            "TEMP": bench.corner["temp"], "VDD": bench.vdd,
            "SOURCES": "\n".join(f"vin_{pin.lower()} {pin} 0 {spice.format_value(bench.vdd * state.vector[pin])}"
                                 for pin in bench.inputs),
            "PORTS": " ".join(bench.cell.ports), "CELL": bench.cell_name,
            "INITIAL": "\n".join(bench.initial_lines(state)), "STEP": spice.format_value(LEAK_STEP * PS),
            "STOP": spice.format_value(LEAK_STOP * PS), "FROM": spice.format_value(LEAK_FROM * PS),
            "PRINTS": "\n".join(prints)})
        values = bench.spice.run(deck, folder / f"s{index}", expect=["leak"] + [f"n{k}" for k in range(len(nodes))],
                                 name="leakage")
        for number, net in enumerate(nets):
            seen = values[f"n{number}"]
            if abs(seen - bench.vdd * state.values[net]) > RAIL * bench.vdd:
                raise CharacteriseError(f"{bench.cell_name} leakage of {state.vector}: {net} settles at {seen:.3f} V")
        found.append((dict(state.vector, **{out: state.values[out] for out in bench.outputs}),
                      -values["leak"] * bench.vdd * 1e9))
    return found


def task_leakage(bench, jobs=1):
    return {"leakage": [{"state": state, "power_nw": power}
                        for state, power in measure_leakage(bench, bench.runs / "leakage")]}


def leakage_groups(entries):
    """Liberty leakage of (state, power in nW) entries: one leakage_power group in pW per `when` of
    the state's inputs and outputs (the greatest where stored nets alone tell states apart) and
    cell_leakage_power, their mean."""
    by_when = {}
    for state, power in entries:
        when = " * ".join(pin if value else f"!{pin}" for pin, value in state.items())
        by_when[when] = max(by_when.get(when, power), power)
    if not by_when:
        raise CharacteriseError("no leakage state to write")
    groups = [{"value": round(1000.0 * power, 4), "when": when} for when, power in by_when.items()]
    return groups, round(sum(group["value"] for group in groups) / len(groups), 4)


# Tasks and the cell's tables

def run_task(cell_name, corner_name, task, jobs=1, build=None):
    bench = Bench(cell_name, corner_name, build, jobs=jobs)
    if task == "delay":
        body = task_delay(bench, jobs)
    elif task in ("setup", "hold"):
        body = task_constraint(bench, task, jobs)
    elif task == "pulse":
        body = task_pulse(bench, jobs)
    elif task == "capacitance":
        body = task_capacitance(bench, jobs)
    elif task == "leakage":
        body = task_leakage(bench, jobs)
    elif task in RELEASE_KINDS:
        body = task_release(bench, task, jobs)
    else:
        raise CharacteriseError(f"unknown task {task}; the tasks are {', '.join(TASKS)}")
    body.update({"cell": cell_name, "corner": corner_name, "task": task, "transients": bench.transients,
                 "ngspice_runs": bench.spice.runs})
    return body


def main(cell_name, corner_name, out, jobs=1, task=None):
    out = Path(out)
    if task:
        body = run_task(cell_name, corner_name, task, jobs)
    else:
        raise CharacteriseError("name a task with --task")
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(".partial")
    temporary.write_text(json.dumps(body, indent=1) + "\n")
    temporary.replace(out)
    print(f"{cell_name} {corner_name} {task}: {bench_summary(body)} -> {out}")


def bench_summary(body):
    return f"{body['transients']} transients in {body['ngspice_runs']} ngspice runs"
