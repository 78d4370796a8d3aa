"""Liberty wording of a discovered cell: ff, latch and statetable groups and pin functions."""

from rudas import boolean
from rudas.libcheck import LibertyError

# Enable and test pin enter a clock gate's latch alike, so only the name tells them apart
TEST_PINS = {"SE", "TE"}
GATE_EDGES = {"and": "posedge", "or": "negedge"}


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
    for output, function in analysis.output_functions().items():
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
    edge = GATE_EDGES[analysis.gate_form()]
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
               for key, values in analysis.held_values(order).items()}
    if len(letters) != 2 ** len(order):
        raise LibertyError(f"{analysis.cell.name}: some input vector has no stable state")

    def rows(prefix):
        under = {letters[key] for key in letters if key[:len(prefix)] == prefix}
        if len(under) == 1:
            inputs = ["LH"[bit] for bit in prefix] + ["-"] * (len(order) - len(prefix))
            return [f"{' '.join(inputs)} : - : {under.pop()}"]
        return rows(prefix + (0,)) + rows(prefix + (1,))

    return ", ".join(rows(()))
