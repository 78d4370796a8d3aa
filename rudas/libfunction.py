"""Liberty wording of a discovered cell: ff, latch and statetable groups and pin functions."""

import itertools
from dataclasses import dataclass

from rudas import boolean, switchlevel
from rudas.libcheck import LibertyError

# Enable and test pin enter a clock gate's latch alike, so only the name tells them apart
TEST_PINS = {"SE", "TE"}
GATE_EDGES = {"and": "posedge", "or": "negedge"}


@dataclass
class Function:
    """An output's truth table over the input pins it needs, then the stored value if it needs it."""
    pins: list
    stored: bool
    ones: set
    free: set


def output_functions(analysis):
    """Each output over the inputs and the stored value, unseen combinations free."""
    functions = {}

    # None stands for the stored value
    stored = [None] if analysis.loops else []
    names = list(analysis.inputs) + stored
    for output in analysis.outputs:
        table = {}
        for state in analysis.states:
            key = tuple(state.vector[p] for p in analysis.inputs) + tuple(analysis.stored_value(state) for _ in stored)
            table.setdefault(key, set()).add(state.values[output])
        if any(len(values) != 1 for values in table.values()):
            raise switchlevel.SwitchLevelError(f"{analysis.cell.name}: {output} is not a function of the inputs"
                                   f"{' and the stored value' if stored else ''}")
        table = {key: next(iter(values)) for key, values in table.items()}

        support, projected = boolean.support(table, names)
        ones = {key for key, value in projected.items() if value == 1}
        free = set(itertools.product((0, 1), repeat=len(support))) - set(projected)
        functions[output] = Function([n for n in support if n is not None], None in support, ones, free)
    return functions


def gate_form(analysis):
    """How the gated output joins clock and latch: "and" for the clock AND a latch open at
    clock low, "or" for the clock OR the complement of a latch open at clock high."""
    output, clock = analysis.gated_output, analysis.clock
    if analysis.clock_active == 0 and all(s.values[output] == (s.vector[clock] & analysis.stored_value(s)) for s in analysis.states):
        return "and"
    if analysis.clock_active == 1 and all(s.values[output] == (s.vector[clock] | (1 - analysis.stored_value(s)))
                                      for s in analysis.states):
        return "or"
    raise switchlevel.SwitchLevelError(f"{analysis.cell.name}: {output} is neither {clock} AND the latch nor {clock} OR "
                           "its complement")

def held_values(analysis, order):
    """Stored values found at each vector of the pins in order."""
    found = {}
    for state in analysis.states:
        found.setdefault(tuple(state.vector[pin] for pin in order), set()).add(analysis.stored_value(state))
    return found


def variable(analysis):
    """The stored variable: IQ in a clock gate, else I and the output's name."""
    return "IQ" if analysis.gated_output else f"I{analysis.outputs[0]}"


def _literal(pin, level):
    return pin if level == 1 else f"!{pin}"


def storage_group(analysis):
    """The ff or latch group of the storage that analysis.storage() found."""
    kind, clock, data = analysis.kind, analysis.clock, analysis.data_pins
    if kind == "ff":
        attributes = {"clocked_on": _literal(clock, analysis.clock_active),
                      "next_state": boolean.sum_of_products(analysis.data_ones(), data)}
    elif kind == "latch":
        attributes = {"enable": _literal(clock, analysis.clock_active),
                      "data_in": boolean.sum_of_products(analysis.data_ones(), data)}
    else:
        raise LibertyError(f"{analysis.cell.name}: no Liberty group holds a storage of kind {kind!r}")
    attributes.update(_asynchronous(analysis))
    name = variable(analysis)
    return {"group": kind, "variables": [name, name + "N"], "attributes": attributes}


