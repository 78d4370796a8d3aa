"""ICGx1_ASAP7_75t_R at tt: one CLK to GCLK edge against a separately written deck, the held-output
rule on a late ENA (review R13), and the width of a CLK pulse that GCLK follows."""

import dataclasses
from pathlib import Path

import pytest

from rudas import kit, spice
from rudas.measure.bench import Bench
from rudas.measure.common import (CHECK_RESOLUTION, FINE_STEP, RAIL, RESOLUTION, STEP_TOLERANCE,
                                  CharacteriseError, constraint_load, grid)
from rudas.measure.constraint import measure_constraint
from rudas.measure.delay import delay_arcs, measure_points, step_check, step_points
from rudas.measure.flop import held_case
from rudas.measure.probe import constraint_transient, output_holds, relaxed_offset, run_chunks
from rudas.measure.pulse import (measure_pulse, pulse_case, pulse_through, pulse_transient, relaxed_width,
                                 through_delay)

CELL = "ICGx1_ASAP7_75t_R"
CASES = Path(__file__).parent / "cases" / "icg"
pytestmark = pytest.mark.spice

PS = 1e-12
FF = 1e-15

# second deck timing, ps
MOVE_RAMP = 20.0
FIRST_RISE = 100.0
FIRST_FALL = 250.0
EDGE_AFTER = 400.0
SETTLE = 250.0
SETTLE_PER_FF = 10.0
MAX_STEP = 1.0

# agreement with the characterised figure
DELAY_SHARE = 0.02
DELAY_FLOOR = 0.8
BISECTION_AGREEMENT = 1.0

