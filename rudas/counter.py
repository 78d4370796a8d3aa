"""The counter of sta/: its mapped netlist read and held to our cells, and checked against its RTL."""

import argparse
import collections
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from rudas.cellmodels import ModelError, read_library, write_models

MODULE = "counter"
PORTS = ("clk", "enable", "test_enable", "count")
WIDTH = 4
CYCLES = 200
SEED = 1
# SE is held low in use; now and then it is raised so that a miswired test enable shows
TEST_SHARE = 0.125
PROVENANCE = re.compile(r'// Written by sta/map\.ys \(make sta/counter_mapped\.v LIBERTY="(?P<liberty>[^"]+)"\); '
                        r'do not edit\.')


class CounterError(ModelError):
    pass


# Mapped netlist

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Netlist:
    path: Path
    module: str
    ports: list
    instances: list


_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]*'[bBoOdDhH][0-9a-fA-FxXzZ_]+|[0-9]+)
  | (?P<symbol>[()\[\]{}.,;:=])
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)

DECLARATIONS = {"input", "output", "inout", "wire"}
BEHAVIOUR = {"always", "initial", "reg", "function", "task", "generate", "parameter"}


class _Reader:
    """Tokens of a structural netlist as Yosys writes it, each with its line."""

    def __init__(self, path, text):
        self.path = path
        self.tokens = []
        position, line = 0, 1
        while position < len(text):
            match = _TOKEN.match(text, position)
            if match.lastgroup not in ("space", "comment"):
                self.tokens.append((match.lastgroup, match.group(), line))
            line += match.group().count("\n")
            position = match.end()
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None, None)

    def line(self):
        return self.peek()[2] or (self.tokens[-1][2] if self.tokens else 1)

    def fail(self, message):
        raise CounterError(f"{self.path} line {self.line()}: {message}")

    def take(self, expected=None, kind=None):
        token_kind, value, _ = self.peek()
        if value is None:
            self.fail(f"the netlist ends where {expected or kind} should follow")
        if (expected is not None and value != expected) or (kind is not None and token_kind not in kind):
            self.fail(f"expected {expected or ' or '.join(kind)}, found {value!r}")
        self.position += 1
        return value

    def identifier(self):
        return self.take(kind=("name", "escaped"))

    def expression(self, nets):
        """A net, a bit or part of one, a constant or a concatenation of them."""
        kind, value, _ = self.peek()
        if value == "{":
            self.take("{")
            self.expression(nets)
            while self.peek()[1] == ",":
                self.take(",")
                self.expression(nets)
            self.take("}")
            return
        if kind == "number":
            self.take()
            return
        name = self.identifier()
        if name not in nets:
            self.fail(f"net {name} is not declared")
        if self.peek()[1] == "[":
            self.take("[")
            self.take(kind=("number",))
            if self.peek()[1] == ":":
                self.take(":")
                self.take(kind=("number",))
            self.take("]")


