"""Probe transients, pass rules and bisection rounds shared by the bisected figures."""

import math

from rudas import bisect
from rudas.measure.common import (FIRST_EDGE, MAX_STEP, PUSH_OUT, RAIL, TRANSIENTS_PER_DECK, CharacteriseError,
                                  chunks, settle)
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
    return Transient(waves, load, stop, window=window), clock_at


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
    if abs(result.final[out] - bench.vdd * expected) > RAIL * bench.vdd:
        return False
    crossing = result.crossing[out]
    if crossing is None:
        return False
    return crossing[0] - reference_at <= PUSH_OUT * reference


def run_chunks(bench, state, transients, folder, title, jobs, step=MAX_STEP):
    groups = [(state, chunk, folder / f"part{number}", f"{title} part {number}", step)
              for number, chunk in enumerate(chunks(transients, TRANSIENTS_PER_DECK))]
    results = [r for part in bench.simulate_many(jobs, groups) for r in part]
    bench.progress(title)
    return results


def bisect_points(probe, relaxed, pairs, resolution, where, brackets=None):
    """Offsets at a list of points bisected together, each from 150 ps less than the negative of
    its relaxed offset up to the relaxed offset, or from the brackets given."""
    if brackets is None:
        brackets = [(-high + 150.0, high) for high in relaxed]
    elif len(brackets) != len(pairs):
        raise CharacteriseError(f"{where}: {len(brackets)} brackets for {len(pairs)} points")
    values, probes = bisect.bisect_many(probe, brackets, resolution, pass_above=True,
                                        names=[f"{where} at {first},{second}" for first, second in pairs])
    return values, sum(probes)