# the grid point: positions on the slew and load axes
SLEW_POSITION = 2
LOAD_POSITION = 1


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return Bench(CELL, "tt", build=tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def arc_step(bench, tmp_path_factory):
    """The step check of a CLK to GCLK arc by its timing type, run once for the module on the
    arc's first case over the whole grid, as the characteriser chooses the step of every case of
    the arc."""
    checks = {}

    def check(timing_type):
        if timing_type not in checks:
            arc = next(arc for arc in delay_arcs(bench.analysis) if arc["timing_type"] == timing_type)
            case = dict(arc["minterms"][0]["cases"][0], output="GCLK")
            slews, loads = grid(bench, "delay")
            checks[timing_type] = step_check(bench, case, step_points(slews, loads),
                                             tmp_path_factory.mktemp(f"step_{timing_type}"))
        return checks[timing_type]
    return check


def delay_agrees(measured, characterised):
    return abs(measured - characterised) <= max(DELAY_SHARE * abs(characterised), DELAY_FLOOR)


def state_index(bench, vector, gclk):
    return next(index for index, state in enumerate(bench.analysis.states)
                if state.vector == vector and state.values["GCLK"] == gclk)


# 1. One CLK to GCLK edge in a separately written deck

def wave(vdd, start, moves):
    """PWL text from a start level and (50 % time ps, level, ramp ps) moves."""
    points = [(0.0, start)]
    level = start
    for at, new, ramp in moves:
        points += [(at - ramp / 2, level), (at + ramp / 2, new)]
        level = new
    return " ".join(f"{spice.format_value(t * PS)} {spice.format_value(vdd * v)}" for t, v in points)


def second_edge(bench, folder, edge, slew, load):
    """CLK to GCLK delay in ps of the measured edge: a rise under ENA * !SE after one clock pulse,
    or a fall under !ENA * !SE after ENA fell while CLK was high, so the latch still holds 1."""
    ramp = bench.ramp(slew)
    at = EDGE_AFTER + ramp / 2
    if edge == "rise":
        enable = wave(bench.vdd, 1, [])
        clock = wave(bench.vdd, 0, [(FIRST_RISE, 1, MOVE_RAMP), (FIRST_FALL, 0, MOVE_RAMP), (at, 1, ramp)])
    else:
        enable = wave(bench.vdd, 1, [(FIRST_FALL, 0, MOVE_RAMP)])
        clock = wave(bench.vdd, 0, [(FIRST_RISE, 1, MOVE_RAMP), (at, 0, ramp)])
    stop = at + ramp / 2 + SETTLE + SETTLE_PER_FF * load
    corner = kit.corner("tt")
    folder.mkdir(parents=True, exist_ok=True)
    values = {"MODEL": corner["model"], "NETLIST": bench.netlist_file.resolve(), "TEMP": corner["temp"],
              "VDD": bench.vdd, "ENA_WAVE": enable, "SE_WAVE": wave(bench.vdd, 0, []), "CLK_WAVE": clock,
              "PORTS": " ".join(bench.cell.ports), "CELL": CELL, "LOAD": load * FF,
              "PRINT_STEP": MAX_STEP * PS, "STOP": stop * PS, "MAX_STEP": MAX_STEP * PS,
              "HELD_AT": (at - ramp / 2 - 1.0) * PS, "HALF": bench.vdd / 2, "END_AT": (stop - 1.0) * PS}
    deck = spice.render((CASES / "clock_edge.sp").read_text(), values)
    found = spice.Ngspice(cache=folder / "cache").run(deck, folder, expect=["held", "clk_half", "gclk_half",
                                                                           "gclk_end"], name="clock_edge")
    before, after = (0, 1) if edge == "rise" else (1, 0)
    assert abs(found["held"] - bench.vdd * before) <= RAIL * bench.vdd, found
    assert abs(found["gclk_end"] - bench.vdd * after) <= RAIL * bench.vdd, found
    return (found["gclk_half"] - found["clk_half"]) / PS


@pytest.mark.parametrize("edge, timing_type, side", [("rise", "combinational_rise", "(ENA * !SE)"),
                                                     ("fall", "combinational_fall", "(!ENA * !SE)")])
def test_clock_edge_against_a_second_deck(bench, arc_step, tmp_path, edge, timing_type, side):
    arc = next(arc for arc in delay_arcs(bench.analysis) if arc["timing_type"] == timing_type)
    minterm = next(minterm for minterm in arc["minterms"] if minterm["when"] == side)
    case = dict(minterm["cases"][0], output="GCLK")
    slews, loads = grid(bench, "delay")
    check = arc_step(timing_type)
    slew, load = slews[SLEW_POSITION], loads[LOAD_POSITION]
    characterised = measure_points(bench, case, [(slew, load)], tmp_path / "point",
                                                step=check["step"])[0][0]
    measured = second_edge(bench, tmp_path / "second", edge, slew, load)
    assert delay_agrees(measured, characterised), (
        f"CLK -> GCLK {edge} under {side} at {slew} ps, {load} fF: second deck {measured:.3f} ps, "
        f"characterised {characterised:.3f} ps at a {check['step']:g} ps step")


# 2. A late ENA under !SE: GCLK must stay low (R13)

def probe(bench, case, offset, folder):
    transient, _ = constraint_transient(bench, case, 20.0, 20.0, offset,
                                                     constraint_load(bench))
    (result,) = bench.simulate(case.state, [transient], folder, f"probe at {offset}")
    return result


def test_late_enable_fails_the_held_rule(bench, tmp_path):
    case = held_case(bench, "setup", "ENA", {"SE": 0}, False)
    table, _ = measure_constraint(bench, case, [20.0], [20.0], tmp_path / "bisect")
    limit = table[0][0]
    inside = probe(bench, case, limit, tmp_path / "inside")
    outside = probe(bench, case, limit - RESOLUTION, tmp_path / "outside")
    tight = probe(bench, case, -relaxed_offset(bench, 20.0, 20.0) + 150.0, tmp_path / "tight")
    assert output_holds(bench, inside, "GCLK", 0), inside
    for result in (outside, tight):
        assert not output_holds(bench, result, "GCLK", 0), result
        assert result.extremes["GCLK"][1] > RAIL * bench.vdd


def test_held_rule_on_the_wrong_rail_raises(bench, tmp_path):
    case = held_case(bench, "setup", "ENA", {"SE": 0}, False)
    with pytest.raises(CharacteriseError, match="relaxed: GCLK leaves its 1 rail"):
        measure_constraint(bench, dataclasses.replace(case, expected=1), [20.0], [20.0],
                                        tmp_path / "wrong")


# 3. The narrowest CLK pulse GCLK follows, at two resolutions

def test_followed_pulse_at_a_finer_resolution(bench, tmp_path):
    index = state_index(bench, {"ENA": 1, "SE": 0, "CLK": 0}, 0)
    case = pulse_case(bench, "CLK", index)
    assert case.through
    (coarse,), _ = measure_pulse(bench, case, [20.0], tmp_path / "coarse")
    (fine,), _ = measure_pulse(bench, case, [20.0], tmp_path / "fine",
                                            resolution=CHECK_RESOLUTION)
    assert abs(coarse - fine) <= BISECTION_AGREEMENT, (coarse, fine)

    load = constraint_load(bench)
    made = [pulse_transient(bench, case, 20.0, width, load)
            for width in (relaxed_width(bench, 20.0), fine - RESOLUTION)]
    relaxed, narrow = run_chunks(bench, case.state, [m[0] for m in made], tmp_path / "shape",
                                              "pulse shape", 1)
    reference = through_delay(bench, relaxed, case, made[0][1], "relaxed")
    assert not pulse_through(bench, narrow, case, made[1][1], reference), narrow


# 4. The step of the CLK to GCLK rise away from the points that chose it (R10)

def test_rise_step_holds_at_the_slowest_ramp(bench, arc_step, tmp_path):
    arc = next(arc for arc in delay_arcs(bench.analysis) if arc["timing_type"] == "combinational_rise")
    case = dict(arc["minterms"][0]["cases"][0], output="GCLK")
    slews, loads = grid(bench, "delay")
    check = arc_step("combinational_rise")
    point = [(slews[-1], loads[2])]
    chosen = measure_points(bench, case, point, tmp_path / "chosen", step=check["step"])[0]
    fine = measure_points(bench, case, point, tmp_path / "fine", step=FINE_STEP)[0]
    assert max(abs(a - b) for a, b in zip(chosen, fine)) <= STEP_TOLERANCE, (check, chosen, fine)
