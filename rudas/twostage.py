"""ICGx1 driving four DFFHQNx2: OpenSTA's min and max arrivals at GCLK and QN against ngspice."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from rudas import libread, paths, pending, spice
from rudas.cellmodels import ModelError
from rudas.counter import CounterError, read_netlist
from rudas.counterspice import FIRST_EDGE, Wave, read_crossings, read_sdc, state_voltages
from rudas.kit import KitError
from rudas.measure.bench import Bench
from rudas.measure.common import ABSTOL, CharacteriseError
from rudas.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
TCL = ROOT / "sta" / "twostage.tcl"
NETLIST = ROOT / "sta" / "twostage.v"
SDC = ROOT / "sta" / "twostage.sdc"
GATE = "ICGx1_ASAP7_75t_R"
FLOP = "DFFHQNx2_ASAP7_75t_R"
CLOCK = "clk"
ROW = "range/two-stage"
BOUND = paths.BOUND
DELAYS = ("max", "min")
PS = 1e-12
FF = 1e-15
STEP = 1.0                    # ps, the largest time step
WAVES = "waves.txt"
# D before each rising clock edge, by the flop's place in the netlist: the first edge sets every
# flop and each later one flips it, half of the flops each way, so GCLK always drives flops
# holding both values
D_LEVELS = ((0, 1, 0), (1, 0, 1))
# D moves this share of a period after a rising clock edge, in the clock's low phase
D_MOVE = 0.75

_ARRIVAL = re.compile(r"rudas arrival (\S+) (rise|fall) (max|min) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


class TwoStageError(CounterError):
    pass


# The netlist

@dataclass
class Design:
    netlist: object
    gate: object              # the clock gate's instance
    flops: list               # the flops' instances in netlist order

    def expected(self):
        """(pin, edge) of every arrival that is checked, as OpenSTA names the pins."""
        found = [(f"{self.gate.name}/GCLK", "rise")]
        for flop in self.flops:
            found += [(f"{flop.name}/QN", "rise"), (f"{flop.name}/QN", "fall")]
        return found


def read_design(path=NETLIST):
    netlist = read_netlist(path)
    gates = [instance for instance in netlist.instances if instance.cell == GATE]
    flops = [instance for instance in netlist.instances if instance.cell == FLOP]
    others = sorted({instance.cell for instance in netlist.instances} - {GATE, FLOP})
    if len(gates) != 1 or not flops or others:
        raise TwoStageError(f"{path}: {len(gates)} {GATE} and {len(flops)} {FLOP}"
                            + (f" with {', '.join(others)}" if others else "") + ", not one clock gate and its flops")
    gclk = gates[0].pins.get("GCLK")
    for flop in flops:
        if flop.pins.get("CLK") != gclk or not flop.pins.get("D") or not flop.pins.get("QN"):
            raise TwoStageError(f"{path}: {flop.name} is not clocked by {gates[0].name}/GCLK with D and QN wired")
    if gates[0].pins.get("CLK") != CLOCK:
        raise TwoStageError(f"{path}: {gates[0].name}/CLK is not on the port {CLOCK}")
    return Design(netlist, gates[0], flops)


# OpenSTA

def parse_arrivals(text, expected):
    """{(pin, edge, delay): ps} from the "rudas arrival" lines of sta/twostage.tcl. A garbled line, a
    pin and edge given twice, one missing and one not expected raise."""
    found = {}
    for line in text.splitlines():
        if not line.strip().startswith("rudas arrival"):
            continue
        match = _ARRIVAL.fullmatch(line.strip())
        if not match:
            raise TwoStageError(f"cannot read OpenSTA's line {line.strip()!r}")
        pin, edge, delay, value = match.groups()
        if (pin, edge, delay) in found:
            raise TwoStageError(f"OpenSTA gives {pin} {edge} {delay} twice")
        found[(pin, edge, delay)] = float(value)
    wanted = [(pin, edge, delay) for pin, edge in expected for delay in DELAYS]
    missing = [" ".join(key) for key in wanted if key not in found]
    unexpected = [" ".join(key) for key in found if key not in wanted]
    if missing or unexpected:
        raise TwoStageError(f"OpenSTA's arrivals lack {', '.join(missing) or 'nothing'} and hold "
                            f"{', '.join(unexpected) or 'nothing'} beyond those checked")
    return found


def run_sta(liberty, netlist, sdc, executable="sta"):
    return paths.run_tcl(TCL, {"RUDAS_LIBERTY": " ".join(map(str, liberty)), "RUDAS_NETLIST": netlist,
                               "RUDAS_SDC": sdc}, executable)


# The transistor-level run

def levels(design):
    """{D net: its level before each rising clock edge}."""
    return {flop.pins["D"]: D_LEVELS[number % len(D_LEVELS)] for number, flop in enumerate(design.flops)}


def edge_times(constraints):
    return [FIRST_EDGE + number * constraints.period for number in range(len(D_LEVELS[0]))]


def _pwl(points):
    return "pwl(" + " ".join(f"{spice.format_value(t * PS)} {spice.format_value(v)}" for t, v in points) + ")"


def sources(design, constraints, ramp, vdd):
    """The clock's ramps, ENA high, SE low, and each D's moves in the low phase before an edge."""
    clock = [(0.0, 0.0)]
    for at in edge_times(constraints):
        fall = at + constraints.period / 2
        clock += [(at - ramp / 2, 0.0), (at + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    lines = [f"vclk {CLOCK} 0 {_pwl(clock)}",
             f"vena {design.gate.pins['ENA']} 0 {spice.format_value(vdd)}",
             f"vse {design.gate.pins['SE']} 0 0"]
    for net, values in levels(design).items():
        points = [(0.0, vdd * values[0])]
        for number in range(1, len(values)):
            if values[number] != values[number - 1]:
                at = FIRST_EDGE + (number - 1 + D_MOVE) * constraints.period
                points += [(at - ramp / 2, vdd * values[number - 1]), (at + ramp / 2, vdd * values[number])]
        lines.append(f"v{net} {net} 0 {_pwl(points)}")
    return lines


def instance_lines(design, benches):
    lines = []
    for instance in [design.gate] + design.flops:
        ports = [port if port in ("VDD", "VSS") else instance.pins[port] for port in benches[instance.cell].cell.ports]
        lines.append(f"x{instance.name} {' '.join(ports)} {instance.cell}")
    return lines


def watched(design):
    """{pin as OpenSTA names it: its net} of GCLK and every QN."""
    found = {f"{design.gate.name}/GCLK": design.gate.pins["GCLK"]}
    found.update({f"{flop.name}/QN": flop.pins["QN"] for flop in design.flops})
    return found


def start_values(design):
    """{net: 0 or 1} at time zero: the clock low, the gate open and each flop holding the value its
    first edge stores."""
    values = {CLOCK: 0, design.gate.pins["ENA"]: 1, design.gate.pins["SE"]: 0, design.gate.pins["GCLK"]: 0}
    for net, flop in zip(levels(design), design.flops):
        values[net] = levels(design)[net][0]
        values[flop.pins["QN"]] = 1 - values[net]
    return values


def initial_lines(design, benches):
    """.ic on every node of every cell at the voltage its write cycle into its starting state leaves,
    and the inner nodes of its input nets at their rails."""
    values = start_values(design)
    lines = {}
    for instance in [design.gate] + design.flops:
        bench = benches[instance.cell]
        wanted = {pin: values[net] for pin, net in instance.pins.items()}

        def node_of(node, instance=instance):
            if node.startswith("xdut."):
                return f"x{instance.name}.{node.removeprefix('xdut.')}"
            return instance.pins[node]

        lines.update(state_voltages(bench, instance, wanted, node_of, bench.vdd, TwoStageError))
    return [f".ic v({node})={spice.format_value(volts)}" for node, volts in lines.items()]


def nodes(design):
    return [CLOCK] + list(watched(design).values())


def deck(design, benches, constraints, folder, corner_name):
    bench = benches[GATE]
    stop = edge_times(constraints)[-1] + constraints.period
    loads = [f"cload_{flop.pins['QN']} {flop.pins['QN']} 0 {spice.format_value(constraints.load * FF)}"
             for flop in design.flops]
    return spice.render(resources.files("rudas").joinpath("decks/twostage.sp").read_text(), {
        "TITLE": f"two-stage {corner_name}: {GATE} driving {len(design.flops)} {FLOP}",
        "MODEL": bench.corner["model"], "TEMP": bench.corner["temp"], "ABSTOL": ABSTOL, "VDD": bench.vdd,
        "INCLUDES": "\n".join(f'.include "{item.netlist_from(folder)}"' for item in benches.values()),
        "SOURCES": "\n".join(sources(design, constraints, bench.ramp(constraints.transition), bench.vdd)),
        "INSTANCES": "\n".join(instance_lines(design, benches)), "LOADS": "\n".join(loads),
        "INITIAL": "\n".join(initial_lines(design, benches)),
        "STEP": STEP * PS, "STOP": stop * PS, "MAX_STEP": STEP * PS, "WAVES": WAVES,
        "VECTORS": " ".join(f"v({node})" for node in nodes(design)),
    })


def expected_moves(design):
    """{(pin, edge): [the measured clock edges that move it that way]}: every edge after the first."""
    count = len(D_LEVELS[0])
    moves = {(f"{design.gate.name}/GCLK", "rise"): list(range(1, count))}
    for flop in design.flops:
        values = levels(design)[flop.pins["D"]]
        for edge, before in (("rise", 1), ("fall", 0)):
            # QN rises where D falls from 1 to 0 across the edge, and falls where D rises
            moves[(f"{flop.name}/QN", edge)] = [number for number in range(1, count)
                                                if values[number - 1] == before and values[number] != before]
    return moves


def arrivals(design, waves, period):
    """{(pin, edge): [ps from the clock's 50 % crossing to the pin's, one a measured edge]}. Each
    watched pin must make exactly its expected edge in each measured cycle and no other, and each
    QN must hold its expected level before the first measured edge."""
    rises = [t for t, edge in waves[CLOCK].crossings if edge > 0]
    count = len(D_LEVELS[0])
    if len(rises) != count:
        raise TwoStageError(f"the clock rose {len(rises)} times in the run, not {count}")
    for flop in design.flops:
        held = 1 - levels(design)[flop.pins["D"]][0]
        if waves[flop.pins["QN"]].level(rises[1]) != held:
            raise TwoStageError(f"{flop.name}/QN is not {held} after the first clock edge")
    moves = expected_moves(design)
    found = {key: [] for key in moves}
    for number in range(1, count):
        at = rises[number]
        start, stop = at, at + paths.WINDOW[1] * period
        for pin, net in watched(design).items():
            inside = [(t, edge) for t, edge in waves[net].crossings if start <= t < stop]
            wanted = [edge for edge in ("rise", "fall") if number in moves.get((pin, edge), [])]
            made = ["rise" if edge > 0 else "fall" for _, edge in inside]
            if made != wanted:
                raise TwoStageError(f"{pin} makes {made or 'no edge'} after clock edge {number} of the run, "
                                    f"not {wanted or 'no edge'}")
            if inside:
                found[(pin, wanted[0])].append(inside[0][0] - at)
    return found


def run_spice(design, constraints, folder, corner="tt", build=None, jobs=1):
    folder = Path(folder)
    benches = {cell: Bench(cell, corner, build=build, jobs=jobs) for cell in (GATE, FLOP)}
    text = deck(design, benches, constraints, folder, corner)
    watched = nodes(design)
    half = benches[GATE].vdd / 2

    def read(path):
        return read_crossings(path, watched, half)

    found = benches[GATE].spice.run_file(text, folder, WAVES, read, name="twostage")
    waves = {node: Wave(found[node]["start"], [(t, edge) for t, edge in found[node]["crossings"]])
             for node in watched}
    return arrivals(design, waves, constraints.period)


# The verdict

@dataclass
class Check:
    pin: str
    edge: str
    delay: str                # max or min
    sta: float                # ps, OpenSTA's arrival
    spice: float              # ps, the run's latest arrival for max and earliest for min

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice

    @property
    def side(self):
        """Whether OpenSTA lies on its own side of the run: at or above for max, at or below for min."""
        return self.sta >= self.spice if self.delay == "max" else self.sta <= self.spice

    @property
    def missed(self):
        return not self.side or abs(self.error) > BOUND

    def label(self):
        return f"{self.pin} {self.edge} {self.delay}"

    def problem(self):
        if not self.side:
            return f"{'below' if self.delay == 'max' else 'above'} the run"
        return f"outside {BOUND:.0%}"


def compare(sta, measured):
    """One Check a pin, edge and max or min. An arrival the run never makes, or one at or before the
    clock edge, raises."""
    checks = []
    for (pin, edge), values in measured.items():
        if not values:
            raise TwoStageError(f"the run never moves {pin} {edge}")
        if min(values) <= 0:
            raise TwoStageError(f"{pin} {edge} arrives {min(values):.2f} ps after the clock edge in the run")
        for delay in DELAYS:
            pick = max if delay == "max" else min
            checks.append(Check(pin, edge, delay, sta[(pin, edge, delay)], pick(values)))
    return checks


def row_listed(pending_path):
    """Whether signoff/pending holds the range/two-stage row; a missing or garbled list raises."""
    try:
        return pending.listed(pending_path, ROW)
    except pending.PendingError as error:
        raise TwoStageError(str(error)) from error


def verdict(misses, listed):
    """(fails, message): a miss not listed fails, and so does a listed row once nothing misses."""
    return pending.verdict(misses, listed, ROW, f"{len(misses)} arrivals miss", "every arrival passes")


def capacitance_ranges(liberty):
    """{direction: (least, greatest) fF} of the flop's CLK pin in the first file that holds the flop."""
    for path in liberty:
        library = libread.read(path, cells=[FLOP])
        cells = [cell for cell in library.cells if cell.name == FLOP]
        if not cells:
            continue
        pin = next((pin for pin in cells[0].pins if pin.name == "CLK"), None)
        if pin is None:
            raise TwoStageError(f"{path}: {FLOP} has no pin CLK")
        found = {}
        for direction in ("rise", "fall"):
            attribute = f"{direction}_capacitance_range"
            if attribute in pin.complex:
                values = [value for row in libread.numbers(pin, attribute) for value in row]
                if len(values) != 2:
                    raise TwoStageError(f"{path}: {FLOP} CLK {attribute} holds {len(values)} numbers, not 2")
                found[direction] = tuple(values)
        return found
    raise TwoStageError(f"no Liberty file of {' '.join(map(str, liberty))} holds {FLOP}")


