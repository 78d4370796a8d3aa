"""The mapped counter at transistor level in ngspice, and its nets' 50 % crossings."""

import random
import re
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import numpy

from rudas import boolean, spice
from rudas.counter import WIDTH, CounterError, check_cells, check_pins, check_ports, read_netlist
from rudas.measure.bench import Bench
from rudas.measure.common import ABSTOL

PS = 1e-12
FF = 1e-15
SDC = Path(__file__).resolve().parent.parent / "sta" / "counter.sdc"
FIRST_EDGE = 200.0          # ps, the first rising clock edge at 50 %
STEP = 1.0                  # ps, the largest time step (the write cycle's)
WAVES = "waves.txt"
CLOCK = "clk"
ENABLE = "enable"
TEST_ENABLE = "test_enable"
# an enable moves this share of a period after the rising clock edge, in the clock's low phase
ENABLE_MOVE = 0.75

_SDC_VALUES = {
    "period": re.compile(r"^create_clock\s.*-period\s+(\S+)\s.*\[get_ports\s+" + CLOCK + r"\]", re.MULTILINE),
    "transition": re.compile(r"^set_input_transition\s+(\S+)\s+\[all_inputs\]", re.MULTILINE),
    "load": re.compile(r"^set_load\s+(\S+)\s+\[all_outputs\]", re.MULTILINE),
}


@dataclass
class Constraints:
    """The figures of sta/counter.sdc that the deck shares with OpenSTA: period and input transition
    in ps, output load in fF."""
    period: float
    transition: float
    load: float


