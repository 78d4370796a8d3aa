"""Checks of a cell record before rudas liberty writes it."""

import itertools
import math
import re


class LibertyError(Exception):
    pass


DELAY_TYPES = {
    "combinational", "combinational_rise", "combinational_fall",
    "rising_edge", "falling_edge", "preset", "clear",
    "three_state_enable", "three_state_disable",
    "three_state_enable_rise", "three_state_enable_fall",
    "three_state_disable_rise", "three_state_disable_fall",
}
CONSTRAINT_TYPES = {
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
}
PULSE_TYPES = {"min_pulse_width", "minimum_period"}
SENSES = {"positive_unate", "negative_unate", "non_unate"}

# kind: template prefix, variables, table names in the kit's order
KINDS = {
    "delay": ("delay_template", ["input_net_transition", "total_output_net_capacitance"],
              ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]),
    "constraint": ("constraint_template", ["constrained_pin_transition", "related_pin_transition"],
                   ["rise_constraint", "fall_constraint"]),
    "pulse": ("mpw_constraint_template", ["constrained_pin_transition"],
              ["rise_constraint", "fall_constraint"]),
}

DIRECTIONS = {"output": 0, "inout": 1, "input": 2, "internal": 3}
PIN_KEYS = {"name", "direction", "clock", "capacitance", "rise_capacitance", "fall_capacitance",
            "rise_capacitance_range", "fall_capacitance_range",
            "function", "state_function", "internal_node", "max_capacitance", "max_transition"}
TIMING_KEYS = {"pin", "related_pin", "timing_type", "timing_sense", "when", "sdf_cond", "tables"}
STORAGE_GROUPS = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in"),
                  "statetable": ("table",)}
CLOCK_GATES = {f"latch_{edge}{control}" for edge in ("posedge", "negedge")
               for control in ("", "_precontrol", "_postcontrol")}
CLOCK_GATE_PINS = {"clock_gate_clock_pin": "input", "clock_gate_enable_pin": "input",
                   "clock_gate_test_pin": "input", "clock_gate_out_pin": "output"}

WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


# Numbers and records

def number(value, where="value"):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {value} is not finite")
    text = f"{float(value):.8g}"
    return "0" if text == "-0" else text


def check_range(pin, direction, where):
    """A capacitance range is two numbers, least first, whose upper end is the pin's capacitance of
    that direction (both are the greatest over the same states and slews)."""
    key = f"{direction}_capacitance_range"
    value = pin[key]
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise LibertyError(f"{where} {key}: {value!r} is not two numbers")
    low, high = (float(number(end, f"{where} {key}")) for end in value)
    if low > high:
        raise LibertyError(f"{where} {key}: its lower end {low} exceeds its upper end {high}")
    if f"{direction}_capacitance" not in pin or high != pin[f"{direction}_capacitance"]:
        raise LibertyError(f"{where} {key}: its upper end {high} is not the pin's {direction}_capacitance "
                           f"{pin.get(f'{direction}_capacitance')}")


def string(value, where):
    if not isinstance(value, str) or not value or '"' in value or "\n" in value or "\\" in value:
        raise LibertyError(f"{where}: {value!r} cannot be written as a Liberty string")
    return value


def require(entry, keys, where):
    if not isinstance(entry, dict):
        raise LibertyError(f"{where} is not a record")
    missing = [key for key in keys if key not in entry or entry[key] is None]
    if missing:
        raise LibertyError(f"{where} lacks {', '.join(missing)}")


def _known(entry, keys, where):
    unknown = sorted(set(entry) - keys)
    if unknown:
        raise LibertyError(f"{where} has unknown keys {', '.join(unknown)}")


# Timing groups, tables and cells

def timing_kind(timing_type, where="timing"):
    if timing_type in DELAY_TYPES:
        return "delay"
    if timing_type in CONSTRAINT_TYPES:
        return "constraint"
    if timing_type in PULSE_TYPES:
        return "pulse"
    raise LibertyError(f"{where}: unknown timing_type {timing_type!r}")


