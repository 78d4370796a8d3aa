"""Setup and hold against the closing edge of a latch."""

import dataclasses
import math
from dataclasses import dataclass

from rudas import spice
from rudas.measure.common import (MAX_STEP, PS, PUSH_OUT, RAIL, RESOLUTION, CharacteriseError, NotBuiltError,
                                  constraint_load, search_method, states_at)
from rudas.measure.probe import constraint_transient, excess_margin, relaxed_offset, run_chunks, search_points

# a single entry into the band reads the same time at its first and its last crossing
SAME_CROSSING = 1e-3            # ps
OBSERVED = ("final", "middle", "enter", "leave")


@dataclass
class LatchConstraintCase:
    kind: str                    # setup or hold
    pin: str
    clock: str
    state: object                # stable state with the latch open
    data_rises: bool
    expected: int                # value of the observed net after the closing edge
    initial: int
    output: str                  # observed net: an output, or a net inside the cell
    active: int                  # level the clock edge goes to: the closing level
    cause: str                   # "data" or "clock": the edge that moves the observed net, if one does

    @property
    def moves(self):
        return self.expected != self.initial


def constraint_case(bench, kind, pin, side, data_rises, output=None):
    """A stored state with the latch open from which the capture decides the observed net.

    Setup moves the data pin and then closes the latch, hold closes it and then moves the
    data pin; the switch-level machine gives the observed value after each order.
    """
    analysis = bench.analysis
    if analysis.kind != "latch":
        raise CharacteriseError(f"{bench.cell_name} is a {analysis.kind}, not a latch")
    if kind not in ("setup", "hold"):
        raise CharacteriseError(f"{bench.cell_name}: no {kind} against a latch's closing edge")
    clock = analysis.clock
    closing = 1 - analysis.clock_active
    out = output or bench.outputs[0]
    before = 0 if data_rises else 1
    for state in states_at(analysis, {clock: 1 - closing, pin: before}, side):
        setup_order = _value_after(bench, state, [(pin, 1 - before), (clock, closing)], out)
        hold_order = _value_after(bench, state, [(clock, closing), (pin, 1 - before)], out)
        if setup_order == hold_order:
            continue
        initial = _value_after(bench, state, [], out)
        following = _value_after(bench, state, [(pin, 1 - before)], out)
        expected = setup_order if kind == "setup" else hold_order
        cause = "data" if following != initial else "clock"
        return LatchConstraintCase(kind, pin, clock, state, data_rises, expected, initial, out, closing, cause)
    raise NotBuiltError(f"{bench.cell_name}: no open state under {side} in which the order of {pin} and "
                        f"the closing {clock} edge decides {out}")


def _value_after(bench, state, moves, net):
    values = bench.after(state, moves)
    if values.get(net) not in (0, 1):
        raise CharacteriseError(f"{bench.cell_name}: {net} is {values.get(net)} after {moves} from {state.vector}")
    return values[net]


def band_level(vdd, expected):
    """The level RAIL of VDD inside the expected rail."""
    return vdd * (expected + (1 - 2 * expected) * RAIL)


def observed_measures(bench, case, stop, start=None):
    """The observed net's final voltage and crossings; on a held net also its least and greatest
    voltage from the first input move (start) to the end."""
    node = f"v({bench.node(case.output)})"
    band = spice.format_value(band_level(bench.vdd, case.expected))
    end = spice.format_value((stop - 1.0) * PS)
    texts = (f"find {node} at={end}",
             f"when {node}={spice.format_value(bench.vdd / 2)} cross=LAST",
             f"when {node}={band} cross=1",
             f"when {node}={band} cross=LAST")
    found = tuple(zip(OBSERVED, texts))
    if not case.moves:
        span = f"from={spice.format_value(start * PS)} to={end}"
        found += (("least", f"min {node} {span}"), ("greatest", f"max {node} {span}"))
    return found


def closing_transient(bench, case, data_slew, clock_slew, offset, load):
    """The transient at one offset and the 50 % time of the edge that moves the observed net."""
    transient, clock_at = constraint_transient(bench, case, data_slew, clock_slew, offset, load)
    wave = transient.waves[case.pin]
    data_at = (wave.t1 + wave.t2) / 2
    start = min(wave.t1, transient.waves[case.clock].t1)
    transient = dataclasses.replace(transient, measures=observed_measures(bench, case, transient.stop, start))
    return transient, data_at if case.cause == "data" else clock_at


def observed(measured, vdd):
    """Final voltage and the crossing times in ps; raises on a missing or garbled measure."""
    if not isinstance(measured, dict):
        raise CharacteriseError(f"measures {measured!r} are not a table of values")
    missing = [name for name in OBSERVED if name not in measured]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not measured")
    figures = {}
    for name in OBSERVED:
        value = measured[name]
        if value is None and name != "final":
            figures[name] = None
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CharacteriseError(f"measure {name} reads {value!r}")
        figures[name] = value if name == "final" else value / PS
    if (figures["enter"] is None) != (figures["leave"] is None):
        raise CharacteriseError(f"the band was crossed first at {figures['enter']} and last at {figures['leave']}")
    if abs(figures["final"]) > 2 * vdd:
        raise CharacteriseError(f"final voltage {figures['final']} V is not a voltage of the cell")
    return figures


