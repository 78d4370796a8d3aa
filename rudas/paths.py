"""OpenSTA's timed paths of the counter matched to its transistor-level run, and the 10 % gate."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from rudas import pending
from rudas.counter import CounterError, pin_net
from rudas.counterspice import CLOCK

TCL = Path(__file__).resolve().parent.parent / "sta" / "paths.tcl"
BOUND = 0.10                  # bound over whole timed paths, clock port to endpoint
TARGET = 0.03                 # the design target of the timed paths
# the window of a rising clock edge, as shares of a period before and after it
WINDOW = (0.2, 0.45)
# the settings of the sta/ scripts that name files to be read
INPUT_FILES = ("RUDAS_LIBERTY", "RUDAS_NETLIST", "RUDAS_SDC")
TIME_SLACK = 0.01             # ps by which a later pin of a path may read earlier than the one before


class PathError(CounterError):
    pass


def window(at, period):
    """The start and stop of the cycle of the rising clock edge at `at`."""
    return at - WINDOW[0] * period, at + WINDOW[1] * period


@dataclass
class Point:
    pin: str
    cell: str
    edge: int                 # +1 rise, -1 fall
    arrival: float            # ps from the clock's edge at its port
    slew: float
    load: float = None        # fF, on a driving pin


@dataclass
class TimedPath:
    delay: str                # max or min
    edge: str                 # rise or fall at the endpoint
    endpoint: str
    rank: int                 # 0 for OpenSTA's worst path to this endpoint and edge
    startpoint: str
    points: list = field(default_factory=list)

    @property
    def key(self):
        return (self.delay, self.edge, self.endpoint)

    @property
    def arrival(self):
        return self.points[-1].arrival

    def label(self):
        return " ".join(f"{point.pin}{'^' if point.edge > 0 else 'v'}" for point in self.points)


# OpenSTA's report

def run_tcl(tcl, environment, executable="sta"):
    """What OpenSTA prints running a script of sta/ with RUDAS_ settings in its environment; an
    exit other than 0, an error or a warning raises, and so does a file named there that is not."""
    if shutil.which(executable) is None:
        raise PathError(f"{executable} is not on PATH, so the counter cannot be timed")
    for name in [tcl] + [path for key, value in environment.items() if key in INPUT_FILES
                         for path in str(value).split()]:
        if not Path(name).is_file():
            raise PathError(f"{name} does not exist")
    result = subprocess.run([executable, "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                            env=dict(os.environ, **{key: str(value) for key, value in environment.items()}))
    text = result.stdout + result.stderr
    problems = [line.strip() for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if result.returncode != 0 or problems:
        raise PathError(f"{executable} {tcl} exited {result.returncode}: " + " | ".join(problems[:5]))
    return result.stdout


def run_sta(liberty, netlist, sdc, tcl=TCL, executable="sta"):
    """OpenSTA's text of the timed paths (sta/paths.tcl); sdc is one file or a list read in order."""
    sdc = [sdc] if isinstance(sdc, (str, Path)) else list(sdc)
    return run_tcl(tcl, {"RUDAS_LIBERTY": " ".join(map(str, liberty)), "RUDAS_NETLIST": netlist,
                         "RUDAS_SDC": " ".join(map(str, sdc))}, executable)


_BLOCK = re.compile(r"^rudas path (max|min) (rise|fall) (\S+)$")
_NUMBER = re.compile(r"^-?\d+\.\d+$")
_SKIPPED = re.compile(r"^\s*(?:\d+\.\d+\s+)*(clock \S+ \((rise|fall) edge\)|clock source latency|"
                      r"clock network delay \((ideal|propagated)\))\s*$")


def _point(line, where):
    words = line.split()
    edges = [index for index, word in enumerate(words) if word in ("^", "v")]
    if len(edges) != 1 or len(words) != edges[0] + 3:
        raise PathError(f"{where}: cannot read {line.strip()!r}")
    numbers = words[:edges[0]]
    if len(numbers) not in (3, 4) or not all(_NUMBER.match(number) for number in numbers):
        raise PathError(f"{where}: cannot read the figures of {line.strip()!r}")
    values = [float(number) for number in numbers]
    load = values.pop(0) if len(values) == 4 else None
    slew, _, arrival = values
    pin, cell = words[edges[0] + 1], words[edges[0] + 2]
    if not (cell.startswith("(") and cell.endswith(")")):
        raise PathError(f"{where}: cannot read the cell of {line.strip()!r}")
    return Point(pin, cell[1:-1], 1 if words[edges[0]] == "^" else -1, arrival, slew, load)


