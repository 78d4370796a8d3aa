"""Cell-delay derates of one mapped design, an instance and input edge at a time.

The library's derate file bounds every grid point of a cell, so it is loose where a design runs.
Here each instance gets one -late and one -early line per input edge: the ratio of the aged to the
fresh table at the input slew and output load that the fresh OpenSTA run gives that instance's arc
(report_dcalc of sta/dcalc.tcl, max analysis for late and min for early), looked up as OpenSTA
looks up a table (rudas/interpolate.py), the largest over the instance's arcs of that input edge
for late and the smallest for early. The floors are the library file's: late at least 1.0, early
at most 1.0, a ratio only where the fresh delay is at least FLOOR_PS, and a non-positive aged delay
stops the writer. OpenSTA picks an instance's -cell_delay derate by the edge at the arc's input, as
for a library cell (checked on 3.1.0: -late -rise 1.2 on INVx1 instance _10_ of the counter
scales its falling output from 13.301 to 15.961 ps and leaves the rising one at 15.330).
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from rudas import interpolate, paths
from rudas.counter import read_netlist
from rudas.derateratios import (DELAY_TABLES, FLOOR_PS, PLACES, DerateError, group_name, input_edges, read_cells,
                                round_early, round_late)

TCL = Path(__file__).resolve().parent.parent / "sta" / "dcalc.tcl"
EDGE_MARKS = {"^": "rise", "v": "fall"}
# OpenSTA prints report_dcalc at 6 digits here; our lookup of the same table must agree this closely
AGREEMENT_PS = 1e-3
DELAYS = ("max", "min")


@dataclass(frozen=True)
class Lookup:
    """One arc of one instance as OpenSTA's delay calculation has it."""
    delay: str              # max or min analysis
    instance: str
    cell: str
    pin: str                # input
    edge: str               # the input's edge, rise or fall
    output: str
    output_edge: str
    slew: float             # ps at the input
    load: float             # fF on the output
    sta: tuple              # OpenSTA's delay of each arc it lists between these pins and edges, ps


@dataclass(frozen=True)
class Ratio:
    lookup: Lookup
    group: str              # the Liberty timing group
    table: str              # cell_rise or cell_fall
    fresh: float            # ps, at the lookup's slew and load
    aged: float

    @property
    def ratio(self):
        return self.aged / self.fresh

    def label(self):
        return (f"{self.group} {self.table} at {self.lookup.slew:.3f} ps, {self.lookup.load:.4f} fF "
                f"(fresh {self.fresh:.3f}, aged {self.aged:.3f} ps)")


@dataclass
class Line:
    """The derate of one instance, input edge and side (late or early)."""
    instance: str
    cell: str
    edge: str
    side: str               # late or early
    used: list = field(default_factory=list)       # [Ratio] with a fresh delay of FLOOR_PS or more
    left_out: list = field(default_factory=list)   # [Ratio] under FLOOR_PS

    @property
    def picked(self):
        """The largest ratio for late, the smallest for early; None with no ratio used."""
        if not self.used:
            return None
        pick = max if self.side == "late" else min
        return pick(self.used, key=lambda item: item.ratio)

    @property
    def derate(self):
        picked = self.picked
        if picked is None:
            return None
        if self.side == "late":
            return max(1.0, round_late(picked.ratio))
        return min(1.0, round_early(picked.ratio))


# OpenSTA's report_dcalc

_BLOCK = re.compile(r"^rudas dcalc (max|min) (\S+) (\S+)$")
_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
_SLEW = re.compile(r"^-+ input_net_transition = (\S+)$")
_LOAD = re.compile(r"^\|\s+total_output_net_capacitance = (\S+)$")
_DELAY = re.compile(r"^Delay = (\S+)$")
_CELL = re.compile(r"^Cell: (\S+)$")


def _float(text, where):
    try:
        return float(text)
    except ValueError:
        raise DerateError(f"{where}: {text!r} is not a number") from None