def _axis(values, where):
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where} is not a list of numbers")
    for i, value in enumerate(values):
        number(value, f"{where}[{i}]")
    for i in range(1, len(values)):
        if not values[i] > values[i - 1]:
            raise LibertyError(f"{where} does not increase at point {i}: "
                               f"{values[i - 1]} then {values[i]}")


def _axis_shape(values, length, where):
    if not isinstance(values, list) or len(values) != length:
        size = len(values) if isinstance(values, list) else "no list"
        raise LibertyError(f"{where} has {size} entries against an index of {length}")


def check_table(table, dimensions, where):
    keys = ["index_1", "values"] + (["index_2"] if dimensions == 2 else [])
    require(table, keys, where)
    _known(table, set(keys), where)
    _axis(table["index_1"], f"{where} index_1")
    rows = table["values"]
    if dimensions == 1:
        _axis_shape(rows, len(table["index_1"]), f"{where} values")
        for i, value in enumerate(rows):
            number(value, f"{where} values[{i}]")
        return
    _axis(table["index_2"], f"{where} index_2")
    _axis_shape(rows, len(table["index_1"]), f"{where} values")
    for i, row in enumerate(rows):
        _axis_shape(row, len(table["index_2"]), f"{where} values row {i}")
        for j, value in enumerate(row):
            number(value, f"{where} values[{i}][{j}]")


def check_cell(cell):
    require(cell, ["cell", "area", "pins", "timing"], "cell record")
    name = string(cell["cell"], "cell name")
    number(cell["area"], f"{name} area")
    for key in ("pins", "timing"):
        if not isinstance(cell[key], list):
            raise LibertyError(f"{name} {key} is not a list")

    pins = {}
    for position, pin in enumerate(cell["pins"]):
        where = f"{name} pin {position}"
        require(pin, ["name", "direction"], where)
        _known(pin, PIN_KEYS, where)
        where = f"{name} pin {pin['name']}"
        if pin["direction"] not in DIRECTIONS:
            raise LibertyError(f"{where}: unknown direction {pin['direction']!r}")
        if pin["name"] in pins:
            raise LibertyError(f"{where} appears twice")
        if pin["name"] in ("VDD", "VSS"):
            raise LibertyError(f"{where}: supplies are written as pg_pin, not as pins")
        if pin["direction"] in ("input", "inout"):
            require(pin, ["capacitance", "rise_capacitance", "fall_capacitance"], where)
        if pin["direction"] in ("output", "inout"):
            require(pin, ["max_capacitance"], where)
        if pin["direction"] == "internal":
            require(pin, ["internal_node"], where)
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition"):
            if key in pin:
                number(pin[key], f"{where} {key}")
        for direction in ("rise", "fall"):
            if f"{direction}_capacitance_range" in pin:
                check_range(pin, direction, where)
        pins[pin["name"]] = pin

    for position, timing in enumerate(cell["timing"]):
        where = f"{name} timing {position}"
        require(timing, ["pin", "related_pin", "timing_type", "tables"], where)
        _known(timing, TIMING_KEYS, where)
        for pin_name in [timing["pin"], *str(timing["related_pin"]).split()]:
            if pin_name not in pins:
                raise LibertyError(f"{where}: {name} has no pin {pin_name}")
        where = f"{name} timing {position} ({timing['pin']} from {timing['related_pin']})"
        kind = timing_kind(timing["timing_type"], where)
        sense = timing.get("timing_sense")
        if sense is not None and kind != "delay":
            raise LibertyError(f"{where}: {timing['timing_type']} takes no timing_sense")
        if sense is not None and sense not in SENSES:
            raise LibertyError(f"{where}: unknown timing_sense {sense!r}")
        tables = timing["tables"]
        allowed = KINDS[kind][2]
        if not isinstance(tables, dict) or not tables:
            raise LibertyError(f"{where} has no tables")
        for table_name, table in tables.items():
            if table_name not in allowed:
                raise LibertyError(f"{where}: {table_name} is not a {kind} table")
            check_table(table, len(KINDS[kind][1]), f"{where} {table_name}")

    for position, storage in enumerate(cell.get("storage") or []):
        where = f"{name} storage {position}"
        require(storage, ["group", "variables", "attributes"], where)
        if storage["group"] not in STORAGE_GROUPS:
            raise LibertyError(f"{where}: unknown group {storage['group']!r}")
        variables = storage["variables"]
        if not isinstance(variables, list) or len(variables) != 2:
            raise LibertyError(f"{where}: variables must be a pair")
        require(storage["attributes"], STORAGE_GROUPS[storage["group"]], where)
        if storage["group"] == "statetable":
            check_statetable(storage, pins, where)

    for pin in pins.values():
        if pin.get("state_function") is not None:
            _check_names(pin["state_function"], pins, ("input", "internal"),
                         f"{name} pin {pin['name']} state_function")

    for pin_name in cell.get("pin_attributes") or {}:
        if pin_name not in pins:
            raise LibertyError(f"{name} pin_attributes: {name} has no pin {pin_name}")
    check_clock_gate(cell, pins)

    for position, leakage in enumerate(cell.get("leakage") or []):
        require(leakage, ["value"], f"{name} leakage {position}")
        number(leakage["value"], f"{name} leakage {position}")
    if cell.get("cell_leakage_power") is not None:
        number(cell["cell_leakage_power"], f"{name} cell_leakage_power")
    return pins


