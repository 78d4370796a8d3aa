"""The tables of one cell, gathered from its task results, as rudas liberty reads them."""

import json
from pathlib import Path

from rudas import kit, libfunction, netlist, switchlevel
from rudas.measure.capacitance import written
from rudas.measure.common import CharacteriseError
from rudas.measure.leakage import leakage_groups
from rudas.measure.release import RELEASE_KINDS
from rudas.measure.tasks import TASKS


def assemble(cell_name, corner_name, parts):
    """The cell JSON that rudas liberty writes, from the discovery and the task results."""
    by_task = {}
    for part in parts:
        if part.get("cell") != cell_name or part.get("corner") != corner_name:
            raise CharacteriseError(f"a {part.get('task')} part is for {part.get('cell')} at "
                                    f"{part.get('corner')}, not {cell_name} at {corner_name}")
        if part["task"] in by_task:
            raise CharacteriseError(f"two {part['task']} parts for {cell_name}")
        by_task[part["task"]] = part
    missing = [task for task in TASKS if task not in by_task]
    if missing:
        raise CharacteriseError(f"{cell_name}: no {', '.join(missing)} results")

    cell = netlist.read_cell(cell_name, kit.netlist_path())
    analysis = switchlevel.Analysis(cell)
    storage = analysis.storage()
    functions = libfunction.functions(analysis)
    pins = []
    capacitance = by_task["capacitance"]["pins"]
    # the greatest input transition of the cell's delay tables, as the kit gives every input pin
    transitions = [table["index_1"][-1] for item in by_task["delay"]["timing"] for table in item["tables"].values()]
    for port in cell.inputs_and_outputs():
        direction = analysis.directions[port]
        entry = {"name": port, "direction": direction}
        if port == analysis.clock:
            entry["clock"] = True
        if direction == "input":
            entry.update(written(capacitance[port], f"{cell_name} pin {port}"))
            if not transitions:
                raise CharacteriseError(f"{cell_name}: no delay table gives the input pins a max_transition")
            entry["max_transition"] = max(transitions)
        else:
            entry["function"] = functions[port]
            entry["max_capacitance"] = by_task["delay"]["max_capacitance"]
        pins.append(entry)
    groups = [libfunction.storage_group(analysis)] if storage["kind"] != "combinational" else []
    cell_attributes, pin_attributes = {}, {}
    if storage["gated"]:
        gate = libfunction.clock_gate(analysis)
        for entry in pins:
            if entry["name"] == storage["gated"]:
                entry["state_function"] = gate["state_function"]
                del entry["function"]
        pins.append({"name": gate["internal_pin"], "direction": "internal", "internal_node": gate["internal_pin"]})
        groups = [gate["statetable"]]
        cell_attributes, pin_attributes = gate["cell_attributes"], gate["pin_attributes"]

    timing = []
    for task in ("delay", "setup", "hold", "pulse") + tuple(RELEASE_KINDS):
        for item in by_task[task]["timing"]:
            entry = {key: item[key] for key in ("pin", "related_pin", "timing_type", "when")}
            if item.get("timing_sense"):
                entry["timing_sense"] = item["timing_sense"]
            if entry["when"] is not None:
                entry["sdf_cond"] = libfunction.sdf_condition(entry["when"])
            entry["tables"] = {name: dict(table, values=_rounded(table["values"]))
                               for name, table in item["tables"].items()}
            timing.append(entry)
    leakage, cell_leakage = leakage_groups([(entry["state"], entry["power_nw"])
                                            for entry in by_task["leakage"]["leakage"]])
    return {
        "cell": cell_name,
        "corner": corner_name,
        "area": kit.cell_area(cell_name),
        "cell_leakage_power": cell_leakage,
        "leakage": leakage,
        "pins": pins,
        "storage": groups,
        "cell_attributes": cell_attributes,
        "pin_attributes": pin_attributes,
        "timing": timing,
    }


def _rounded(values):
    if isinstance(values, list):
        return [_rounded(v) for v in values]
    return round(float(values), 4)


def main_assemble(cell_name, corner_name, part_paths, out):
    parts = [json.loads(Path(path).read_text()) for path in part_paths]
    cell = assemble(cell_name, corner_name, parts)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(cell, indent=1) + "\n")
    print(f"{cell_name} {corner_name}: {len(cell['timing'])} timing groups -> {out}")
