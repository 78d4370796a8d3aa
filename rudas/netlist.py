"""Reading the kit's extracted cell netlists: topology, net aliases and the simulation copy."""

import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import networkx


class NetlistError(Exception):
    pass


SUPPLIES = ("VDD", "VSS")


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list          # logical lines, continuations joined


@dataclass
class Device:
    name: str
    kind: str            # nmos or pmos
    model: str
    nfin: int
    drain: str
    gate: str
    source: str
    bulk: str

    def channel(self):
        return frozenset((self.drain, self.source))


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    aliases: dict = field(default_factory=dict)     # net -> node names it was made from
    inner: dict = field(default_factory=dict)       # net -> [(instance, inner node)]

    @property
    def nets(self):
        return sorted(self.aliases)

    def pin(self, name):
        for port in self.ports:
            if port.upper() == name.upper():
                return port
        raise NetlistError(f"{self.name} has no pin {name}")

    def inputs_and_outputs(self):
        return [port for port in self.ports if port.upper() not in SUPPLIES]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_subckts(text):
    """Every .subckt of a SPICE file by name."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subckt {words[1]} opens inside {current.name}")
            if len(words) < 2:
                raise NetlistError("subckt line without a name")
            current = Subckt(words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f"subckt {current.name} is never closed")
    return subckts


_cache = {}


def kit_subckts(path):
    path = Path(path)
    key = (str(path), path.stat().st_mtime)
    if key not in _cache:
        _cache.clear()
        _cache[key] = read_subckts(path.read_text())
    return _cache[key]


def _strip_comment(line):
    return line.split("$", 1)[0].strip()


def instances(subckt):
    """(instance, master, nodes) for every X line."""
    found = []
    for line in subckt.lines:
        words = _strip_comment(line).split()
        if words and words[0][0] in "xX":
            found.append((words[0], words[-1], words[1:-1]))
    return found


def _parameters(words):
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return params


def _device(words, source):
    if len(words) < 6:
        raise NetlistError(f"short device line in {source}: {' '.join(words)}")
    model = words[5]
    if model.lower().startswith("nmos"):
        kind = "nmos"
    elif model.lower().startswith("pmos"):
        kind = "pmos"
    else:
        raise NetlistError(f"unknown device model {model} in {source}")
    params = _parameters(words[6:])
    if "nfin" not in params:
        raise NetlistError(f"device {words[0]} in {source} has no nfin")
    return Device(words[0], kind, model, int(float(params["nfin"])), *words[1:5])


class _Union:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def _resistor_groups(subckt):
    """Nodes of a PM_ subcircuit joined through its resistors."""
    union = _Union()
    for port in subckt.ports:
        union.find(port)
    for line in subckt.lines:
        words = _strip_comment(line).split()
        if words and words[0][0] in "rR":
            union.join(words[1], words[2])
        elif words and words[0][0] in "cC":
            union.find(words[1])
            union.find(words[2])
    return union


def read_cell(name, path):
    """Topology of one kit cell: devices on collapsed nets, with every alias kept."""
    subckts = kit_subckts(path)
    if name not in subckts:
        raise NetlistError(f"{name} is not in {path}")
    main = subckts[name]
    if not main.ports:
        raise NetlistError(f"{name} has no ports")

    union = _Union()
    ports = {port.upper(): port for port in main.ports}
    canonical = {}

    def node(text):
        upper = text.upper()
        return ports.get(upper, text)

    for port in main.ports:
        union.find(port)

    devices = []
    for line in main.lines:
        words = _strip_comment(line).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "mM":
            device = _device(words, name)
            device.drain, device.gate, device.source, device.bulk = (
                node(device.drain), node(device.gate), node(device.source), node(device.bulk))
            for net in (device.drain, device.gate, device.source, device.bulk):
                union.find(net)
            devices.append(device)
    if not devices:
        raise NetlistError(f"{name} has no transistors")

    for instance, master, nodes in instances(main):
        if master not in subckts:
            raise NetlistError(f"{name} instantiates unknown subckt {master}")
        sub = subckts[master]
        if len(nodes) != len(sub.ports):
            raise NetlistError(f"{instance} of {master} has {len(nodes)} nodes, needs {len(sub.ports)}")
        groups = _resistor_groups(sub)
        mapping = {port: node(outer) for port, outer in zip(sub.ports, nodes)}
        ground = sub.ports[0]
        net_name = master.split("%", 1)[1] if "%" in master else master
        roots = defaultdict(list)
        for port in sub.ports[1:]:
            roots[groups.find(port)].append(port)
        for members in roots.values():
            first = mapping[members[0]]
            for member in members[1:]:
                union.join(mapping[member], first)
        for port in sub.ports[1:]:
            canonical.setdefault(union.find(mapping[port]), net_name)
        # inner nodes belong to the net of a port in their resistor group
        for inner_node in groups.parent:
            if inner_node in sub.ports or inner_node == ground:
                continue
            root = groups.find(inner_node)
            port = next((p for p in sub.ports[1:] if groups.find(p) == root), None)
            if port is not None:
                canonical.setdefault(("inner", instance, inner_node), union.find(mapping[port]))

    # name every collapsed net
    members = defaultdict(list)
    for item in list(union.parent):
        members[union.find(item)].append(item)
    names = {}
    for root, items in members.items():
        port = next((item for item in items if item in main.ports), None)
        if port:
            names[root] = port
        elif root in canonical:
            names[root] = canonical[root]
        else:
            names[root] = sorted(items)[0]
    used = defaultdict(int)
    for root in sorted(names, key=str):
        used[names[root]] += 1
    for root, label in list(names.items()):
        if used[label] > 1 and label not in main.ports:
            names[root] = f"{label}_{sorted(members[root])[0]}"

    aliases = {names[root]: sorted(items) for root, items in members.items()}
    inner_nodes = defaultdict(list)
    for key, root in canonical.items():
        if isinstance(key, tuple) and key[0] == "inner":
            inner_nodes[names[union.find(root)]].append((key[1], key[2]))

    for device in devices:
        device.drain = names[union.find(device.drain)]
        device.gate = names[union.find(device.gate)]
        device.source = names[union.find(device.source)]
        device.bulk = names[union.find(device.bulk)]

    for supply in SUPPLIES:
        if supply not in ports:
            raise NetlistError(f"{name} has no {supply} port")
    return Cell(name, list(main.ports), devices, aliases,
                {net: sorted(items) for net, items in inner_nodes.items()})


# Simulation copy

def simulation_netlist(name, path):
    """The cell and its PM_ subcircuits as text for ngspice: M renamed to N, W dropped."""
    subckts = kit_subckts(path)
    if name not in subckts:
        raise NetlistError(f"{name} is not in {path}")
    order = []
    seen = set()

    def visit(subckt_name):
        if subckt_name in seen:
            return
        seen.add(subckt_name)
        if subckt_name not in subckts:
            raise NetlistError(f"{name} needs unknown subckt {subckt_name}")
        for _, master, _ in instances(subckts[subckt_name]):
            visit(master)
        order.append(subckt_name)

    visit(name)
    out = [f"* {name} from {Path(path).name}: devices renamed M to N and W dropped for BSIM-CMG"]
    width = re.compile(r"\s[wW]=\S+")
    for subckt_name in order:
        sub = subckts[subckt_name]
        out.append(f".subckt {sub.name} {' '.join(sub.ports)}")
        for line in sub.lines:
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line[0] in "mM":
                line = "N" + line[1:]
                line = width.sub("", line)
            out.append(line)
        out.append(".ends")
    return "\n".join(out) + "\n"


# Schematic comparison

def read_schematic_cell(name, path):
    """Devices of the same cell in the kit's .cdl."""
    text = Path(path).read_text()
    subckts = read_subckts(text)
    match = {key.upper(): key for key in subckts}
    if name.upper() not in match:
        raise NetlistError(f"{name} is not in {path}")
    sub = subckts[match[name.upper()]]
    devices = []
    for line in sub.lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "mM":
            devices.append(_device(words, name))
    if not devices:
        raise NetlistError(f"{name} in {path} has no transistors")
    return Cell(name, sub.ports, devices)