def read_netlist(path):
    """The one module of a mapped netlist, its ports and cell instances; anything but wiring and
    instances with named pins raises."""
    path = Path(path)
    if not path.is_file():
        raise CounterError(f"mapped netlist {path} does not exist")
    reader = _Reader(path, path.read_text())
    reader.take("module")
    module = reader.identifier()
    reader.take("(")
    ports = []
    if reader.peek()[1] != ")":
        ports.append(reader.identifier())
        while reader.peek()[1] == ",":
            reader.take(",")
            ports.append(reader.identifier())
    reader.take(")")
    reader.take(";")

    nets, directions, instances = set(), {}, []
    while reader.peek()[1] != "endmodule":
        kind, word, line = reader.peek()
        if word is None:
            reader.fail("the module has no endmodule")
        if word in BEHAVIOUR:
            reader.fail(f"{word} in a mapped netlist, which holds only wires and cell instances")
        if word in DECLARATIONS:
            reader.take()
            if reader.peek()[1] == "[":
                reader.take("[")
                reader.take(kind=("number",))
                reader.take(":")
                reader.take(kind=("number",))
                reader.take("]")
            names = [reader.identifier()]
            while reader.peek()[1] == ",":
                reader.take(",")
                names.append(reader.identifier())
            reader.take(";")
            nets.update(names)
            if word != "wire":
                directions.update(dict.fromkeys(names, word))
        elif word == "assign":
            reader.take()
            reader.expression(nets)
            reader.take("=")
            reader.expression(nets)
            reader.take(";")
        else:
            cell = reader.identifier()
            name = reader.identifier()
            reader.take("(")
            pins = {}
            while reader.peek()[1] != ")":
                if reader.peek()[1] is None:
                    reader.fail(f"the netlist ends inside {cell} {name}")
                if pins and reader.peek()[1] != ",":
                    reader.fail(f"{cell} {name}: expected , or ) after pin {pin}, found {reader.peek()[1]!r}")
                if pins:
                    reader.take(",")
                if reader.peek()[1] != ".":
                    reader.fail(f"{cell} {name} connects a pin by position, not by name")
                reader.take(".")
                pin = reader.identifier()
                if pin in pins:
                    reader.fail(f"{cell} {name} connects pin {pin} twice")
                reader.take("(")
                start = reader.position
                if reader.peek()[1] != ")":
                    reader.expression(nets)
                pins[pin] = " ".join(token[1] for token in reader.tokens[start:reader.position])
                reader.take(")")
            reader.take(")")
            reader.take(";")
            instances.append(Instance(cell, name, pins, line))
    reader.take("endmodule")
    if reader.peek()[1] is not None:
        reader.fail(f"text after endmodule: {reader.peek()[1]!r}")

    undeclared = [port for port in ports if port not in directions]
    if undeclared:
        raise CounterError(f"{path}: ports {', '.join(undeclared)} have no direction")
    names = collections.Counter(instance.name for instance in instances)
    repeated = sorted(name for name, count in names.items() if count > 1)
    if repeated:
        raise CounterError(f"{path}: instances {', '.join(repeated)} appear more than once")
    if not instances:
        raise CounterError(f"{path}: module {module} instantiates no cells")
    return Netlist(path, module, ports, instances)


def check_cells(netlist, allowed, source):
    """Every instantiated cell must be one of the names allowed, which source names."""
    foreign = sorted({instance.cell for instance in netlist.instances if instance.cell not in allowed})
    if foreign:
        raise CounterError(f"{netlist.path} instantiates {', '.join(foreign)}, not cells of {source}")


def check_pins(netlist, library):
    for instance in netlist.instances:
        cell = library[instance.cell]
        unknown = sorted(set(instance.pins) - set(cell.inputs) - set(cell.outputs))
        if unknown:
            raise CounterError(f"{netlist.path} line {instance.line}: {instance.cell} has no pins {', '.join(unknown)}")


def check_ports(netlist):
    if netlist.module != MODULE or sorted(netlist.ports) != sorted(PORTS):
        raise CounterError(f"{netlist.path}: module {netlist.module} ({', '.join(netlist.ports)}) is not "
                           f"{MODULE} ({', '.join(PORTS)})")


def pin_net(pin, netlist):
    """The net of a pin as OpenSTA names it: a port, or INSTANCE/PIN."""
    if "/" not in pin:
        return pin
    name, port = pin.rsplit("/", 1)
    for instance in netlist.instances:
        if instance.name == name:
            if port not in instance.pins:
                raise CounterError(f"{pin}: {instance.cell} {name} connects no {port}")
            return instance.pins[port]
    raise CounterError(f"{pin}: no instance {name} in {netlist.path}")


def cell_counts(netlist):
    return collections.Counter(instance.cell for instance in netlist.instances)


