"""Switch-level analysis of a cell: stable states, storage loops, clock and asynchronous pins."""

import itertools
from collections import defaultdict, deque
from dataclasses import dataclass, field

import networkx

X = "X"
SUPPLY_VALUES = {"VDD": 1, "VSS": 0}


class SwitchLevelError(Exception):
    pass


def _on(device, gate):
    if gate == X:
        return X
    return gate == 1 if device.kind == "nmos" else gate == 0


def _lub(first, second):
    return first if first == second else X


@dataclass
class Machine:
    """The cell as switches, with the nets it stores charge on."""
    cell: object
    inputs: list
    outputs: list
    nets: list = field(init=False)
    gate_nets: set = field(init=False)
    neighbours: dict = field(init=False)

    def __post_init__(self):
        fixed = set(self.inputs) | set(SUPPLY_VALUES)
        self.nets = sorted({n for d in self.cell.devices for n in (d.drain, d.gate, d.source)} - fixed)
        self.gate_nets = {d.gate for d in self.cell.devices} - fixed
        self.neighbours = defaultdict(list)
        for device in self.cell.devices:
            self.neighbours[device.drain].append((device, device.source))
            self.neighbours[device.source].append((device, device.drain))

    def _source_value(self, net, values):
        if net in SUPPLY_VALUES:
            return SUPPLY_VALUES[net]
        if net in self.inputs:
            return values[net]
        return None

    def resolve(self, net, values):
        """Value of one net from the switches around it, with charge where nothing drives it."""
        strong, weak = set(), set()
        large, small = set(), set()
        seen = {net: True}
        queue = deque([(net, True)])
        while queue:
            node, definite = queue.popleft()
            source = self._source_value(node, values)
            if source is not None:
                (strong if definite else weak).add(source)
                if definite:
                    weak.add(source)
                continue
            charge = values[node]
            (large if node in self.gate_nets or node in self.outputs else small).add(charge)
            for device, other in self.neighbours[node]:
                state = _on(device, values[device.gate])
                if state is False:
                    continue
                path_definite = definite and state is True
                if other in seen and (seen[other] or not path_definite):
                    continue
                seen[other] = path_definite
                queue.append((other, path_definite))

        if strong:
            if len(weak) == 1:
                return next(iter(weak))
            return X
        possible = set(weak)
        possible |= large if large else small
        if len(possible) == 1:
            return next(iter(possible))
        return X

    def step(self, values, hold=()):
        new = dict(values)
        for net in self.nets:
            if net not in hold:
                new[net] = self.resolve(net, values)
        return new

    def settle(self, values, hold=(), limit=None):
        limit = limit or 4 * len(self.nets) + 8
        for _ in range(limit):
            new = self.step(values, hold)
            if new == values:
                return values
            values = new
        raise SwitchLevelError(f"{self.cell.name}: no fixed point after {limit} steps")

    def stable_states(self, vector):
        """Every stable state (net values) for one input vector."""
        start = {net: X for net in self.nets}
        start.update(vector)
        found = []
        seen = set()

        def search(values, guessed):
            values = self.settle(values, hold=guessed)
            open_nets = [n for n in sorted(self.gate_nets) if values[n] == X and n not in guessed]
            if open_nets:
                net = open_nets[0]
                for bit in (0, 1):
                    trial = dict(values)
                    trial[net] = bit
                    search(trial, guessed | {net})
                return
            if any(values[n] == X for n in self.gate_nets):
                return
            check = self.step(values)
            if any(check[n] != values[n] for n in self.gate_nets):
                return
            final = self.settle(values)
            key = tuple(final[n] for n in self.nets)
            if key not in seen and all(final[n] != X for n in self.gate_nets):
                seen.add(key)
                found.append(final)

        search(start, frozenset())
        return found

    def transition(self, values, pin, new_value, direct=None):
        """One input change, settled in unit-delay steps with the stored values as charge.

        Nets that are functions of the inputs alone (clock inverters) take their new value
        at once. Stepping them would open a transmission gate one step before its feedback
        closes, a fight that the clock tree is drawn to avoid and a switch model cannot size.
        """
        current = dict(values)
        current[pin] = new_value
        for net, table in (direct or {}).items():
            key = tuple(current[p] for p in self.inputs)
            current[net] = table[key]
        return self.settle(current, hold=frozenset(direct or ()))