# The whole check

@dataclass
class Result:
    checks: list
    measured: dict            # (pin, edge): ps after each measured clock edge that moves it
    constraints: object
    design: Design


def check(liberty, netlist_path, sdc, build, corner="tt", jobs=1):
    design = read_design(netlist_path)
    constraints = read_sdc(sdc)
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    text = run_sta(liberty, netlist_path, sdc)
    (build / "arrivals.txt").write_text(text)
    sta = parse_arrivals(text, design.expected())
    measured = run_spice(design, constraints, build / "run", corner, jobs=jobs)
    return Result(compare(sta, measured), measured, constraints, design)


# Report

def report_lines(result, ranges, command, commit, liberty, message, corner="tt"):
    checks, constraints, design = result.checks, result.constraints, result.design
    misses = [item for item in checks if item.missed]
    by_key = {(item.pin, item.edge, item.delay): item for item in checks}
    edges = len(D_LEVELS[0])
    lines = [
        f"# Two-stage check at {corner}: ICGx1 driving {len(design.flops)} DFFHQNx2",
        "",
        f"Generated by `{command}` at commit {commit} (rudas/twostage.py), from {' '.join(liberty)},",
        "sta/twostage.v and sta/twostage.sdc.",
        "",
        f"The clock gate drives the clock pins of {len(design.flops)} flops, and each flop has its own D and a "
        f"{constraints.load:g} fF load",
        "on QN. OpenSTA (sta/twostage.tcl) gives the min and max arrival of GCLK rising and of each QN",
        "rising and falling, from the clock's edge at its port. In the ngspice run the kit's subcircuits are",
        f"wired as the netlist wires them, and the clock rises {edges} times, {constraints.period:g} ps apart, "
        f"with straight ramps of",
        f"the SDC's {constraints.transition:g} ps transition. The first edge sets every flop and each later "
        "one flips it, so each QN",
        "rises at one measured edge and falls at another, and GCLK always drives flops holding both values.",
        "An arrival runs from the clock's 50 % crossing to the pin's; max takes the latest over the measured",
        "edges and min the earliest.",
        "",
        "The error is OpenSTA's arrival less ngspice's, over ngspice's. A min arrival must lie at or below",
        f"the run and within {BOUND:.0%}, and a max arrival at or above it and within {BOUND:.0%}.",
        "",
    ]
    if ranges:
        lines += [f"The Liberty gives the flop's CLK "
                  + " and ".join(f"a {direction} capacitance range of {low:.4f} to {high:.4f} fF"
                                 for direction, (low, high) in ranges.items())
                  + ".", "OpenSTA takes the lower end for min and the upper for max.", ""]
    else:
        lines += ["The Liberty gives the flop's CLK no capacitance range, so min and max see one capacitance.", ""]
    lines += ["| pin | edge | OpenSTA min ps | ngspice min ps | error | OpenSTA max ps | ngspice max ps | error |",
              "|---|---|---|---|---|---|---|---|"]
    for pin, edge in design.expected():
        cells = []
        for item in (by_key[(pin, edge, "min")], by_key[(pin, edge, "max")]):
            cells += [f"{item.sta:.2f}", f"{item.spice:.2f}", f"{item.error:+.2%}" + (" miss" if item.missed else "")]
        lines.append(f"| {pin} | {edge} | " + " | ".join(cells) + " |")
    lines.append("")
    if misses:
        lines += [f"{len(misses)} of {len(checks)} arrivals miss:", ""]
        lines += [f"- {item.label()}: OpenSTA {item.sta:.2f} ps against ngspice {item.spice:.2f} ps "
                  f"({item.error:+.2%}), {item.problem()}" for item in misses]
        lines.append("")
    else:
        lines += [f"All {len(checks)} arrivals lie on their side of the run and within {BOUND:.0%}.", ""]
    lines += [f"Verdict: {message}.", "", "## The run edge by edge", "",
              "Each arrival in the run, by the clock edge that caused it (the first edge, which sets the flops,",
              "is edge 0 and is not measured).", "",
              "| pin | edge | " + " | ".join(f"clock edge {number} ps" for number in range(1, edges)) + " |",
              "|---|---|" + "---|" * (edges - 1)]
    moves = expected_moves(design)
    for pin, edge in design.expected():
        values = iter(result.measured[(pin, edge)])
        cells = [f"{next(values):.2f}" if number in moves[(pin, edge)] else "" for number in range(1, edges)]
        lines.append(f"| {pin} | {edge} | " + " | ".join(cells) + " |")
    lines.append("")
    return lines