def parse_dcalc(text):
    """[Lookup] of sta/dcalc.tcl's output. A block with no arc, an arc without its slew, load or
    delay, two slews or loads for one arc and edge, and text outside the blocks raise."""
    found, block, arcs, cell = [], None, None, None
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        where = f"OpenSTA's report_dcalc, line {number}"
        stripped = line.strip()
        head = _BLOCK.match(stripped)
        if head:
            if block is not None:
                raise DerateError(f"{where}: a block starts inside the block of line {block[3]}")
            block, arcs, cell = (head.group(1), head.group(2), head.group(3), number), {}, None
            current = None
            continue
        if stripped == "rudas end":
            if block is None:
                raise DerateError(f"{where}: an end with no block")
            if not arcs:
                raise DerateError(f"{where}: OpenSTA gives no arc from {block[1]} to {block[2]}")
            found += _block_lookups(block, cell, arcs, where)
            block = None
            continue
        if block is None:
            continue
        if (match := _CELL.match(stripped)):
            cell = match.group(1)
        elif (match := _ARC.match(stripped)):
            key = (match.group(1), EDGE_MARKS[match.group(2)], match.group(3), EDGE_MARKS[match.group(4)])
            current = {"slew": None, "load": None, "delay": None, "where": where}
            arcs.setdefault(key, []).append(current)
        elif current is not None and current["delay"] is None:
            # the first table of an arc is its delay, the second its slew
            for name, pattern in (("slew", _SLEW), ("load", _LOAD), ("delay", _DELAY)):
                if (match := pattern.match(stripped)) and current[name] is None:
                    current[name] = _float(match.group(1), where)
    if block is not None:
        raise DerateError(f"OpenSTA's report_dcalc: the block of line {block[3]} has no end")
    return found


def _block_lookups(block, cell, arcs, where):
    delay, start, stop, _ = block
    if cell is None:
        raise DerateError(f"{where}: the block from {start} to {stop} names no cell")
    instance, pin = start.rsplit("/", 1)
    other, output = stop.rsplit("/", 1)
    if other != instance:
        raise DerateError(f"{where}: {start} and {stop} are pins of two instances")
    lookups = []
    for (from_pin, edge, to_pin, output_edge), entries in sorted(arcs.items()):
        if (from_pin, to_pin) != (pin, output):
            raise DerateError(f"{where}: an arc from {from_pin} to {to_pin} in the block from {start} to {stop}")
        for entry in entries:
            missing = [name for name in ("slew", "load", "delay") if entry[name] is None]
            if missing:
                raise DerateError(f"{entry['where']}: the arc {pin} {edge} to {output} {output_edge} has no "
                                  f"{', '.join(missing)}")
        slews = {entry["slew"] for entry in entries}
        loads = {entry["load"] for entry in entries}
        if len(slews) != 1 or len(loads) != 1:
            raise DerateError(f"{where}: {instance} {pin} {edge} to {output} {output_edge} has slews "
                              f"{sorted(slews)} and loads {sorted(loads)}, not one of each")
        lookups.append(Lookup(delay, instance, cell, pin, edge, output, output_edge, slews.pop(), loads.pop(),
                              tuple(entry["delay"] for entry in entries)))
    return lookups


def run_dcalc(liberty, netlist_path, sdc, pairs, executable="sta"):
    """OpenSTA's report_dcalc text for the (from, to) pin pairs."""
    netlist = read_netlist(netlist_path)
    sdc = [sdc] if isinstance(sdc, (str, Path)) else list(sdc)
    return paths.run_tcl(TCL, {"RUDAS_LIBERTY": " ".join(map(str, liberty)), "RUDAS_NETLIST": netlist_path,
                               "RUDAS_TOP": netlist.module, "RUDAS_SDC": " ".join(map(str, sdc)),
                               "RUDAS_ARCS": "\n".join(f"{start} {stop}" for start, stop in pairs)}, executable)