def _check_names(expression, pins, directions, where):
    for word in WORD.findall(string(expression, where)):
        if pins.get(word, {}).get("direction") not in directions:
            raise LibertyError(f"{where}: {word} is no {' or '.join(directions)} pin")


STATETABLE_INPUTS = {"L", "H", "-"}
STATETABLE_NEXT = {"L", "H", "N", "X", "-"}


def check_statetable(storage, pins, where):
    """Rows `inputs : current : next`; every input vector falls in exactly one row."""
    inputs, internal = storage["variables"]
    names = string(inputs, f"{where} inputs").split()
    _check_names(inputs, pins, ("input",), f"{where} inputs")
    if not any(pin.get("internal_node") == internal for pin in pins.values()):
        raise LibertyError(f"{where}: no internal pin holds {internal}")
    covered = {}
    for number, row in enumerate(string(storage["attributes"]["table"], f"{where} table").split(",")):
        fields = [field.split() for field in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(names) or len(fields[1]) != 1 or len(fields[2]) != 1:
            raise LibertyError(f"{where} row {number} {row.strip()!r} is not {len(names)} inputs : current : next")
        if not set(fields[0]) <= STATETABLE_INPUTS or fields[1] != ["-"] or fields[2][0] not in STATETABLE_NEXT:
            raise LibertyError(f"{where} row {number} {row.strip()!r} has an unknown level")
        choices = [(0, 1) if level == "-" else ("LH".index(level),) for level in fields[0]]
        for vector in itertools.product(*choices):
            if vector in covered:
                raise LibertyError(f"{where}: rows {covered[vector]} and {number} both cover {vector}")
            covered[vector] = number
    if len(covered) != 2 ** len(names):
        raise LibertyError(f"{where}: {2 ** len(names) - len(covered)} input vectors fall in no row")


def check_clock_gate(cell, pins):
    name = cell["cell"]
    kind = (cell.get("cell_attributes") or {}).get("clock_gating_integrated_cell")
    marked = {key: [pin for pin, extra in (cell.get("pin_attributes") or {}).items() if extra.get(key)]
              for key in CLOCK_GATE_PINS}
    if kind is None:
        if any(marked.values()):
            raise LibertyError(f"{name}: clock-gate pins without clock_gating_integrated_cell")
        return
    if kind not in CLOCK_GATES:
        raise LibertyError(f"{name}: unknown clock_gating_integrated_cell {kind!r}")
    for key, direction in CLOCK_GATE_PINS.items():
        wanted = 0 if key == "clock_gate_test_pin" and not kind.endswith("control") else 1
        if len(marked[key]) != wanted:
            raise LibertyError(f"{name} ({kind}) has {len(marked[key])} pins with {key}, not {wanted}")
        for pin in marked[key]:
            if pins[pin]["direction"] != direction:
                raise LibertyError(f"{name}: {key} {pin} is not an {direction}")
