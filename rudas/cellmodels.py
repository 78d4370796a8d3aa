"""Verilog models of our Liberty cells, written from their functions and storage groups, for a
logic simulation of a netlist mapped onto them."""

from dataclasses import dataclass
from pathlib import Path

from rudas import boolean, libread


class ModelError(Exception):
    pass


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    storage: list
    registers: list


def _cell(group):
    where = f"{group.where}: cell {group.name}"
    inputs, outputs = [], {}
    for pin in group.pins:
        direction = pin.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            outputs[pin.name] = pin.get("function") or pin.get("state_function")
        elif direction != "internal":
            raise ModelError(f"{where}: pin {pin.name} has direction {direction}")
    for kind in ("bus", "bundle"):
        if group.all(kind):
            raise ModelError(f"{where}: {kind} groups are not modelled")
    storage = [(item.kind, list(item.names), dict(item.attributes))
               for item in group.groups if item.kind in ("ff", "latch", "statetable")]
    registers = [arguments[0] for kind, arguments, _ in storage if kind == "ff"]
    return Cell(group.name, inputs, outputs, storage, registers)


def read_library(paths):
    """Cells by name of one or more Liberty files; a cell named twice raises."""
    cells = {}
    for path in map(Path, paths):
        for group in libread.read(path).cells:
            cell = _cell(group)
            if cell.name in cells:
                raise ModelError(f"{path}: cell {cell.name} is already read")
            cells[cell.name] = cell
    if not cells:
        raise ModelError(f"no cells in {', '.join(map(str, paths))}")
    return cells


def _tree(expression, where):
    try:
        return boolean.parse(expression)
    except boolean.ExpressionError as error:
        raise ModelError(f"{where}: {error}") from error


def verilog(expression, where):
    """A Liberty function in Verilog."""
    def emit(node):
        kind = node[0]
        if kind == "name":
            return node[1]
        if kind == "const":
            return "1'b1" if node[1] else "1'b0"
        if kind == "not":
            return f"~{emit(node[1])}"
        operator = {"and": "&", "or": "|", "xor": "^"}[kind]
        return f"({emit(node[1])} {operator} {emit(node[2])})"

    return emit(_tree(expression, where))


def _edge(expression, where):
    tree = _tree(expression, where)
    if tree[0] == "name":
        return f"posedge {tree[1]}"
    if tree[0] == "not" and tree[1][0] == "name":
        return f"negedge {tree[1][1]}"
    raise ModelError(f"{where}: clocked_on {expression} is not one pin or its complement")


def _ff_lines(arguments, attributes, where):
    extra = sorted(set(attributes) - {"clocked_on", "next_state"})
    if extra:
        raise ModelError(f"{where}: ff attributes {', '.join(extra)} are not modelled")
    if not {"clocked_on", "next_state"} <= set(attributes):
        raise ModelError(f"{where}: ff needs clocked_on and next_state")
    state, complement = arguments
    return [f"    reg {state};",
            f"    wire {complement} = ~{state};",
            f"    always @({_edge(attributes['clocked_on'], where)}) {state} <= "
            f"{verilog(attributes['next_state'], where)};"]


def _latch_lines(arguments, attributes, where):
    extra = sorted(set(attributes) - {"enable", "data_in"})
    if extra:
        raise ModelError(f"{where}: latch attributes {', '.join(extra)} are not modelled")
    if not {"enable", "data_in"} <= set(attributes):
        raise ModelError(f"{where}: latch needs enable and data_in")
    state, complement = arguments
    return [f"    reg {state};",
            f"    wire {complement} = ~{state};",
            f"    always @* if ({verilog(attributes['enable'], where)}) {state} = "
            f"{verilog(attributes['data_in'], where)};"]


STATE_INPUTS = {"L": "0", "H": "1", "-": "?"}
STATE_NEXT = {"L": "1'b0", "H": "1'b1"}


def _statetable_lines(arguments, attributes, where):
    """A level-sensitive statetable as a casez over its inputs and state, first row first; an N row
    holds the state."""
    inputs, (state, *more) = arguments[0].split(), arguments[1].split()
    if more:
        raise ModelError(f"{where}: a statetable of more than one state is not modelled")
    if "table" not in attributes:
        raise ModelError(f"{where}: statetable has no table")
    lines = [f"    reg {state};", "    always @*", f"        casez ({{{', '.join(inputs + [state])}}})"]
    for row in attributes["table"].split(","):
        fields = [field.split() for field in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(inputs) or len(fields[1]) != 1 or len(fields[2]) != 1:
            raise ModelError(f"{where}: statetable row {row.strip()!r} is not {len(inputs)} inputs : state : next")
        levels = fields[0] + fields[1]
        if any(level not in STATE_INPUTS for level in levels):
            raise ModelError(f"{where}: statetable row {row.strip()!r} has an edge or value that is not "
                               "L, H or -")
        pattern = "".join(STATE_INPUTS[level] for level in levels)
        following = fields[2][0]
        if following == "N":
            lines.append(f"            {len(levels)}'b{pattern}: ;")
        elif following in STATE_NEXT:
            lines.append(f"            {len(levels)}'b{pattern}: {state} = {STATE_NEXT[following]};")
        else:
            raise ModelError(f"{where}: statetable row {row.strip()!r} gives {following}, not L, H or N")
    return lines + ["        endcase"]


STORAGE = {"ff": _ff_lines, "latch": _latch_lines, "statetable": _statetable_lines}


def verilog_model(cell):
    where = f"cell {cell.name}"
    lines = [f"module {cell.name} ({', '.join(cell.inputs + list(cell.outputs))});"]
    lines += [f"    input {pin};" for pin in cell.inputs]
    lines += [f"    output {pin};" for pin in cell.outputs]
    for kind, arguments, attributes in cell.storage:
        lines += STORAGE[kind](arguments, attributes, where)
    for pin, function in cell.outputs.items():
        if function is None:
            raise ModelError(f"{where}: output {pin} has no function")
        lines.append(f"    assign {pin} = {verilog(function, f'{where} pin {pin}')};")
    return "\n".join(lines + ["endmodule"]) + "\n"


def write_models(library, names, path, sources):
    path = Path(path)
    text = f"// Cell models written by rudas/counter.py from {', '.join(map(str, sources))}\n"
    text += "".join(verilog_model(library[name]) for name in sorted(names))
    path.write_text(text)
    return path