def _asynchronous(analysis):
    clear, preset = [], []
    for pin, level in analysis.async_level.items():
        values = analysis.forced_values(pin)
        if values == {0}:
            clear.append(_literal(pin, level))
        elif values == {1}:
            preset.append(_literal(pin, level))

    attributes = {}
    if clear:
        attributes["clear"] = " + ".join(clear)
    if preset:
        attributes["preset"] = " + ".join(preset)
    if clear and preset:
        first, second = analysis.both_forced()
        if len(first) == 1:
            attributes["clear_preset_var1"] = "LH"[first.pop()]
        if len(second) == 1:
            attributes["clear_preset_var2"] = "LH"[second.pop()]
    return attributes


def functions(analysis):
    """Each output's function over the inputs and the stored variable."""
    written = {}
    for output, function in output_functions(analysis).items():
        names = function.pins + ([variable(analysis)] if function.stored else [])
        if names:
            written[output] = boolean.sum_of_products(function.ones, names, function.free)
        else:
            written[output] = "1" if function.ones else "0"
    return written


def clock_gate(analysis):
    """The integrated clock-gate form of a gated latch, written as the kit writes it: a
    statetable with an internal pin for the latch and the output's state_function."""
    name, output, clock, data = analysis.cell.name, analysis.gated_output, analysis.clock, analysis.data_pins
    if not output:
        raise LibertyError(f"{name} has no output gated by its clock")
    edge = GATE_EDGES[gate_form(analysis)]
    tests = [pin for pin in data if pin in TEST_PINS]
    enables = [pin for pin in data if pin not in TEST_PINS]
    if len(enables) != 1 or len(tests) > 1:
        raise LibertyError(f"{name}: clock-gate inputs {data} are not one enable "
                           f"and at most one test pin ({', '.join(sorted(TEST_PINS))})")

    kind = f"latch_{edge}"
    pin_attributes = {clock: {"clock_gate_clock_pin": True}, enables[0]: {"clock_gate_enable_pin": True},
                      output: {"clock_gate_out_pin": True}}
    if tests:
        kind += "_precontrol"
        pin_attributes[tests[0]] = {"clock_gate_test_pin": True}
    order = [clock] + data
    internal = variable(analysis)
    return {"cell_attributes": {"clock_gating_integrated_cell": kind},
            "pin_attributes": pin_attributes,
            "internal_pin": internal,
            "state_function": functions(analysis)[output],
            "statetable": {"group": "statetable", "variables": [" ".join(order), internal],
                           "attributes": {"table": _statetable(analysis, order)}}}


def _statetable(analysis, order):
    """Rows of the latch's next value by input vector, H, L or N (holds), with a trailing
    run of inputs that never changes the row written as don't-care."""
    letters = {key: "N" if values == {0, 1} else "LH"[values.pop()]
               for key, values in held_values(analysis, order).items()}
    if len(letters) != 2 ** len(order):
        raise LibertyError(f"{analysis.cell.name}: some input vector has no stable state")

    def rows(prefix):
        under = {letters[key] for key in letters if key[:len(prefix)] == prefix}
        if len(under) == 1:
            inputs = ["LH"[bit] for bit in prefix] + ["-"] * (len(order) - len(prefix))
            return [f"{' '.join(inputs)} : - : {under.pop()}"]
        return rows(prefix + (0,)) + rows(prefix + (1,))

    return ", ".join(rows(()))


# SDF conditions

SDF_OPERATORS = {"and": "&", "or": "|", "xor": "^"}
BINDING = {"or": 0, "xor": 1, "and": 2, "not": 3}


def sdf_condition(when):
    """The sdf_cond of a when: the same function in the Verilog operators of an SDF COND (OVI
    Standard Delay Format 3.0, conditional port expressions), as the kit writes it."""

    def text(tree, outer):
        kind = tree[0]
        if kind == "name":
            return tree[1]
        if kind == "const":
            return "1'b1" if tree[1] else "1'b0"
        if kind == "not":
            return "~" + text(tree[1], BINDING["not"])
        joined = f" {SDF_OPERATORS[kind]} ".join(text(child, BINDING[kind]) for child in tree[1:])
        return f"({joined})" if BINDING[kind] < outer else joined

    return text(boolean.parse(when), -1)