def pin_directions(cell):
    """Input where a port reaches only gates, output where it reaches a channel."""
    directions = {}
    for port in cell.inputs_and_outputs():
        gates = any(d.gate == port for d in cell.devices)
        channels = any(port in (d.drain, d.source) for d in cell.devices)
        if channels and gates:
            directions[port] = "inout"
        elif channels:
            directions[port] = "output"
        elif gates:
            directions[port] = "input"
        else:
            raise SwitchLevelError(f"{cell.name}: port {port} touches no device")
    return directions


def storage_loops(cell, inputs):
    """Feedback loops as strongly connected sets of the gate-to-net drive graph."""
    fixed = set(inputs) | set(SUPPLY_VALUES)
    signal = {d.gate for d in cell.devices} | {p for p in cell.ports if p not in fixed}
    signal -= fixed
    neighbours = defaultdict(list)
    for device in cell.devices:
        neighbours[device.drain].append(device.source)
        neighbours[device.source].append(device.drain)

    def driven(device):
        reached, queue = set(), deque([device.drain, device.source])
        seen = set(queue)
        while queue:
            node = queue.popleft()
            if node in fixed:
                continue
            if node in signal:
                reached.add(node)
                continue
            for other in neighbours[node]:
                if other not in seen:
                    seen.add(other)
                    queue.append(other)
        return reached

    graph = networkx.DiGraph()
    graph.add_nodes_from(signal)
    for device in cell.devices:
        if device.gate in fixed:
            continue
        for net in driven(device):
            if net != device.gate:
                graph.add_edge(device.gate, net)
    loops = [sorted(c) for c in networkx.strongly_connected_components(graph) if len(c) > 1]
    return sorted(loops), graph


@dataclass
class State:
    vector: dict          # input pin values
    values: dict          # every net's value

    @property
    def levels(self):
        return pin_levels(self.vector)


def pin_levels(vector):
    """Input levels as a deck title writes them (CLK=0 D=1)."""
    return " ".join(f"{pin}={value}" for pin, value in vector.items())