def merge_fingers(devices):
    """Parallel devices of one type, gate and channel become one, with nfin summed."""
    merged = {}
    for device in devices:
        key = (device.kind, device.gate, device.channel())
        if key in merged:
            merged[key].nfin += device.nfin
        else:
            merged[key] = Device(device.name, device.kind, device.model, device.nfin,
                                 device.drain, device.gate, device.source, device.bulk)
    return list(merged.values())


def device_graph(cell):
    ports = {port.upper() for port in cell.ports}
    graph = networkx.Graph()
    for device in merge_fingers(cell.devices):
        node = ("device", device.name)
        graph.add_node(node, label=(device.kind, device.nfin))
        for terminal, net in (("gate", device.gate), ("channel", device.drain),
                              ("channel", device.source)):
            net_node = ("net", net.upper())
            label = net.upper() if net.upper() in ports else "internal"
            graph.add_node(net_node, label=("net", label))
            if graph.has_edge(node, net_node):
                graph[node][net_node]["terminals"].add(terminal)
            else:
                graph.add_edge(node, net_node, terminals={terminal})
    for u, v, data in graph.edges(data=True):
        data["terminals"] = tuple(sorted(data["terminals"]))
    return graph


def isomorphic(layout_cell, schematic_cell):
    """Collapsed .sp topology against the .cdl, fingers merged, pin names without case."""
    first = device_graph(layout_cell)
    second = device_graph(schematic_cell)
    pins_first = sorted(p.upper() for p in layout_cell.ports)
    pins_second = sorted(p.upper() for p in schematic_cell.ports)
    if pins_first != pins_second:
        return False
    return networkx.is_isomorphic(
        first, second,
        node_match=lambda a, b: a["label"] == b["label"],
        edge_match=lambda a, b: a["terminals"] == b["terminals"],
    )