def main(argv=None):
    top = argparse.ArgumentParser(prog="python -m rudas.twostage", description=__doc__)
    top.add_argument("--liberty", nargs="+", required=True)
    top.add_argument("--netlist", default=str(NETLIST.relative_to(ROOT)))
    top.add_argument("--sdc", default=str(SDC.relative_to(ROOT)))
    top.add_argument("--build", required=True, help="folder of OpenSTA's arrivals and the ngspice run")
    top.add_argument("--corner", default="tt")
    top.add_argument("--jobs", type=int, default=os.cpu_count())
    top.add_argument("--pending", default="signoff/pending", help=f"the list that holds the {ROW} row while "
                     "an arrival misses")
    top.add_argument("--report")
    top.add_argument("--merged-from", nargs="*", default=[], help="the files the Liberty was merged from")
    top.add_argument("--commit", default="(uncommitted)")
    args = top.parse_args(argv)
    command = "python -m rudas.twostage " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        for path in args.liberty:
            if not Path(path).is_file():
                raise TwoStageError(f"{path} does not exist")
        result = check(args.liberty, args.netlist, args.sdc, args.build, args.corner, args.jobs)
        misses = [item for item in result.checks if item.missed]
        fails, message = verdict(misses, row_listed(args.pending))
        named = args.liberty + ([f"(merged from {' '.join(args.merged_from)})"] if args.merged_from else [])
        lines = report_lines(result, capacitance_ranges(args.liberty), command, args.commit, named, message,
                             args.corner)
    except (ModelError, KitError, NetlistError, CharacteriseError, spice.SpiceError,
            libread.LibertyReadError) as error:
        print(f"twostage: {error}", file=sys.stderr)
        return 1
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for item in misses:
        print(f"twostage: {item.label()} at {item.sta:.2f} ps against {item.spice:.2f} ({item.error:+.2%}), "
              f"{item.problem()}", file=sys.stderr)
    print(f"twostage: {message}", file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