class Analysis:
    """Discovery of one cell from its switch-level machine."""

    def __init__(self, cell):
        self.cell = cell
        self.directions = pin_directions(cell)
        self.inputs = [p for p in cell.ports if self.directions.get(p) == "input"]
        self.outputs = [p for p in cell.ports if self.directions.get(p) == "output"]
        if not self.outputs:
            raise SwitchLevelError(f"{cell.name} has no output")
        self.machine = Machine(cell, self.inputs, self.outputs)
        self.loops, self.drive_graph = storage_loops(cell, self.inputs)
        self.states = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            vector = dict(zip(self.inputs, bits))
            for values in self.machine.stable_states(vector):
                self.states.append(State(vector, values))
        for state in self.states:
            for output in self.outputs:
                if state.values[output] == X:
                    raise SwitchLevelError(f"{cell.name}: {output} is X in a stable state {state.levels}")
        self.direct = self._input_functions()
        self._transitions = {}

    def _input_functions(self):
        """Gate nets outside every loop whose value the inputs alone decide."""
        in_loops = {net for loop in self.loops for net in loop}
        downstream = set()
        for net in in_loops:
            downstream |= networkx.descendants(self.drive_graph, net)
        tables = {}
        for net in sorted(self.machine.gate_nets - in_loops - downstream):
            table = {}
            for state in self.states:
                key = tuple(state.vector[p] for p in self.inputs)
                table.setdefault(key, set()).add(state.values[net])
            if all(len(values) == 1 and X not in values for values in table.values()):
                tables[net] = {key: next(iter(values)) for key, values in table.items()}
        return tables

    # state machine

    def transition(self, state, pin, value):
        key = (id(state), pin, value)
        if key not in self._transitions:
            self._transitions[key] = self.machine.transition(state.values, pin, value, self.direct)
        return self._transitions[key]

    def loop_of(self, net):
        for loop in self.loops:
            if net in loop:
                return loop
        return None

    def output_loops(self):
        """Loops the outputs depend on: the last loop on the drive path to each output."""
        found = []
        for output in self.outputs:
            ancestors = networkx.ancestors(self.drive_graph, output)
            candidates = [loop for loop in self.loops if set(loop) & ancestors]
            best = None
            for loop in candidates:
                # the loop closest to the output: no other candidate lies between it and the output
                later = [other for other in candidates if other is not loop
                         and any(networkx.has_path(self.drive_graph, loop[0], n) for n in other)]
                if not later:
                    best = loop
            if best and best not in found:
                found.append(best)
        return found

    # storage

    def stored_value(self, state, net=None):
        value = state.values[net or self.state_net]
        return 1 - value if self.polarity_inverted else value

    def _determined_levels(self, net):
        """Pin levels under which the stored net is a function of the inputs alone."""
        found = {}
        for pin in self.inputs:
            for level in (0, 1):
                table = {}
                for state in self.states:
                    if state.vector[pin] == level:
                        table.setdefault(tuple(sorted(state.vector.items())), set()).add(state.values[net])
                if table and all(len(values) == 1 for values in table.values()):
                    found[pin] = ({key: next(iter(values)) for key, values in table.items()}, level)
        return found

    def storage(self):
        """The output's storage loop, its state net and polarity, the clock with its active edge
        or level, the asynchronous pins with their levels, the data pins and a gated output. A cell
        without a loop is combinational: no clock, and every input a data pin."""
        if not self.loops:
            self.state_net, self.polarity_inverted, self._gated = None, False, None
            self.async_level, self.asynchronous = {}, []
            self.clock, self.kind, self.clock_active = None, "combinational", None
            self.data_pins = list(self.inputs)
            return {"loop": None, "net": None, "inverted": False, "clock": None, "kind": "combinational",
                    "output": self.outputs[0], "gated": None, "asynchronous": {}}
        loops = self.output_loops()
        if len(loops) != 1:
            raise SwitchLevelError(f"{self.cell.name}: {len(loops)} output loops, expected 1")
        loop = loops[0]
        output = self.outputs[0]
        net = loop[0]
        self.state_net = net

        # forcing pins: at one level the loop is a function of the inputs
        determined = self._determined_levels(net)
        candidates = {pin: level for pin, (table, level) in determined.items()}
        asynchronous, enables = {}, {}
        for pin, (table, level) in determined.items():
            others = [o for o in candidates if o != pin]
            values = {value for key, value in table.items()
                      if all(dict(key)[o] != candidates[o] for o in others)}
            if len(values) == 1:
                asynchronous[pin] = level
            else:
                enables[pin] = level
        if len(enables) > 1:
            raise SwitchLevelError(f"{self.cell.name}: more than one enable pin: {sorted(enables)}")
        self.async_level = asynchronous
        self.asynchronous = list(asynchronous)

        # polarity: the output function takes the variable positively
        self.polarity_inverted = self._output_negative(output)

        if enables:
            clock, edge = next(iter(enables.items()))
            kind = "latch"
        else:
            clock, edge = self._edge_clock(net)
            kind = "ff"
        self.clock, self.kind, self.clock_active = clock, kind, edge
        self.data_pins = [p for p in self.inputs if p != clock and p not in asynchronous]

        self._gated = output if kind == "latch" and self._gated_output(output, clock) else None
        return {"loop": loop, "net": net, "inverted": self.polarity_inverted, "clock": clock,
                "kind": kind, "output": output, "gated": self._gated, "asynchronous": dict(asynchronous)}

    def _output_negative(self, output):
        ones = zeros = 0
        for state in self.states:
            if state.values[output] == state.values[self.state_net]:
                ones += 1
            else:
                zeros += 1
        return zeros > ones

    def _gated_output(self, output, clock):
        """The output follows the stored value only at one clock level (a clock gate)."""
        return any(self.stored_value(s) != s.values[output] for s in self.states)

    def _edge_clock(self, net):
        """The pin whose single edge moves the stored value, with async pins inactive."""
        moves = defaultdict(set)
        for state in self.states:
            if any(state.vector[p] == level for p, level in self.async_level.items()):
                continue
            for pin in self.inputs:
                if pin in self.async_level:
                    continue
                new = 1 - state.vector[pin]
                after = self.transition(state, pin, new)[net]
                if after != X and after != state.values[net]:
                    moves[pin].add(new)
        if len(moves) != 1 or len(next(iter(moves.values()))) != 1:
            raise SwitchLevelError(f"{self.cell.name}: stored value moves on {dict(moves)}, not one clock edge")
        pin, edges = next(iter(moves.items()))
        return pin, next(iter(edges))

    def data_ones(self):
        """Data-pin vectors that leave the stored value at 1: after the active clock edge of a
        flop, or while a latch is open."""
        table = {}
        for state in self.states:
            if any(state.vector[p] == level for p, level in self.async_level.items()):
                continue
            active = state.vector[self.clock] == self.clock_active
            if self.kind == "latch" and active:
                value = self.stored_value(state)
            elif self.kind == "ff" and not active:
                after = self.transition(state, self.clock, self.clock_active)[self.state_net]
                if after == X:
                    raise SwitchLevelError(f"{self.cell.name}: clock edge leaves the state X from {state.levels}")
                value = 1 - after if self.polarity_inverted else after
            else:
                continue
            table.setdefault(tuple(state.vector[p] for p in self.data_pins), set()).add(value)
        if self.kind == "ff" and any(len(values) > 1 for values in table.values()):
            raise SwitchLevelError(f"{self.cell.name}: next state depends on more than {self.data_pins}")
        return {key for key, values in table.items() if values == {1}}

    def forced_values(self, pin):
        """Stored values while this asynchronous pin alone acts."""
        levels = self.async_level
        return {self.stored_value(s) for s in self.states if s.vector[pin] == levels[pin]
                and all(s.vector[o] != levels[o] for o in levels if o != pin)}

    def both_forced(self):
        """Stored values of the state net and of its complement while every asynchronous pin acts."""
        both = [s for s in self.states if all(s.vector[p] == level for p, level in self.async_level.items())]
        complement = self.complement_net()
        return {self.stored_value(s) for s in both}, {self.stored_value(s, complement) for s in both}

    def complement_net(self):
        """The loop net that holds the complement of the state net while no asynchronous pin acts.
        It carries the second variable of the storage group, taken with the same polarity as the
        first, so that the two variables are complements in every such state."""
        quiet = [s for s in self.states
                 if not any(s.vector[p] == level for p, level in self.async_level.items())]
        for net in self.loop_of(self.state_net):
            if net != self.state_net and all(s.values[net] == 1 - s.values[self.state_net] for s in quiet):
                return net
        raise SwitchLevelError(f"{self.cell.name}: no net of the loop {self.loop_of(self.state_net)} holds "
                               f"the complement of {self.state_net}")

    @property
    def gated_output(self):
        return getattr(self, "_gated", None)

    def next_state_table(self):
        """Stored value after the capturing edge (flop) or at closing (latch), by input vector."""
        table = {}
        for state in self.states:
            if any(state.vector[p] == level for p, level in self.async_level.items()):
                continue
            if self.kind == "ff":
                if state.vector[self.clock] == self.clock_active:
                    continue
                after = self.transition(state, self.clock, self.clock_active)
            else:
                if state.vector[self.clock] != self.clock_active:
                    continue
                after = self.transition(state, self.clock, 1 - self.clock_active)
            value = (1 - after[self.state_net]) if self.polarity_inverted else after[self.state_net]
            key = tuple(sorted((p, v) for p, v in state.vector.items() if p != self.clock))
            if table.get(key, value) != value:
                raise SwitchLevelError(f"{self.cell.name}: captured value depends on the stored one at {key}")
            table[key] = value
        return table