def settles(vdd, measured, expected, initial):
    """The observed net ends within RAIL of VDD of its expected rail and, once there, stays there:
    a held net never leaves the band, a moving net enters it once."""
    figures = observed(measured, vdd)
    if abs(figures["final"] - vdd * expected) > RAIL * vdd:
        return False
    if expected == initial:
        return figures["enter"] is None
    if figures["enter"] is None:
        return False
    return figures["leave"] - figures["enter"] <= SAME_CROSSING


def probe_passes(vdd, measured, expected, initial, cause_at=None, reference=None):
    """The latch pass rule. With a reference (every moving net's, setup and hold) the delay from the
    edge that moves the net, at the last 50 % crossing, may also be no more than PUSH_OUT times the
    reference."""
    if not settles(vdd, measured, expected, initial):
        return False
    if reference is None:
        return True
    margin = push_out_margin(vdd, measured, cause_at, reference)
    return margin is not None and margin >= 0


def push_out_margin(vdd, measured, cause_at, reference):
    """The D-to-Q push-out at the last 50 % crossing past the relaxed delay, against (PUSH_OUT - 1)
    times that delay; None where the net never crosses."""
    middle = observed(measured, vdd)["middle"]
    if middle is None:
        return None
    return excess_margin(middle - cause_at - reference, (PUSH_OUT - 1) * reference, "latch push-out",
                         middle - cause_at <= PUSH_OUT * reference)


def probe_margin(vdd, measured, expected, initial, cause_at, reference):
    """The latch rule's margin where it has a reference delay; None where the net does not settle."""
    if not settles(vdd, measured, expected, initial):
        return None
    return push_out_margin(vdd, measured, cause_at, reference)


def held_margin(vdd, measured, expected, initial):
    """The held net's glitch: its greatest distance from its rail against RAIL of VDD, the sign
    by the band rule (settles); None where the net ends away from its rail."""
    if expected != initial:
        raise CharacteriseError("a glitch margin is taken on a held net only")
    figures = observed(measured, vdd)
    rail = vdd * expected
    if abs(figures["final"] - rail) > RAIL * vdd:
        return None
    extremes = [measured.get(name) for name in ("least", "greatest")]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in extremes):
        raise CharacteriseError(f"the held net's extremes read {extremes!r}")
    deviation = max(abs(value - rail) for value in [*extremes, figures["final"]])
    return excess_margin(deviation, RAIL * vdd, "latch glitch", settles(vdd, measured, expected, initial))


def needs_reference(case):
    """A moving net is timed against its relaxed delay from the edge that moves it, in setup and in
    hold (ICGx1's GCLK rising with CLK after the latch closed on ENA or SE at 1)."""
    return case.moves


def measure_constraint_points(bench, case, pairs, folder, jobs=1, resolution=RESOLUTION, step=MAX_STEP,
                              brackets=None, shape=None, search=None):
    """Constraint values at a list of (data slew, clock slew) points, searched together; brackets,
    one (low, high) a point, replaces the fresh starting bracket (an aged sample's). A moving net
    is searched on its push-out past its relaxed delay, a held net on its glitch."""
    load = constraint_load(bench)
    where = f"{bench.cell_name} {case.kind} {case.pin} {'rise' if case.data_rises else 'fall'} at {case.output}"
    relaxed = [relaxed_offset(bench, data_slew, clock_slew) for data_slew, clock_slew in pairs]

    # relaxed delays from the moving edge
    references = [None] * len(pairs)
    if needs_reference(case):
        made = [closing_transient(bench, case, data_slew, clock_slew, offset, load)
                for (data_slew, clock_slew), offset in zip(pairs, relaxed)]
        results = run_chunks(bench, case.state, [m[0] for m in made], folder / "relaxed",
                             f"{where} relaxed", jobs, step)
        for number, ((data_slew, clock_slew), (_, cause_at), result) in enumerate(zip(pairs, made, results)):
            figures = observed(result.measured, bench.vdd)
            if not settles(bench.vdd, result.measured, case.expected, case.initial) or figures["middle"] is None:
                raise CharacteriseError(f"{where} relaxed at {data_slew},{clock_slew}: {case.output} does "
                                        f"not settle at {case.expected} ({figures}; decks in {folder / 'relaxed'})")
            references[number] = figures["middle"] - cause_at

    rounds = [0]

    def probe(asked):
        rounds[0] += 1
        built = [closing_transient(bench, case, *pairs[k], value, load) for k, value in asked]
        found = run_chunks(bench, case.state, [b[0] for b in built], folder / f"round{rounds[0]}",
                           f"{where} round {rounds[0]}", jobs, step)
        if not case.moves:
            return [held_margin(bench.vdd, r.measured, case.expected, case.initial) for r in found]
        return [probe_margin(bench.vdd, r.measured, case.expected, case.initial, b[1], references[k])
                for (k, _), b, r in zip(asked, built, found)]

    values, probes = search_points(probe, relaxed, pairs, resolution, where, brackets, shape, search)
    return values, {"rounds": rounds[0], "probes": sum(probes), "point_probes": probes,
                    "points": [list(pair) for pair in pairs], "relaxed_delay": references,
                    "search": search_method(search)}
