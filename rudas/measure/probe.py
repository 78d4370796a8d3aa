"""Probe transients, pass rules and the search rounds shared by the searched figures."""

import math

from rudas import bisect, rootfind
from rudas.measure.common import (FIRST_EDGE, MAX_STEP, PUSH_OUT, RAIL, TRANSIENTS_PER_DECK,
                                  CharacteriseError, chunks, search_method, settle)

# A rule's margin is log(limit / excess), with the excess floored at this share of the limit: zero
# where the push-out or glitch meets its limit, and near linear in the offset where either grows
# exponentially toward failure, which false position needs.
EXCESS_FLOOR = 0.01
# half-widths of a seeded bracket, ps: from the plane through three measured neighbours, from the
# line through two along an edge of the table, from one neighbour
SEED_HALF = {"plane": 1.0, "line": 4.0, "point": 10.0}
from rudas.measure.waves import Transient, constant, edge


class UnsettledError(CharacteriseError):
    """The output has not reached its rail by the end of the run."""


def edge_figures(bench, result, out, expected, t50, where):
    final = result.final[out]
    if abs(final - bench.vdd * expected) > RAIL * bench.vdd:
        raise UnsettledError(f"{where}: {out} ends at {final:.3f} V, not at its {expected} rail")
    crossing = result.crossing[out]
    if crossing is None or None in crossing:
        raise CharacteriseError(f"{where}: {out} never crossed its thresholds")
    middle, low, high = crossing
    transition = (high - low) if expected == 1 else (low - high)
    if transition <= 0:
        raise CharacteriseError(f"{where}: {out} transition {transition:.3f} ps is not positive")
    return middle - t50, transition


def relaxed_offset(bench, data_slew, clock_slew):
    return (bench.ramp(data_slew) + bench.ramp(clock_slew)) / 2 + 200.0


def constraint_transient(bench, case, data_slew, clock_slew, offset, load):
    data_ramp = bench.ramp(data_slew)
    clock_ramp = bench.ramp(clock_slew)
    if case.kind == "setup":
        data_at, clock_at = 0.0, offset
    else:
        data_at, clock_at = offset, 0.0
    shift = FIRST_EDGE + max(data_ramp / 2 - data_at, clock_ramp / 2 - clock_at)
    data_at += shift
    clock_at += shift
    waves = {p: constant(bench.vdd * case.state.vector[p]) for p in bench.inputs}
    waves[case.pin] = edge(case.data_rises, data_at, data_ramp, bench.vdd)
    waves[case.clock] = edge(case.active == 1, clock_at, clock_ramp, bench.vdd)
    stop = max(data_at + data_ramp / 2, clock_at + clock_ramp / 2) + settle(load)
    window = (min(data_at - data_ramp / 2, clock_at - clock_ramp / 2), stop) if getattr(case, "holds", False) else None
    return Transient(waves, load, stop, window=window, start="held"), clock_at


def output_holds(bench, result, out, held):
    """A held output passes only when it stays within RAIL of VDD of its rail through the
    whole window, so a runt pulse fails."""
    if result.extremes is None:
        raise CharacteriseError(f"{bench.cell_name}: {out} was not watched over a window")
    rail = bench.vdd * held
    return all(abs(value - rail) <= RAIL * bench.vdd for value in result.extremes[out])


def holds(bench, result, out, level):
    """The output stays within RAIL of VDD of its rail through the whole window."""
    if not result.extremes or out not in result.extremes:
        raise CharacteriseError(f"no window was measured on {out}")
    figures = [*result.extremes[out], result.final[out]]
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in figures):
        raise CharacteriseError(f"{out} window figures {figures} are not numbers")
    rail = bench.vdd * level
    return max(abs(value - rail) for value in figures) <= RAIL * bench.vdd


def probe_passes(bench, result, out, expected, reference_at, reference):
    """Settled at the captured value, no later than PUSH_OUT times the relaxed delay."""
    margin = push_out_margin(bench, result, out, expected, reference_at, reference)
    return margin is not None and margin >= 0


def excess_margin(excess, limit, where, passes=None):
    """log(limit / excess): zero or more where the excess is within its limit. Where the rule's
    own comparison is given (passes), it decides the sign, so that a value on the limit passes or
    fails exactly as the pass rule has it."""
    if not (isinstance(limit, (int, float)) and math.isfinite(limit) and limit > 0):
        raise CharacteriseError(f"{where}: limit {limit!r} is not a positive number")
    if isinstance(excess, bool) or not isinstance(excess, (int, float)) or not math.isfinite(excess):
        raise CharacteriseError(f"{where}: measured excess {excess!r} is not a number")
    margin = math.log(limit) - math.log(max(excess, EXCESS_FLOOR * limit))
    if passes is None:
        return margin
    return max(margin, 0.0) if passes else min(margin, -1e-12)


