"""Switch-level analysis: stable states, storage, functions and sensitised arcs of a cell."""

import itertools
from collections import defaultdict, deque
from dataclasses import dataclass, field

import networkx

from . import boolean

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


@dataclass
class Function:
    """An output's truth table over the input pins it needs, then the stored value if it needs it."""
    pins: list
    stored: bool
    ones: set
    free: set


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
                    raise SwitchLevelError(f"{cell.name}: {output} is X in a stable state {state.vector}")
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

    def _var(self, state, net=None):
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
        or level, the asynchronous pins with their levels, the data pins and a gated output."""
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
        return any(self._var(s) != s.values[output] for s in self.states)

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
                value = self._var(state)
            elif self.kind == "ff" and not active:
                after = self.transition(state, self.clock, self.clock_active)[self.state_net]
                if after == X:
                    raise SwitchLevelError(f"{self.cell.name}: clock edge leaves the state X from {state.vector}")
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
        return {self._var(s) for s in self.states if s.vector[pin] == levels[pin]
                and all(s.vector[o] != levels[o] for o in levels if o != pin)}

    def both_forced(self):
        """Stored values of the state net and of its complement while every asynchronous pin acts."""
        both = [s for s in self.states if all(s.vector[p] == level for p, level in self.async_level.items())]
        complement = self.complement_net()
        return {self._var(s) for s in both}, {self._var(s, complement) for s in both}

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

    # clock gate

    def gate_form(self):
        """How the gated output joins clock and latch: "and" for the clock AND a latch open at
        clock low, "or" for the clock OR the complement of a latch open at clock high."""
        output, clock = self.gated_output, self.clock
        if self.clock_active == 0 and all(s.values[output] == (s.vector[clock] & self._var(s)) for s in self.states):
            return "and"
        if self.clock_active == 1 and all(s.values[output] == (s.vector[clock] | (1 - self._var(s)))
                                          for s in self.states):
            return "or"
        raise SwitchLevelError(f"{self.cell.name}: {output} is neither {clock} AND the latch nor {clock} OR "
                               "its complement")

    def held_values(self, order):
        """Stored values found at each vector of the pins in order."""
        found = {}
        for state in self.states:
            found.setdefault(tuple(state.vector[pin] for pin in order), set()).add(self._var(state))
        return found

    # functions

    def output_functions(self):
        """Each output over the inputs and the stored value, unseen combinations free."""
        functions = {}

        # None stands for the stored value
        stored = [None] if self.loops else []
        names = list(self.inputs) + stored
        for output in self.outputs:
            table = {}
            for state in self.states:
                key = tuple(state.vector[p] for p in self.inputs) + tuple(self._var(state) for _ in stored)
                table.setdefault(key, set()).add(state.values[output])
            if any(len(values) != 1 for values in table.values()):
                raise SwitchLevelError(f"{self.cell.name}: {output} is not a function of the inputs"
                                       f"{' and the stored value' if stored else ''}")
            table = {key: next(iter(values)) for key, values in table.items()}

            support, projected = boolean.support(table, names)
            ones = {key for key, value in projected.items() if value == 1}
            free = set(itertools.product((0, 1), repeat=len(support))) - set(projected)
            functions[output] = Function([n for n in support if n is not None], None in support, ones, free)
        return functions

    # sensitisation

    def _edge(self, before, after):
        return "rise" if after > before else "fall"

    def _minterm(self, vector, drop):
        return {p: vector[p] for p in self.inputs if p not in drop}

    def delay_records(self):
        """Every single input change that moves an output, with its side inputs and state."""
        records = []
        for index, state in enumerate(self.states):
            for pin in self.inputs:
                new = 1 - state.vector[pin]
                after = self.transition(state, pin, new)
                for output in self.outputs:
                    before_value, after_value = state.values[output], after[output]
                    if after_value == X:
                        raise SwitchLevelError(
                            f"{self.cell.name}: {output} goes to X when {pin} changes from {state.vector}")
                    if after_value != before_value:
                        records.append({"state": index, "output": output, "pin": pin,
                                        "edge": "rise" if new else "fall",
                                        "output_edge": self._edge(before_value, after_value)})
        return records

    def _delay_type(self, record):
        pin = record["pin"]
        if pin == self.clock and not (self.kind == "latch" and record["output"] == self.gated_output):
            active = self.clock_active
            if (record["edge"] == "rise") != bool(active):
                raise SwitchLevelError(f"{self.cell.name}: {record['output']} moves on the inactive {pin} edge")
            return "rising_edge" if active else "falling_edge"
        if pin in self.async_level:
            return "preset" if record["output_edge"] == "rise" else "clear"
        return "combinational"

    def delay_arcs(self):
        groups = {}
        for record in self.delay_records():
            kind = self._delay_type(record)
            state = self.states[record["state"]]
            drop = {record["pin"]}
            if kind in ("rising_edge", "falling_edge"):
                drop |= set(self.data_pins)
            side = self._minterm(state.vector, drop)
            key = (record["output"], record["pin"], kind)
            group = groups.setdefault(key, {"records": [], "minterms": {}})
            group["records"].append(record)
            entry = group["minterms"].setdefault(tuple(sorted(side.items())), {"side": side, "cases": []})
            entry["cases"].append(record)

        arcs = []
        for (output, pin, kind), group in groups.items():
            same = {r["edge"] == r["output_edge"] for r in group["records"]}
            sense = "positive_unate" if same == {True} else "negative_unate" if same == {False} else "non_unate"
            minterms = []
            for entry in group["minterms"].values():
                edges = sorted({c["output_edge"] for c in entry["cases"]})
                minterms.append({"side": entry["side"], "when": boolean.minterm_text(entry["side"]),
                                 "output_edges": edges, "cases": entry["cases"]})
            if kind == "combinational" and any(len(m["output_edges"]) == 1 for m in minterms):
                arcs += self._one_edge_arcs(output, pin, sense, minterms)
                continue
            arcs.append(self._arc(output, pin, kind, sense, minterms))
        return arcs

    def _one_edge_arcs(self, output, pin, sense, minterms):
        """Where some side state passes only one output edge, each edge is an arc of its own
        with one conditional group per minterm that passes it, and the default `combinational`
        arc holds the worst of both, taken from those groups (ICGx1 CLK to GCLK)."""
        arcs = []
        for edge in ("rise", "fall"):
            if any(edge in m["output_edges"] for m in minterms):
                arcs.append(dict(self._arc(output, pin, f"combinational_{edge}", sense, minterms, edge),
                                 default=False))
        default = {"side": {}, "when": boolean.minterm_text({}), "output_edges": ["fall", "rise"], "cases": []}
        arcs.append({"pin": output, "related_pin": pin, "timing_type": "combinational", "timing_sense": sense,
                     "tables": ["cell_rise", "rise_transition", "cell_fall", "fall_transition"],
                     "minterms": [default], "default_of": [arc["timing_type"] for arc in arcs]})
        return arcs

    def _arc(self, output, pin, kind, sense, minterms, only_edge=None):
        chosen = []
        for minterm in minterms:
            if only_edge and only_edge not in minterm["output_edges"]:
                continue
            cases = [c for c in minterm["cases"] if not only_edge or c["output_edge"] == only_edge]
            chosen.append(dict(minterm, cases=cases,
                               output_edges=sorted({c["output_edge"] for c in cases})))
        tables = []
        edges = {edge for m in chosen for edge in m["output_edges"]}
        for edge in ("rise", "fall"):
            if edge in edges:
                tables += [f"cell_{edge}", f"{edge}_transition"]
        return {"pin": output, "related_pin": pin, "timing_type": kind, "timing_sense": sense,
                "tables": tables, "minterms": chosen}

    @property
    def gated_output(self):
        return getattr(self, "_gated", None)

    def _moves(self, state, pin, values):
        """Apply a sequence of values to one pin; report whether the state or an output moved."""
        current = state.values
        moved = False
        for value in values:
            current = self.machine.transition(current, pin, value, self.direct)
            if any(current[o] != state.values[o] for o in self.outputs):
                moved = True
        if current[self.state_net] == X or any(current[n] == X for n in self.machine.gate_nets):
            raise SwitchLevelError(f"{self.cell.name}: a pulse on {pin} leaves X from {state.vector}")
        return moved or current[self.state_net] != state.values[self.state_net]

    def constraint_arcs(self):
        arcs = []
        inactive = {p: 1 - level for p, level in self.async_level.items()}

        def active_async(vector):
            return any(vector[p] == level for p, level in self.async_level.items())

        # setup and hold against the capturing or closing edge
        if self.kind == "ff":
            edge = self.clock_active
        else:
            edge = 1 - self.clock_active
        suffix = "rising" if edge else "falling"
        capture = self.next_state_table()
        for pin in self.data_pins:
            minterms = {}
            for key, value in capture.items():
                vector = dict(key)
                flipped = dict(vector, **{pin: 1 - vector[pin]})
                if capture[tuple(sorted(flipped.items()))] == value:
                    continue
                side = {p: vector[p] for p in self.inputs if p not in (pin, self.clock)}
                minterms.setdefault(tuple(sorted(side.items())), side)
            if minterms:
                entries = [{"side": side, "when": boolean.minterm_text(side)} for side in minterms.values()]
                for kind in ("setup", "hold"):
                    arcs.append({"pin": pin, "related_pin": self.clock, "timing_type": f"{kind}_{suffix}",
                                 "tables": ["rise_constraint", "fall_constraint"], "minterms": entries})

        # recovery and removal on the release of an asynchronous pin
        for pin, level in self.async_level.items():
            forced = {self._var(s) for s in self.states if s.vector[pin] == level
                      and not any(s.vector[o] == lv for o, lv in self.async_level.items() if o != pin)}
            minterms = {}
            for key, value in capture.items():
                vector = dict(key)
                if value in forced:
                    continue
                side = {p: vector[p] for p in self.inputs if p not in (pin, self.clock)}
                minterms.setdefault(tuple(sorted(side.items())), side)
            if minterms:
                table = "rise_constraint" if level == 0 else "fall_constraint"
                entries = [{"side": side, "when": boolean.minterm_text(side)} for side in minterms.values()]
                for kind in ("recovery", "removal"):
                    arcs.append({"pin": pin, "related_pin": self.clock, "timing_type": f"{kind}_{suffix}",
                                 "tables": [table], "minterms": entries})

        arcs += self.non_sequential_arcs()

        # minimum pulse width on the clock and the asynchronous pins
        for pin in [self.clock] + list(self.async_level):
            pulses = {}
            for index, state in enumerate(self.states):
                others = [p for p in self.async_level if p != pin]
                if any(state.vector[p] == self.async_level[p] for p in others):
                    continue
                start = state.vector[pin]
                if pin in self.async_level and start == self.async_level[pin]:
                    continue
                if self._moves(state, pin, [1 - start, start]):
                    table = "rise_constraint" if start == 0 else "fall_constraint"
                    side = {p: state.vector[p] for p in self.inputs if p != pin}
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

    def release_race(self, state, pin, related):
        """Storage and output nets that end differently when pin is released before related
        rather than after it, from a state where both act: (net, value if pin first, value if
        related first) for each, or an empty set when the order does not matter."""
        nets = sorted({net for loop in self.loops for net in loop} | set(self.outputs))
        ends = []
        for order in ((pin, related), (related, pin)):
            values = state.values
            for name in order:
                values = self.machine.transition(values, name, 1 - self.async_level[name], self.direct)
            if any(values[net] == X for net in nets):
                raise SwitchLevelError(f"{self.cell.name}: releasing {' then '.join(order)} from "
                                       f"{state.vector} leaves X")
            ends.append(values)
        return frozenset((net, ends[0][net], ends[1][net]) for net in nets if ends[0][net] != ends[1][net])

    def non_sequential_arcs(self):
        """Setup and hold between the releases of two asynchronous pins, where the order of the
        releases decides the stored value. The when keeps only the side pins that change which
        nets the order decides, and how."""
        arcs = []
        for pin, related in itertools.permutations(self.async_level, 2):
            others = [p for p in self.async_level if p not in (pin, related)]
            side_pins = [p for p in self.inputs if p not in (pin, related) and p not in others]
            races = {}
            for index, state in enumerate(self.states):
                vector = state.vector
                if vector[pin] != self.async_level[pin] or vector[related] != self.async_level[related]:
                    continue
                if any(vector[p] == self.async_level[p] for p in others):
                    continue
                key = tuple(vector[p] for p in side_pins)
                race = self.release_race(state, pin, related)
                if races.setdefault(key, (race, []))[0] != race:
                    raise SwitchLevelError(f"{self.cell.name}: the {pin}/{related} release order decides "
                                           f"different nets in stored states of {dict(zip(side_pins, key))}")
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
            edge = "rising" if self.async_level[related] == 0 else "falling"
            table = "rise_constraint" if self.async_level[pin] == 0 else "fall_constraint"
            for kind in ("non_seq_setup", "non_seq_hold"):
                arcs.append({"pin": pin, "related_pin": related, "timing_type": f"{kind}_{edge}",
                             "tables": [table], "minterms": list(minterms.values())})
        return arcs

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
