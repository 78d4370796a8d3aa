"""The counter's combinational cells aged by the counter's own activity.

Each combinational instance of the mapped counter is stressed by its own input nets: the share of
time each spends above half of VDD in the fresh ngspice run of the counter
(build/stress/counter_activity.toml, rudas/pathcheck.py) is the probability of that pin, the inputs
drawn independently as the stress stage draws a cell without a clock (rudas/stress.py), so each
transistor's alpha and delta-VT follow from them and the mission profile's BTI constants and
stress time. A storage cell (the flops and the clock gate) takes the mission profile's vector, the
one its aged Liberty was made for.

The aged model of a combinational cell is made at the greatest shift of each of its transistors
over the cell's instances: no instance is stressed more than the model in any transistor. Where
one instance holds the greatest shift of every transistor, the model is that instance; otherwise
the report names the instance behind each transistor.
"""

import json
import math
import tomllib
from pathlib import Path

from rudas import kit, netlist, stress, switchlevel


class CounterAgeError(Exception):
    pass


def read_activity(path):
    """{instance: (cell, {pin: share of time high})} of the counter activity file."""
    path = Path(path)
    if not path.is_file():
        raise CounterAgeError(f"{path} does not exist: `make counter-paths` writes it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CounterAgeError(f"{path} is garbled: {error}") from error
    instances = data.get("instances")
    if not isinstance(instances, dict) or not instances:
        raise CounterAgeError(f"{path} is garbled: it has no instances")
    found = {}
    for name, entry in instances.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("cell"), str):
            raise CounterAgeError(f"{path} is garbled: instance {name} has no cell")
        pins = {}
        for pin, share in entry.items():
            if pin == "cell":
                continue
            if isinstance(share, bool) or not isinstance(share, (int, float)) or not math.isfinite(share) \
                    or not 0.0 <= share <= 1.0:
                raise CounterAgeError(f"{path}: instance {name} pin {pin} has the share {share!r}, "
                                      f"not a number from 0 to 1")
            pins[pin] = float(share)
        found[name] = (entry["cell"], pins)
    return found


def instance_devices(cell_name, pins, profile):
    """[{device, type, gate, alpha, dvt, ...}] of one combinational instance whose input pins are
    high for the shares given."""
    cell = netlist.read_cell(cell_name, kit.netlist_path())
    analysis = switchlevel.Analysis(cell)
    if analysis.storage()["kind"] != "combinational":
        raise CounterAgeError(f"{cell_name} stores a value; it takes the mission profile's vector")
    missing = [pin for pin in analysis.inputs if pin not in pins]
    if missing:
        raise CounterAgeError(f"{cell_name}: the activity has no share for input {missing[0]}")
    shares = stress.stationary(analysis, {pin: pins[pin] for pin in analysis.inputs})
    devices = stress.device_alphas(cell, shares)
    for device in devices:
        device.update(stress.delta_vt(device["alpha"], profile))
    return devices


def envelope(instances):
    """The greatest shift of each transistor over a cell's instances ({instance: {device: dVT}}):
    ({device: dVT}, {device: the instance holding it}, the instance holding every one or None).
    Of equal shifts the first instance in name order is named."""
    if not instances:
        raise CounterAgeError("a cell with no instance has no envelope")
    names = sorted(instances)
    devices = list(instances[names[0]])
    for name in names[1:]:
        if sorted(instances[name]) != sorted(devices):
            raise CounterAgeError(f"instances {names[0]} and {name} do not have the same transistors")
    shifts, holder = {}, {}
    for device in devices:
        best = max(names, key=lambda name: (instances[name][device], -names.index(name)))
        shifts[device], holder[device] = instances[best][device], best
    whole = next((name for name in names
                  if all(instances[name][device] == shifts[device] for device in devices)), None)
    return shifts, holder, whole