def push_out_margin(bench, result, out, expected, reference_at, reference):
    """The capture rule's margin: the push-out of the output's 50 % crossing past the relaxed
    delay against (PUSH_OUT - 1) times that delay; None where the output does not settle at the
    captured value."""
    final = result.final[out]
    if not isinstance(final, (int, float)) or not math.isfinite(final):
        raise CharacteriseError(f"{out} final voltage reads {final!r}")
    if abs(final - bench.vdd * expected) > RAIL * bench.vdd:
        return None
    crossing = result.crossing[out]
    if crossing is None or crossing[0] is None:
        return None
    return excess_margin(crossing[0] - reference_at - reference, (PUSH_OUT - 1) * reference, f"{out} push-out",
                         crossing[0] - reference_at <= PUSH_OUT * reference)


def glitch_margin(bench, result, out, level):
    """The held-output rule's margin: the greatest distance from the held rail over the window
    against RAIL of VDD; None where the output ends away from its rail."""
    if not result.extremes or out not in result.extremes:
        raise CharacteriseError(f"no window was measured on {out}")
    figures = [*result.extremes[out], result.final[out]]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in figures):
        raise CharacteriseError(f"{out} window figures {figures} are not numbers")
    rail = bench.vdd * level
    if abs(figures[-1] - rail) > RAIL * bench.vdd:
        return None
    return excess_margin(max(abs(value - rail) for value in figures), RAIL * bench.vdd,
                         f"{out} glitch")


def run_chunks(bench, state, transients, folder, title, jobs, step=MAX_STEP):
    groups = [(state, chunk, folder / f"part{number}", f"{title} part {number}", step)
              for number, chunk in enumerate(chunks(transients, TRANSIENTS_PER_DECK))]
    results = [r for part in bench.simulate_many(jobs, groups) for r in part]
    bench.progress(title)
    return results


def search_points(probe, relaxed, pairs, resolution, where, brackets=None, shape=None, search=None,
                  continuous=True):
    """Offsets at a list of points searched together, each from 150 ps less than the negative of
    its relaxed offset up to the relaxed offset, or from the brackets given.

    probe(asked) answers each (point, offset) with the rule's margin (None for an outright fail),
    or with a pass or fail where the rule has no continuous measure (continuous=False), which is
    bisected. By root finding, the points of a table (shape: its rows and columns, each at least
    three) are searched in waves along its anti-diagonals, each point after the first from a bracket
    around the value its measured neighbours predict. Returns the values and the probes of each."""
    names = [f"{where} at {first},{second}" for first, second in pairs]
    wide = [(-high + 150.0, high) for high in relaxed]
    if brackets is not None and len(brackets) != len(pairs):
        raise CharacteriseError(f"{where}: {len(brackets)} brackets for {len(pairs)} points")
    if search_method(search) == "bisect" or not continuous:
        asked = probe if not continuous else (
            lambda points: [margin is not None and margin >= 0 for margin in probe(points)])
        return bisect.bisect_many(asked, brackets or wide, resolution, pass_above=True, names=names)
    if shape is not None and shape[0] * shape[1] != len(pairs):
        raise CharacteriseError(f"{where}: a {shape[0]} x {shape[1]} table of {len(pairs)} points")
    if brackets is not None or shape is None or min(shape) < 3:
        return rootfind.solve_many(probe, brackets or wide, resolution, names=names)
    return seeded_waves(probe, wide, shape, resolution, names)


def predicted(found, row, column):
    """The centre and half-width of a seeded bracket from the measured neighbours, or None."""
    def value(i, j):
        return found.get((i, j))

    if None not in (value(row - 1, column), value(row, column - 1), value(row - 1, column - 1)):
        return (value(row - 1, column) + value(row, column - 1) - value(row - 1, column - 1), SEED_HALF["plane"])
    for step in ((0, 1), (1, 0)):
        first = value(row - step[0], column - step[1])
        second = value(row - 2 * step[0], column - 2 * step[1])
        if first is not None and second is not None:
            return 2 * first - second, SEED_HALF["line"]
        if first is not None:
            return first, SEED_HALF["point"]
    return None


def seeded_waves(probe, wide, shape, resolution, names):
    """Root searches over a table in waves along its anti-diagonals: the first point from its wide
    bracket, each later one from a bracket around its neighbours' prediction."""
    rows, columns = shape
    found = {}
    values = [None] * (rows * columns)
    spent = [None] * (rows * columns)
    for wave in range(rows + columns - 1):
        members = [(row, wave - row) for row in range(rows) if 0 <= wave - row < columns]
        indices = [row * columns + column for row, column in members]
        brackets = []
        for (row, column), index in zip(members, indices):
            seed = predicted(found, row, column)
            brackets.append(wide[index] if seed is None else (seed[0] - seed[1], seed[0] + seed[1]))
        answers, probes = rootfind.solve_many(
            lambda asked: probe([(indices[member], value) for member, value in asked]), brackets, resolution,
            names=[names[index] for index in indices])
        for member, index, answer, count in zip(members, indices, answers, probes):
            found[member] = answer
            values[index] = answer
            spent[index] = count
    return values, spent