def delay_pairs(netlist, fresh):
    """[(instance/input, instance/output)] of every delay group of every instance's fresh cell whose
    pins are both connected."""
    pairs = []
    for instance in netlist.instances:
        cell = fresh.get(instance.cell)
        if cell is None:
            raise DerateError(f"{instance.name}: its cell {instance.cell} is in no fresh Liberty file")
        for related_pin, pin, _, _ in cell.delays:
            if instance.pins.get(related_pin) and instance.pins.get(pin):
                pair = (f"{instance.name}/{related_pin}", f"{instance.name}/{pin}")
                if pair not in pairs:
                    pairs.append(pair)
    return pairs


# Ratios and lines

def ratios(lookup, fresh_cell, aged_cell):
    """[Ratio] of every delay group and table of the cell behind one lookup: its pins, a table of the
    lookup's output edge, and a group OpenSTA drives from the lookup's input edge. Each fresh value
    must be one of OpenSTA's delays of the lookup, and each of those must be one of ours."""
    table_name = "cell_rise" if lookup.output_edge == "rise" else "cell_fall"
    found = []
    for key, timing in fresh_cell.delays.items():
        related_pin, pin, _, _ = key
        if (related_pin, pin) != (lookup.pin, lookup.output) or table_name not in timing.tables:
            continue
        if lookup.edge not in input_edges(timing, table_name):
            continue
        name = group_name(key)
        aged_timing = aged_cell.delays.get(key)
        if aged_timing is None or table_name not in aged_timing.tables:
            raise DerateError(f"{lookup.instance} ({lookup.cell}): the aged library has no {name} {table_name}")
        values = []
        for timing_of in (timing, aged_timing):
            table = timing_of.tables[table_name]
            try:
                values.append(interpolate.bilinear(table.index_1, table.index_2, table.values, lookup.slew,
                                                   lookup.load))
            except interpolate.TableError as error:
                raise DerateError(f"{table.where}: {lookup.cell} {name} {table_name}: {error}") from error
        found.append(Ratio(lookup, name, table_name, values[0], values[1]))
    where = (f"{lookup.instance} ({lookup.cell}) {lookup.pin} {lookup.edge} to {lookup.output} "
             f"{lookup.output_edge} ({lookup.delay})")
    if not found:
        raise DerateError(f"{where}: no fresh delay group behind OpenSTA's arc")
    ours = [item.fresh for item in found]
    for value in lookup.sta:
        if not any(abs(value - mine) <= AGREEMENT_PS for mine in ours):
            raise DerateError(f"{where}: OpenSTA's delay {value} ps is none of the fresh tables' "
                              f"{[round(mine, 4) for mine in ours]} at {lookup.slew} ps, {lookup.load} fF")
    for mine in ours:
        if not any(abs(value - mine) <= AGREEMENT_PS for value in lookup.sta):
            raise DerateError(f"{where}: the fresh table's {mine:.4f} ps is none of OpenSTA's delays "
                              f"{list(lookup.sta)}")
    return found


def lines_of(lookups, fresh, aged):
    """[Line] of every instance and input edge, late from the max lookups and early from the min
    ones, in instance order; an aged delay at or below zero raises."""
    by_key = {}
    for lookup in lookups:
        side = "late" if lookup.delay == "max" else "early"
        key = (lookup.instance, lookup.edge, side)
        if key not in by_key:
            by_key[key] = Line(lookup.instance, lookup.cell, lookup.edge, side)
        line = by_key[key]
        if lookup.cell not in aged:
            raise DerateError(f"{lookup.instance}: its cell {lookup.cell} is in no aged Liberty file")
        for item in ratios(lookup, fresh[lookup.cell], aged[lookup.cell]):
            if item.fresh < FLOOR_PS:
                line.left_out.append(item)
            elif item.aged <= 0:
                raise DerateError(f"{lookup.instance} ({lookup.cell}) {item.label()}: a non-positive derate")
            else:
                line.used.append(item)
    return [by_key[key] for key in sorted(by_key, key=_order)]


def _order(key):
    instance, edge, side = key
    return (instance, ("rise", "fall").index(edge), ("late", "early").index(side))


# SDC and report

def target(instance):
    return f"[get_cells {{{instance}}}]"