def parse_report(text):
    """The paths of sta/paths.tcl's report, each with the points of its data arrival (the launching
    clock path expanded). A block with no path, a path with no arrival or a line that is not read
    raises."""
    paths = []
    lines = text.splitlines()
    position = 0
    blocks = 0
    while position < len(lines):
        header = _BLOCK.match(lines[position].strip())
        position += 1
        if not header:
            continue
        blocks += 1
        delay, edge, endpoint = header.groups()
        where = f"paths {delay} {edge} to {endpoint}"
        rank = 0
        current = None
        in_arrival = False
        while position < len(lines) and lines[position].strip() != "rudas end":
            line = lines[position]
            position += 1
            stripped = line.strip()
            if stripped.startswith("Startpoint:"):
                current = TimedPath(delay, edge, endpoint, rank, stripped.split()[1])
                rank += 1
            elif stripped.startswith("----") and current is not None and not current.points and not in_arrival:
                in_arrival = True
            elif in_arrival:
                if stripped.endswith("data arrival time"):
                    if not current.points:
                        raise PathError(f"{where}: a path with no points")
                    paths.append(current)
                    in_arrival = False
                elif stripped and not _SKIPPED.match(line):
                    current.points.append(_point(line, where))
            elif stripped == "No paths found.":
                raise PathError(f"{where}: OpenSTA found no path")
        else:
            if position >= len(lines):
                raise PathError(f"{where}: the report ends inside the block")
        if rank == 0:
            raise PathError(f"{where}: no path in the block")
        if in_arrival:
            raise PathError(f"{where}: a path without its data arrival time")
        ends = [path for path in paths if path.key == (delay, edge, endpoint)]
        for path in ends:
            last = path.points[-1]
            if last.pin != endpoint or last.edge != (1 if edge == "rise" else -1):
                raise PathError(f"{where}: a path ends at {last.pin} {last.edge:+d}")
    if not blocks:
        raise PathError("the report holds no path block")
    return paths


# The transistor-level run

def transition(wave, start, stop):
    """The last crossing of a net in a window and its edge, where the net ends the window at the
    other level than it began; else None."""
    inside = [(t, edge) for t, edge in wave.crossings if start <= t < stop]
    if len(inside) % 2 == 0:
        return None
    return inside[-1]


@dataclass
class Match:
    cycle: int
    before: int               # the count before the edge
    at: float                 # ps, the clock's 50 % crossing at its port
    arrivals: list            # ps from the clock edge, a point each


def clock_edges(waves, deck):
    edges = [t for t, edge in waves[CLOCK].crossings if edge > 0]
    if len(edges) != len(deck.edges):
        raise PathError(f"the clock rose {len(edges)} times in the run, not {len(deck.edges)}")
    return edges


def matches(path, netlist, waves, deck, period):
    """Every enabled cycle of the run in which each pin of the path makes its edge, each no earlier
    than the one before it; the arrivals are from the clock's 50 % crossing at its port."""
    nets = [pin_net(point.pin, netlist) for point in path.points]
    missing = sorted({net for net in nets if net not in waves})
    if missing:
        raise PathError(f"the run has no waveform of {', '.join(missing)}")
    found = []
    for cycle, at in enumerate(clock_edges(waves, deck)):
        if not deck.enabled[cycle]:
            continue
        start, stop = window(at, period)
        arrivals = []
        for point, net in zip(path.points, nets):
            moved = transition(waves[net], start, stop)
            if moved is None or moved[1] != point.edge:
                break
            if arrivals and moved[0] - at < arrivals[-1] - TIME_SLACK:
                break
            arrivals.append(moved[0] - at)
        else:
            found.append(Match(cycle, deck.counts[cycle], at, arrivals))
    return found


@dataclass
class Row:
    path: TimedPath
    match: Match
    skipped: list             # worse OpenSTA paths to the same end that the run never drives

    @property
    def sta(self):
        return self.path.arrival

    @property
    def spice(self):
        return self.match.arrivals[-1]

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice


def flop_pins(netlist, library):
    """(data pins, clock pins) of every flop, as OpenSTA names them (INSTANCE/PIN)."""
    data, clocks = [], []
    for instance in sorted(netlist.instances, key=lambda instance: instance.name):
        cell = library[instance.cell]
        if not cell.registers:
            continue
        clocked = {name for kind, _, attributes in cell.storage if kind == "ff"
                   for name in re.findall(r"[A-Za-z_]\w*", attributes.get("clocked_on", ""))}
        for pin in cell.inputs:
            if pin in instance.pins:
                (clocks if pin in clocked else data).append(f"{instance.name}/{pin}")
    return data, clocks


def expected_ends(netlist, library):
    """(delay, edge, endpoint) for max and min, rise and fall, at every data pin of every flop."""
    data, _ = flop_pins(netlist, library)
    return [(delay, edge, pin) for delay in ("max", "min") for pin in data for edge in ("rise", "fall")]


def compare(paths, netlist, waves, deck, period, expected):
    """One row a reported end (delay, edge, endpoint): OpenSTA's worst path there that the run
    drives, against the run's latest arrival over the cycles that drive it (earliest for min). An
    expected end that OpenSTA does not report, an end it reports that is not expected, and an end
    none of whose paths the run drives raise."""
    rows = []
    ends = []
    for path in paths:
        if path.key not in ends:
            ends.append(path.key)
    missing = [" ".join(end) for end in expected if end not in ends]
    unexpected = [" ".join(end) for end in ends if end not in expected]
    if missing or unexpected:
        raise PathError(f"OpenSTA's report lacks {', '.join(missing) or 'nothing'} and has "
                        f"{', '.join(unexpected) or 'nothing'} beyond the flops' data pins")
    for key in ends:
        skipped = []
        for path in sorted((p for p in paths if p.key == key), key=lambda p: p.rank):
            found = matches(path, netlist, waves, deck, period)
            if found:
                pick = max if path.delay == "max" else min
                rows.append(Row(path, pick(found, key=lambda m: m.arrivals[-1]), skipped))
                break
            skipped.append(path)
        else:
            raise PathError(f"{' '.join(key)}: none of OpenSTA's {len(skipped)} paths is driven by the run")
    return rows


def worst(rows):
    """The row of the greatest error magnitude; the first of equals."""
    if not rows:
        raise PathError("no timed path to judge")
    return max(rows, key=lambda row: abs(row.error))


def pessimistic(row):
    """At or above the run on a max path, at or below it on a min path: the side a check needs."""
    if row.path.delay == "max":
        return row.sta >= row.spice
    return row.sta <= row.spice


def wrong_side(rows):
    """The rows on the optimistic side of the run: a max path below it, a min path above it."""
    return [row for row in rows if not pessimistic(row)]


def side_verdict(misses, listed, row_key):
    """(fails, message) of the side check: a path on the wrong side that signoff/pending does not
    list under row_key fails, and so does a listed row once no path is on the wrong side."""
    return pending.verdict(misses, listed, row_key, f"{len(misses)} paths lie on the optimistic side",
                           "every path lies on the pessimistic side")


def gate(rows, bound=BOUND):
    """The rows whose endpoint arrival misses the run's by more than the bound of its path delay."""
    return [row for row in rows if abs(row.error) > bound]


@dataclass
class ClockArrival:
    pin: str                  # a flop's clock pin
    sta: float                # OpenSTA's latest arrival there, ps
    spice: float              # the run's latest over the enabled cycles, ps

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice


def clock_arrivals(paths, netlist, library, waves, deck, period):
    """The rising arrival at each flop's clock pin: OpenSTA's latest over the max paths through it,
    against the run's latest over its enabled cycles. A clock pin on no path, or never clocked in
    the run, raises."""
    _, clocks = flop_pins(netlist, library)
    edges = clock_edges(waves, deck)
    arrivals = []
    for pin in clocks:
        sta = [point.arrival for path in paths if path.delay == "max" for point in path.points
               if point.pin == pin and point.edge > 0]
        if not sta:
            raise PathError(f"no path of OpenSTA's goes through {pin}")
        wave = waves[pin_net(pin, netlist)]
        runs = []
        for at, enabled in zip(edges, deck.enabled):
            moved = transition(wave, *window(at, period)) if enabled else None
            if moved and moved[1] > 0:
                runs.append(moved[0] - at)
        if not runs:
            raise PathError(f"the run never clocks {pin}")
        arrivals.append(ClockArrival(pin, max(sta), max(runs)))
    return arrivals