def counter_stress(activity, profile, storage_vector):
    """{"instances": {...}, "cells": {...}} for the counter: each instance's shifts and where they
    came from, and each combinational cell's envelope. storage_vector(cell) gives a storage
    cell's mission vector."""
    instances, by_cell = {}, {}
    for name, (cell_name, pins) in sorted(activity.items()):
        kit.check_cells([cell_name])
        cell = netlist.read_cell(cell_name, kit.netlist_path())
        if switchlevel.Analysis(cell).storage()["kind"] == "combinational":
            devices = instance_devices(cell_name, pins, profile)
            instances[name] = {"cell": cell_name, "source": "counter activity", "pins": pins,
                               "alphas": {d["device"]: d["alpha"] for d in devices},
                               "shifts": {d["device"]: d["dvt"] for d in devices}}
            by_cell.setdefault(cell_name, {})[name] = instances[name]["shifts"]
        else:
            instances[name] = {"cell": cell_name, "source": "mission profile", "pins": pins,
                               "shifts": dict(storage_vector(cell_name))}
    cells = {}
    for cell_name, shifts_of in sorted(by_cell.items()):
        shifts, holder, whole = envelope(shifts_of)
        cells[cell_name] = {"instances": sorted(shifts_of), "shifts": shifts, "from": holder,
                            "most_stressed": whole}
    return {"profile": profile.path, "instances": instances, "cells": cells}


def cell_shifts(path, cell_name):
    """The shifts of one combinational cell's aged model from a counter stress file."""
    path = Path(path)
    if not path.is_file():
        raise CounterAgeError(f"{path} does not exist: `rudas counter-stress` writes it")
    try:
        cells = json.loads(path.read_text())["cells"]
    except (ValueError, KeyError, TypeError) as error:
        raise CounterAgeError(f"{path} is garbled: {error!r}") from error
    if cell_name not in cells:
        raise CounterAgeError(f"{path}: {cell_name} is no combinational cell of the counter")
    return cells[cell_name]["shifts"]


def report_lines(result):
    """Markdown: each combinational cell's envelope and the instance behind each transistor."""
    lines = ["| cell | transistor | type | gate | " + "greatest dVT mV | from | each instance's alpha, dVT mV |",
             "|---|---|---|---|---|---|---|"]
    notes = []
    for cell_name, entry in result["cells"].items():
        cell = netlist.read_cell(cell_name, kit.netlist_path())
        for device in cell.devices:
            each = ", ".join(f"{name} {result['instances'][name]['alphas'][device.name]:.3f} "
                             f"{1000 * result['instances'][name]['shifts'][device.name]:.2f}"
                             for name in entry["instances"])
            lines.append(f"| {cell_name} | {device.name} | {device.kind} | {device.gate} | "
                         f"{1000 * entry['shifts'][device.name]:.2f} | {entry['from'][device.name]} | {each} |")
        if len(entry["instances"]) == 1:
            notes.append(f"{cell_name}: one instance, {entry['instances'][0]}.")
        elif entry["most_stressed"]:
            notes.append(f"{cell_name}: {len(entry['instances'])} instances; {entry['most_stressed']} is the "
                         f"most stressed in every transistor, and the aged model is made at it.")
        else:
            notes.append(f"{cell_name}: {len(entry['instances'])} instances, none the most stressed in every "
                         f"transistor; the aged model takes each transistor's greatest shift, from the "
                         f"instance named in its row.")
    return lines + [""] + [f"- {note}" for note in notes]


def mission_vector(cell_name, profile):
    return {device["device"]: device["dvt"] for device in stress.stress(cell_name, profile)["devices"]}


def main(activity_path, profile_path, out):
    profile = stress.read_profile(profile_path)
    activity = read_activity(activity_path)
    result = counter_stress(activity, profile, lambda cell_name: mission_vector(cell_name, profile))
    result["activity"] = str(activity_path)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print("\n".join(report_lines(result)))
    print(f"counter stress: {len(result['instances'])} instances, {len(result['cells'])} combinational cells -> {out}")