def provenance(path):
    """The LIBERTY files named by a committed mapped netlist's first line, each inside the project."""
    path = Path(path)
    if not path.is_file():
        raise CounterError(f"mapped netlist {path} does not exist")
    first = path.read_text().partition("\n")[0]
    match = PROVENANCE.fullmatch(first)
    if not match:
        raise CounterError(f"{path}: the first line does not name sta/map.ys and the make command that "
                           f"wrote it: {first!r}")
    files = match.group("liberty").split()
    outside = [name for name in files if Path(name).is_absolute() or ".." in Path(name).parts]
    if outside:
        raise CounterError(f"{path} was mapped from {', '.join(outside)}, outside the project")
    return files


# Simulation against the RTL

def _hierarchical(name):
    return f"{name} " if name.startswith("\\") else name


def _bits(values):
    return f"{len(values)}'b" + "".join(str(value) for value in reversed(values))


def testbench(netlist, library, cycles, seed):
    """Both counters from one seeded start under seeded enables; every cycle each must hold the count
    the enables give."""
    generator = random.Random(seed)
    enables = [generator.randint(0, 1) for _ in range(cycles)]
    tests = [int(generator.random() < TEST_SHARE) for _ in range(cycles)]
    starts = [f"        mapped.{_hierarchical(instance.name)}.{register} = 1'b{generator.randint(0, 1)};"
              for instance in netlist.instances for register in library[instance.cell].registers]
    top = 2 ** WIDTH
    return "\n".join([
        "module bench;",
        "    reg clk = 1'b0;",
        "    reg enable = 1'b0;",
        "    reg test_enable = 1'b0;",
        f"    wire [{WIDTH - 1}:0] rtl_count;",
        f"    wire [{WIDTH - 1}:0] mapped_count;",
        f"    reg [{WIDTH - 1}:0] expected;",
        f"    reg [{top - 1}:0] seen = {top}'b0;",
        "    integer cycle;",
        "    integer mismatches = 0;",
        f"    localparam [{cycles - 1}:0] ENABLES = {_bits(enables)};",
        f"    localparam [{cycles - 1}:0] TESTS = {_bits(tests)};",
        "",
        f"    {MODULE} rtl (.clk(clk), .enable(enable), .test_enable(test_enable), .count(rtl_count));",
        f"    {MODULE}_mapped mapped (.clk(clk), .enable(enable), .test_enable(test_enable), .count(mapped_count));",
        "",
        "    initial begin",
        *starts,
        "        #1;",
        "        if (^mapped_count === 1'bx) begin",
        "            $display(\"start unknown: mapped count %b after its flops are set\", mapped_count);",
        "            $finish;",
        "        end",
        "        expected = mapped_count;",
        "        rtl.count = mapped_count;",
        f"        for (cycle = 0; cycle < {cycles}; cycle = cycle + 1) begin",
        "            enable = ENABLES[cycle];",
        "            test_enable = TESTS[cycle];",
        "            #4 clk = 1'b1;",
        "            if (enable | test_enable)",
        "                expected = expected + 1'b1;",
        "            #3;",
        "            if (rtl_count !== expected || mapped_count !== expected) begin",
        "                mismatches = mismatches + 1;",
        "                $display(\"mismatch at cycle %0d: expected %b, rtl %b, mapped %b\", cycle, expected, "
        "rtl_count, mapped_count);",
        "            end",
        "            seen[expected] = 1'b1;",
        "            #3 clk = 1'b0;",
        "        end",
        "        $display(\"summary cycles %0d mismatches %0d seen %b\", cycle, mismatches, seen);",
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])


def _run(command, where):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CounterError(f"{where}: {' '.join(map(str, command))} exited {result.returncode}:\n"
                           f"{(result.stderr or result.stdout).strip()}")
    return result.stdout


SHOWN = 5
SUMMARY = re.compile(r"^summary cycles (\d+) mismatches (\d+) seen ([01]+)$", re.MULTILINE)