def sdc_text(lines, fresh_paths, aged_paths, netlist_path, sdc_paths):
    out = ["# Generated by rudas derate --design (rudas/derateinstances.py); do not edit.",
           f"# Design: {netlist_path}, timed fresh with {' '.join(map(str, sdc_paths))}",
           f"# Fresh Liberty: {' '.join(map(str, fresh_paths))}",
           f"# Aged Liberty: {' '.join(map(str, aged_paths))}",
           "#",
           "# Cell-delay derates of this design's instances for OpenSTA, one -late and one -early line per",
           "# instance and input edge: the aged-to-fresh delay ratio of each arc at the input slew and output",
           "# load that OpenSTA's fresh run gives it (max analysis for late, min for early), the largest over",
           "# the instance's arcs of that edge for late and the smallest for early. Late is never below 1.0 and",
           f"# early never above 1.0; a ratio is taken only where the fresh delay is at least {FLOOR_PS:g} ps, and",
           f"# derates are rounded to {PLACES} decimals, late up and early down.",
           ""]
    for line in lines:
        head = f"# {line.instance} ({line.cell}), {line.edge} input, {line.side}"
        out += [f"#   left out under {FLOOR_PS:g} ps: {item.label()}"
                for item in line.left_out]
        if line.derate is None:
            out.append(f"{head}: no fresh delay of {FLOOR_PS:g} ps or more, so no line")
            continue
        out.append(f"{head}: {'largest' if line.side == 'late' else 'smallest'} ratio {line.picked.ratio:.5f}, "
                   f"{line.picked.label()}")
        out.append(f"set_timing_derate -cell_delay -{line.side} -{line.edge} {line.derate:.{PLACES}f} "
                   f"{target(line.instance)}")
    return "\n".join(out) + "\n"


def report_lines(lines, netlist_path, sdc_out):
    out = ["## Design derates", "",
           f"`{sdc_out}`, for {netlist_path}: one late and one early line per instance and input edge, each the",
           "aged-to-fresh ratio of the instance's arcs at the slew and load of OpenSTA's fresh run (report_dcalc,",
           "max analysis for late, min for early), the largest for late and the smallest for early, with the",
           f"floors of the library file (late at least 1.0, early at most 1.0, fresh delays under {FLOOR_PS:g} ps",
           "left out).", "",
           "| instance | cell | input edge | side | derate | ratio | arc | slew ps | load fF | fresh ps | aged ps | "
           f"ratios | under {FLOOR_PS:g} ps |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        picked = line.picked
        if picked is None:
            out.append(f"| {line.instance} | {line.cell} | {line.edge} | {line.side} | none | | | | | | | 0 | "
                       f"{len(line.left_out)} |")
            continue
        arc = f"{picked.group} {picked.table}"
        out.append(f"| {line.instance} | {line.cell} | {line.edge} | {line.side} | {line.derate:.{PLACES}f} | "
                   f"{picked.ratio:.5f} | {arc} | {picked.lookup.slew:.3f} | {picked.lookup.load:.4f} | "
                   f"{picked.fresh:.3f} | {picked.aged:.3f} | {len(line.used)} | {len(line.left_out)} |")
    left_out = [(line, item) for line in lines for item in line.left_out]
    if left_out:
        out += ["", f"Arcs left out under {FLOOR_PS:g} ps of fresh delay:", ""]
        out += [f"- {line.instance} ({line.cell}) {line.side} {line.edge}: {item.label()}" for line, item in left_out]
    return out


def design_derates(fresh_paths, aged_paths, netlist_path, sdc_paths, executable="sta"):
    """([Line], OpenSTA's report_dcalc text) of a mapped design."""
    fresh = read_cells(fresh_paths, "fresh")
    aged = read_cells(aged_paths, "aged")
    netlist = read_netlist(netlist_path)
    pairs = delay_pairs(netlist, fresh)
    if not pairs:
        raise DerateError(f"{netlist_path}: no instance has a connected delay arc")
    text = run_dcalc(fresh_paths, netlist_path, sdc_paths, pairs, executable)
    return lines_of(parse_dcalc(text), fresh, aged), text
