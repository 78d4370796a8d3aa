"""Discovery of one cell: pins, functions, storage, stable states and arcs, as JSON."""

import json
from pathlib import Path

from . import kit, libfunction, netlist, switchlevel

from rudas.measure.arcs import constraint_arcs
from rudas.measure.delay import delay_arcs


def describe(cell_name, netlist_file=None):
    netlist_file = netlist_file or kit.netlist_path(cell=cell_name)
    cell = netlist.read_cell(cell_name, netlist_file)
    analysis = switchlevel.Analysis(cell)
    storage = analysis.storage()
    group = libfunction.storage_group(analysis) if storage["kind"] != "combinational" else \
        {"group": None, "variables": [], "attributes": {}}
    functions = libfunction.functions(analysis)

    pins = []
    for port in cell.inputs_and_outputs():
        entry = {"name": port, "direction": analysis.directions[port]}
        if port == analysis.clock:
            entry["clock"] = True
        if port in functions:
            entry["function"] = functions[port]
        pins.append(entry)

    states = [{"vector": state.vector, "values": state.values} for state in analysis.states]
    description = {
        "cell": cell_name,
        "ports": cell.ports,
        "pins": pins,
        "storage": {
            "group": group["group"],
            "variables": group["variables"],
            "attributes": group["attributes"],
            "kind": storage["kind"],
            "clock": storage["clock"],
            "clock_active": analysis.clock_active,
            "net": storage["net"],
            "inverted": storage["inverted"],
            "asynchronous": storage["asynchronous"],
            "gated_output": storage["gated"],
            "data_pins": analysis.data_pins,
        },
        "loops": analysis.loops,
        "clock_nets": sorted(analysis.direct),
        "devices": [{"name": d.name, "kind": d.kind, "nfin": d.nfin, "drain": d.drain,
                     "gate": d.gate, "source": d.source} for d in cell.devices],
        "states": states,
        "arcs": delay_arcs(analysis) + constraint_arcs(analysis),
    }
    if storage["gated"]:
        description["clock_gate"] = libfunction.clock_gate(analysis)
    return description


def write(description, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".partial")
    temporary.write_text(json.dumps(description, indent=1, sort_keys=False) + "\n")
    temporary.replace(path)


def load(path):
    return json.loads(Path(path).read_text())