def simulate(rtl, netlist_path, library, build, cycles=CYCLES, seed=SEED, sources=()):
    """The mapped netlist and the RTL run side by side under Icarus Verilog; a mismatch, an unknown
    start or a count never reached raises."""
    if cycles < 1:
        raise CounterError(f"{cycles} cycles: the check needs at least one")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CounterError(f"{tool} is not on PATH, so the mapped counter cannot be checked")
    rtl = Path(rtl)
    if not rtl.is_file():
        raise CounterError(f"RTL {rtl} does not exist")
    netlist = read_netlist(netlist_path)
    check_ports(netlist)
    check_cells(netlist, library, " ".join(map(str, sources)) or "the library")
    check_pins(netlist, library)

    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    rtl_text = rtl.read_text()
    named = {name for name in library if re.search(rf"\b{re.escape(name)}\b", rtl_text)}
    models = write_models(library, named | set(cell_counts(netlist)), build / "models.v", sources)
    mapped = build / "mapped.v"
    mapped.write_text(re.sub(rf"\bmodule\s+{MODULE}\b", f"module {MODULE}_mapped",
                             Path(netlist_path).read_text(), count=1))
    bench = build / "bench.v"
    bench.write_text(testbench(netlist, library, cycles, seed))
    compiled = build / "bench.vvp"
    _run(["iverilog", "-g2005", "-o", compiled, bench, models, rtl, mapped], netlist_path)
    output = _run(["vvp", "-n", compiled], netlist_path)

    found = SUMMARY.search(output)
    if not found:
        raise CounterError(f"{netlist_path}: the simulation ended without its summary:\n{output.strip()}")
    run, mismatches, seen = int(found.group(1)), int(found.group(2)), found.group(3)
    if mismatches:
        shown = [line for line in output.splitlines() if line.startswith("mismatch")][:SHOWN]
        raise CounterError(f"{netlist_path}: {mismatches} of {run} cycles differ from the RTL, the first:\n"
                           + "\n".join(shown))
    missing = [str(count) for count in range(len(seen)) if seen[len(seen) - 1 - count] != "1"]
    if missing:
        raise CounterError(f"{netlist_path}: {run} cycles never reached counts {', '.join(missing)}")
    return run


# Command entries

def _counts_text(netlist):
    counts = cell_counts(netlist)
    width = max(map(len, counts))
    lines = [f"  {name:<{width}}  {count}" for name, count in sorted(counts.items())]
    return "\n".join(lines + [f"  {'total':<{width}}  {sum(counts.values())}"])


def command_cells(args):
    library = read_library(args.liberty)
    netlist = read_netlist(args.netlist)
    check_ports(netlist)
    check_cells(netlist, library, " ".join(args.liberty))
    check_pins(netlist, library)
    print(f"{netlist.path}: cells by kind, all of {' '.join(args.liberty)}")
    print(_counts_text(netlist))


def command_check(args):
    library = read_library(args.liberty)
    for number, path in enumerate(args.netlists):
        run = simulate(args.rtl, path, library, Path(args.build) / str(number), args.cycles, args.seed,
                       args.liberty)
        print(f"{path}: equals {args.rtl} over {run} seeded cycles (seed {args.seed}), every count reached")
        print(_counts_text(read_netlist(path)))


def parser():
    top = argparse.ArgumentParser(prog="python -m rudas.counter", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="cell counts of a mapped netlist, every cell one of the library's")
    cells.add_argument("netlist")
    cells.add_argument("--liberty", nargs="+", required=True)
    cells.set_defaults(func=command_cells)
    check = commands.add_parser("check", help="mapped netlists simulated against the RTL")
    check.add_argument("rtl")
    check.add_argument("netlists", nargs="+")
    check.add_argument("--liberty", nargs="+", required=True)
    check.add_argument("--build", required=True, help="folder of the models, bench and runs")
    check.add_argument("--cycles", type=int, default=CYCLES)
    check.add_argument("--seed", type=int, default=SEED)
    check.set_defaults(func=command_check)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.func(args)
    except CounterError as error:
        print(f"rudas.counter {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