def read_sdc(path=SDC):
    path = Path(path)
    if not path.is_file():
        raise CounterError(f"constraints {path} do not exist")
    text = path.read_text()
    values = {}
    for name, pattern in _SDC_VALUES.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise CounterError(f"{path}: {len(found)} lines give the {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise CounterError(f"{path}: the {name} {found[0]!r} is not a number") from error
        if values[name] <= 0:
            raise CounterError(f"{path}: the {name} {values[name]} is not positive")
    return Constraints(**values)


# Logic of the mapped netlist

def node_names(nets):
    """{net: ngspice node}: bus bits and other marks become underscores; two nets on one name raise."""
    nodes = {}
    for net in nets:
        node = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\s+", "", net).lstrip("\\"))
        if node in nodes.values():
            raise CounterError(f"nets {net} and {[n for n, v in nodes.items() if v == node][0]} both map to {node}")
        nodes[net] = node
    return nodes


def state_voltages(bench, instance, wanted, node_of, vdd, error):
    """{node: volts} of one instance in the one stable state whose pins hold the levels wanted: each
    node at the voltage its write cycle leaves, and the inner nodes of its input nets at their rails.
    node_of names a node of the cell's bench in the whole circuit; no such state, or more than one,
    raises error."""
    states = [state for state in bench.analysis.states
              if all(state.values.get(pin) == level for pin, level in wanted.items())]
    if len(states) != 1:
        raise error(f"{instance.cell} {instance.name}: {len(states)} stable states with {wanted}, not one")
    voltages = {node_of(node): volts for node, volts in bench.snapshot(states[0]).items()}
    for pin in bench.inputs:
        for node in bench.net_nodes(pin):
            voltages[node_of(node)] = vdd * wanted[pin]
    return voltages


def instance_name(instance):
    return "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance.name.lstrip("\\"))


def logic(netlist, library, registers, inputs):
    """{net: 0 or 1} of every net, from the registers' values ({instance: {register: value}}) and
    the ports' inputs, with each clock gate's output low (its clock low)."""
    values = dict(inputs)
    for instance in netlist.instances:
        cell = library[instance.cell]
        for pin, function in cell.outputs.items():
            if pin in instance.pins and function is None:
                raise CounterError(f"{instance.cell} {instance.name}: output {pin} has no function")
    pending = list(netlist.instances)
    for _ in range(len(netlist.instances) + 1):
        waiting = []
        for instance in pending:
            cell = library[instance.cell]
            known = dict(registers.get(instance.name, {}))
            for pin in cell.inputs:
                net = instance.pins.get(pin)
                if net in values:
                    known[pin] = values[net]
            if cell.storage and cell.storage[0][0] == "statetable":
                # a clock gate at a low clock: its output is low whatever its latch holds
                outputs = {pin: 0 for pin in cell.outputs}
            else:
                trees = {pin: boolean.parse(function) for pin, function in cell.outputs.items()}
                if any(name not in known for tree in trees.values() for name in boolean.names(tree)):
                    waiting.append(instance)
                    continue
                outputs = {pin: int(boolean.evaluate(tree, known)) for pin, tree in trees.items()}
            for pin, value in outputs.items():
                if pin in instance.pins:
                    values[instance.pins[pin]] = value
        if not waiting:
            return values
        pending = waiting
    raise CounterError(f"{netlist.path}: no values for {', '.join(i.name for i in pending)}; a loop "
                       f"without storage or an undriven net")


def count_of(values):
    return sum(values[f"count [ {bit} ]"] << bit for bit in range(WIDTH))


def registers_for(netlist, library, count, inputs):
    """The registers' values ({instance: {register: value}}) that show the count at the outputs."""
    flops = [(instance.name, register) for instance in netlist.instances
             for register in library[instance.cell].registers]
    found = []
    for bits in range(2 ** len(flops)):
        registers = {}
        for position, (name, register) in enumerate(flops):
            registers.setdefault(name, {})[register] = (bits >> position) & 1
        # the ff group's second variable is the first's complement
        for name, cell_registers in registers.items():
            cell = library[next(i.cell for i in netlist.instances if i.name == name)]
            for kind, arguments, _ in cell.storage:
                if kind == "ff" and len(arguments) > 1:
                    cell_registers[arguments[1]] = 1 - cell_registers[arguments[0]]
        if count_of(logic(netlist, library, registers, inputs)) == count:
            found.append(registers)
    if len(found) != 1:
        raise CounterError(f"{len(found)} settings of the registers show the count {count}, not one")
    return found[0]


# Stimulus and deck

def random_enables(cycles, share, seed):
    """A seeded draw of the enable before each of so many rising clock edges."""
    if not 0.0 < share <= 1.0:
        raise CounterError(f"an enable share of {share} is outside (0, 1]")
    generator = random.Random(seed)
    return [int(generator.random() < share) for _ in range(cycles)]


@dataclass
class Stimulus:
    """A run of the counter: the count stored at time zero, the enable before each rising clock
    edge and test_enable held at a level."""
    start: int
    enables: list
    test_enable: int = 0
    title: str = "paths"

    @property
    def edges(self):
        return len(self.enables)


def edge_times(constraints, edges):
    return [FIRST_EDGE + number * constraints.period for number in range(edges)]


def _pwl(points):
    return "pwl(" + " ".join(f"{spice.format_value(t * PS)} {spice.format_value(v)}" for t, v in points) + ")"


def sources(stimulus, constraints, ramp, vdd, nodes):
    """The clock's ramps, the enable's moves in the low phase before each edge, and test_enable."""
    clock = [(0.0, 0.0)]
    for at in edge_times(constraints, stimulus.edges):
        fall = at + constraints.period / 2
        clock += [(at - ramp / 2, 0.0), (at + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    enable = [(0.0, vdd * stimulus.enables[0])]
    for number in range(1, stimulus.edges):
        before, after = stimulus.enables[number - 1], stimulus.enables[number]
        if before != after:
            at = FIRST_EDGE + (number - 1 + ENABLE_MOVE) * constraints.period
            enable += [(at - ramp / 2, vdd * before), (at + ramp / 2, vdd * after)]
    return [f"vclk {nodes[CLOCK]} 0 {_pwl(clock)}",
            f"venable {nodes[ENABLE]} 0 {_pwl(enable)}",
            f"vtest_enable {nodes[TEST_ENABLE]} 0 {spice.format_value(vdd * stimulus.test_enable)}"]


@dataclass
class Deck:
    text: str
    nodes: dict           # net: node
    edges: list           # ps, rising clock edges at 50 %
    stop: float           # ps
    vdd: float
    counts: list          # the count before each edge, from the stimulus
    enabled: list         # whether each edge is let through the clock gate


class Counter:
    """The mapped netlist with a bench of each of its cells at one corner."""

    def __init__(self, netlist_path, library, corner="tt", build=None, sdc=SDC, jobs=1):
        self.netlist = read_netlist(netlist_path)
        check_ports(self.netlist)
        check_cells(self.netlist, library, "the library")
        check_pins(self.netlist, library)
        self.library = library
        self.corner = corner
        self.constraints = read_sdc(sdc)
        self.benches = {}
        for instance in self.netlist.instances:
            if instance.cell not in self.benches:
                self.benches[instance.cell] = Bench(instance.cell, corner, build=build, jobs=jobs)
        bench = next(iter(self.benches.values()))
        self.vdd, self.spice, self.build = bench.vdd, bench.spice, bench.build
        self.model, self.temp, self.ramp = bench.corner["model"], bench.corner["temp"], bench.ramp
        nets = {CLOCK, ENABLE, TEST_ENABLE} | {f"count [ {bit} ]" for bit in range(WIDTH)}
        nets |= {net for instance in self.netlist.instances for net in instance.pins.values() if net}
        self.nodes = node_names(sorted(nets))

    def initial_lines(self, values):
        """.ic on every node of the counter: each cell's nodes at the voltages its write cycle into
        its state leaves (the state of its inputs and outputs in values), and the inner nodes of its
        input nets at their rails."""
        lines = {}
        for instance in self.netlist.instances:
            bench = self.benches[instance.cell]
            wanted = {pin: values[net] for pin, net in instance.pins.items() if net in values}
            prefix = instance_name(instance)

            def node_of(node, prefix=prefix, instance=instance):
                if node.startswith("xdut."):
                    return f"{prefix}.{node.removeprefix('xdut.')}"
                return self.nodes[instance.pins[node]]

            lines.update(state_voltages(bench, instance, wanted, node_of, self.vdd, CounterError))
        return [f".ic v({node})={spice.format_value(volts)}" for node, volts in lines.items()]

    def instance_lines(self, netlists=None):
        """An X line for each cell instance, its ports in the subcircuit's order; netlists gives an
        instance its own subcircuit name (an aged copy)."""
        lines = []
        spare = 0
        for instance in self.netlist.instances:
            ports = []
            for port in self.benches[instance.cell].cell.ports:
                if port in ("VDD", "VSS"):
                    ports.append(port)
                elif instance.pins.get(port):
                    ports.append(self.nodes[instance.pins[port]])
                else:
                    spare += 1
                    ports.append(f"n_open{spare}")
            subckt = (netlists or {}).get(instance.name, instance.cell)
            lines.append(f"{instance_name(instance)} {' '.join(ports)} {subckt}")
        return lines

    def deck(self, stimulus, folder, includes=None, netlists=None):
        inputs = {CLOCK: 0, ENABLE: stimulus.enables[0], TEST_ENABLE: stimulus.test_enable}
        registers = registers_for(self.netlist, self.library, stimulus.start, inputs)
        values = logic(self.netlist, self.library, registers, inputs)
        edges = edge_times(self.constraints, stimulus.edges)
        stop = edges[-1] + self.constraints.period
        files = includes or [bench.netlist_from(folder) for bench in self.benches.values()]
        loads = [f"cload_count{bit} {self.nodes[f'count [ {bit} ]']} 0 "
                 f"{spice.format_value(self.constraints.load * FF)}" for bit in range(WIDTH)]
        counts, count = [], stimulus.start
        for enable in stimulus.enables:
            counts.append(count)
            count = (count + (enable or stimulus.test_enable)) % 2 ** WIDTH
        text = spice.render(resources.files("rudas").joinpath("decks/counter.sp").read_text(), {
            "TITLE": f"counter {self.corner} {stimulus.title}: from {stimulus.start}, {stimulus.edges} edges",
            "MODEL": self.model, "TEMP": self.temp, "ABSTOL": ABSTOL, "VDD": self.vdd,
            "INCLUDES": "\n".join(f'.include "{name}"' for name in files),
            "SOURCES": "\n".join(sources(stimulus, self.constraints, self.ramp(self.constraints.transition),
                                         self.vdd, self.nodes)),
            "INSTANCES": "\n".join(self.instance_lines(netlists)), "LOADS": "\n".join(loads),
            "INITIAL": "\n".join(self.initial_lines(values)),
            "STEP": STEP * PS, "STOP": stop * PS, "MAX_STEP": STEP * PS, "WAVES": WAVES,
            "VECTORS": " ".join(f"v({node})" for node in self.nodes.values()),
        })
        enabled = [int(bool(enable or stimulus.test_enable)) for enable in stimulus.enables]
        return Deck(text, self.nodes, edges, stop, self.vdd, counts, enabled)

    def run(self, stimulus, folder, includes=None, netlists=None):
        """The deck and every net's Wave of one run."""
        folder = Path(folder)
        deck = self.deck(stimulus, folder, includes, netlists)
        nodes = list(deck.nodes.values())
        half = deck.vdd / 2

        def read(path):
            return read_crossings(path, nodes, half)

        found = self.spice.run_file(deck.text, folder, WAVES, read, name="counter")
        waves = {net: Wave(found[node]["start"], [(t, edge) for t, edge in found[node]["crossings"]])
                 for net, node in deck.nodes.items()}
        return deck, waves


@dataclass
class Wave:
    """A net of the run: its level at time zero and its 50 % crossings."""
    start: int
    crossings: list

    def level(self, at):
        return self.start ^ (sum(1 for t, _ in self.crossings if t < at) % 2)

    def share_high(self, start, stop):
        """The share of the time from start to stop that the net spends above half of VDD."""
        if stop <= start:
            raise CounterError(f"an empty window from {start} to {stop} ps")
        level, at, high = self.level(start), start, 0.0
        for t, _ in self.crossings:
            if start < t < stop:
                high += (t - at) * level
                level, at = 1 - level, t
        high += (stop - at) * level
        return high / (stop - start)


def read_crossings(path, nodes, level):
    """{node: {"start": level at time zero, 0 or 1, "crossings": [(ps, +1 or -1)]}} from a wrdata
    file with one time column and a named column a node."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise CounterError(f"{path} is empty")
    header = lines[0].split()
    wanted = ["time"] + [f"v({node})" for node in nodes]
    if [name.lower() for name in header] != [name.lower() for name in wanted]:
        raise CounterError(f"{path}: columns {header[:4]}... are not time and the {len(nodes)} nodes")
    data = numpy.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(wanted) or data.shape[0] < 2:
        raise CounterError(f"{path}: {data.shape} values, not rows of {len(wanted)}")
    time = data[:, 0] / PS
    result = {}
    for column, node in enumerate(nodes, start=1):
        result[node] = {"start": int(data[0, column] > level), "crossings": crossings(time, data[:, column], level)}
    return result


def crossings(time, volts, level):
    """[(t, +1 rise or -1 fall)] of each crossing of the level, by linear interpolation."""
    above = volts > level
    found = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = volts[index], volts[index + 1]
        t = time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)
        found.append((float(t), 1 if v1 > v0 else -1))
    return found
