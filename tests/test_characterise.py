from pathlib import Path
from types import SimpleNamespace

import pytest

from rudas import assemble, kit, liberty, netlist, spice
from rudas.measure import deck
from rudas.measure.arcs import constraint_arcs
from rudas.measure.bench import Bench
from rudas.measure.common import FIRST_EDGE, CharacteriseError, NotBuiltError, grid, pulse_loads, worst
from rudas.measure.constraint import constraint_case
from rudas.measure.delay import composed_default, delay_transient, measure_delay, step_check, step_points
from rudas.measure.flop import held_case
from rudas.measure.probe import constraint_transient, edge_figures, output_holds, probe_passes
from rudas.measure.pulse import (pulse_case, pulse_check_slews, pulse_passes, pulse_through, pulse_transient,
                                 through_delay)
from rudas.measure.steps import bisected_step_check, checked_table, table_check_points
from rudas.measure.tasks import TASKS
from rudas.measure.waves import Result, Transient, Wave, constant, edge, pulse

VDD = 0.7
CELL = "DFFHQNx2_ASAP7_75t_R"
CORNER = "tt"


def level(wave, t):
    """Voltage of the six-point PWL at t (ps)."""
    points = [(wave.t1, wave.v0), (wave.t2, wave.v1), (wave.t3, wave.v1), (wave.t4, wave.v2)]
    if t <= wave.t1:
        return wave.v0
    for (t_a, v_a), (t_b, v_b) in zip(points, points[1:]):
        if t <= t_b:
            return v_a + (v_b - v_a) * (t - t_a) / (t_b - t_a)
    return wave.v2


# Waves

@pytest.mark.parametrize("times", [(0.0, 2, 3, 4), (-1, 2, 3, 4), (1, 1, 3, 4), (1, 2, 3, 3), (1, 3, 2, 4)])
def test_wave_times_not_increasing(times):
    with pytest.raises(CharacteriseError):
        Wave(*times, 0.0, VDD, VDD)


def test_wave_start():
    assert constant(VDD).start is None
    assert Wave(10, 20, 21, 22, 0.0, VDD, VDD).start == 10
    assert Wave(10, 20, 30, 40, VDD, VDD, 0.0).start == 30


@pytest.mark.parametrize("rising", [True, False])
def test_edge(rising):
    wave = edge(rising, 100.0, 30.0, VDD)
    assert level(wave, 100.0) == pytest.approx(VDD / 2)
    assert (wave.v0, wave.v1, wave.v2) == ((0.0, VDD, VDD) if rising else (VDD, 0.0, 0.0))
    assert wave.t2 - wave.t1 == pytest.approx(30.0)
    assert wave.start == wave.t1


@pytest.mark.parametrize("start_level", [0, 1])
def test_wide_pulse(start_level):
    wave = pulse(start_level, 100.0, 180.0, 20.0, VDD)
    far = VDD * (1 - start_level)
    assert (wave.v0, wave.v1, wave.v2) == (VDD * start_level, far, VDD * start_level)
    assert level(wave, 100.0) == pytest.approx(VDD / 2)
    assert level(wave, 180.0) == pytest.approx(VDD / 2)
    assert level(wave, 140.0) == pytest.approx(far)


@pytest.mark.parametrize("start_level", [0, 1])
def test_narrow_pulse_is_a_triangle(start_level):
    # 10 ps wide with a 20 ps ramp: the ramp runs from 90 ps for 15 ps, 3/4 of the swing
    wave = pulse(start_level, 100.0, 110.0, 20.0, VDD)
    peak = VDD * 0.75 if start_level == 0 else VDD * 0.25
    assert wave.v1 == pytest.approx(peak)
    assert wave.t1 == pytest.approx(90.0) and wave.t2 == pytest.approx(105.0)
    assert wave.t4 == pytest.approx(120.0)
    assert level(wave, 100.0) == pytest.approx(VDD / 2)
    assert level(wave, 110.0) == pytest.approx(VDD / 2, abs=1e-4)


@pytest.mark.parametrize("second", [100.0, 99.0])
def test_pulse_width_not_positive(second):
    with pytest.raises(CharacteriseError):
        pulse(0, 100.0, second, 20.0, VDD)


# Worst of tables

def test_worst():
    a = [[1.0, 5.0], [3.0, -2.0]]
    b = [[2.0, 4.0], [3.0, -1.0]]
    assert worst([a, b]) == [[2.0, 5.0], [3.0, -1.0]]
    assert worst([b, a]) == [[2.0, 5.0], [3.0, -1.0]]


@pytest.mark.parametrize("tables", [[], [[[1.0, 2.0]], [[1.0]]], [[[1.0]], [[1.0], [2.0]]]])
def test_worst_bad_tables(tables):
    with pytest.raises(CharacteriseError):
        worst(tables)


# Probe pass rule

BENCH = SimpleNamespace(vdd=VDD)


def probe(final, crossing, expected=1, reference_at=64.0, reference=20.0):
    result = Result({"QN": final}, {"QN": crossing})
    return probe_passes(BENCH, result, "QN", expected, reference_at, reference)


def test_probe_delay_limit():
    # 1.10 x 20 ps after 64 ps
    assert probe(VDD, (86.0, 80.0, 90.0))
    assert not probe(VDD, (86.01, 80.0, 90.0))


@pytest.mark.parametrize("expected", [0, 1])
def test_probe_final_limit(expected):
    rail = VDD * expected
    inward = 1 - 2 * expected
    assert probe(rail + inward * 0.099 * VDD, (70.0, 66.0, 74.0), expected)
    assert not probe(rail + inward * 0.101 * VDD, (70.0, 66.0, 74.0), expected)


def test_probe_never_crossed():
    assert not probe(VDD, None)


# Delay and transition of one edge

def figures(final, crossing, expected, t50=100.0):
    result = Result({"QN": final}, {"QN": crossing})
    return edge_figures(BENCH, result, "QN", expected, t50, "test")


def test_edge_figures_falling_and_rising():
    # falling: through 80 % at 120 ps, 50 % at 127, 20 % at 141
    delay, transition = figures(0.0, (127.0, 141.0, 120.0), 0)
    assert delay == pytest.approx(27.0) and transition == pytest.approx(21.0)
    delay, transition = figures(VDD, (133.0, 125.0, 142.0), 1)
    assert delay == pytest.approx(33.0) and transition == pytest.approx(17.0)


@pytest.mark.parametrize("final, crossing, expected", [
    (0.0, (133.0, 125.0, 142.0), 0),
    (VDD, (127.0, 141.0, 120.0), 1),
])
def test_edge_figures_swapped_sense(final, crossing, expected):
    with pytest.raises(CharacteriseError, match="not positive"):
        figures(final, crossing, expected)


@pytest.mark.parametrize("final, expected", [(0.101 * VDD, 0), (0.899 * VDD, 1)])
def test_edge_figures_off_rail(final, expected):
    with pytest.raises(CharacteriseError, match="rail"):
        figures(final, (130.0, 140.0, 120.0) if expected == 0 else (130.0, 120.0, 140.0), expected)


@pytest.mark.parametrize("crossing", [None, (130.0, None, 120.0), (130.0, 140.0, None)])
def test_edge_figures_missing_crossing(crossing):
    with pytest.raises(CharacteriseError, match="never crossed"):
        figures(0.0, crossing, 0)


# Assembly of task parts

def parts(**changes):
    made = [{"cell": CELL, "corner": CORNER, "task": task} for task in TASKS]
    for task, change in changes.items():
        made[TASKS.index(task)].update(change)
    return made


@pytest.fixture
def no_kit(monkeypatch):
    """The raising cases end before assemble reads the kit."""
    def refused(*args, **kwargs):
        raise AssertionError("assemble read the kit")
    monkeypatch.setattr(kit, "netlist_path", refused)
    monkeypatch.setattr(netlist, "read_cell", refused)


@pytest.mark.parametrize("given, match", [
    (parts(hold={"cell": "DLLx1_ASAP7_75t_R"}), "DLLx1_ASAP7_75t_R"),
    (parts(pulse={"corner": "ss"}), "at ss"),
    (parts() + [{"cell": CELL, "corner": CORNER, "task": "setup"}], "two setup parts"),
    ([part for part in parts() if part["task"] != "pulse"], "no pulse results"),
    ([], "no delay, setup, hold, pulse, capacitance, recovery, removal, non_seq, leakage results"),
    ([part for part in parts() if part["task"] != "leakage"], "no leakage results"),
    ([part for part in parts() if part["task"] != "non_seq"], "no non_seq results"),
])
def test_assemble_refuses(no_kit, given, match):
    with pytest.raises(CharacteriseError, match=match):
        assemble.assemble(CELL, CORNER, given)


# Check time of the stored state

def test_check_time():
    waves = {"D": edge(True, 100.0, 20.0, VDD), "CLK": edge(False, 60.0, 10.0, VDD),
             "SE": constant(0.0)}
    assert deck.check_time(Transient(waves, 1.0, 400.0)) == pytest.approx(53.0)
    waves["D"], waves["CLK"] = waves["CLK"], edge(True, 40.0, 30.0, VDD)
    assert deck.check_time(Transient(waves, 1.0, 400.0)) == pytest.approx(23.0)


def test_check_time_all_constant():
    waves = {"D": constant(VDD), "CLK": constant(0.0)}
    assert deck.check_time(Transient(waves, 1.0, 400.0)) == pytest.approx(398.0)


# Wave parameters of a deck

def test_wave_values_are_in_seconds_and_volts():
    values = deck.wave_values(Wave(10.0, 20.0, 30.0, 40.0, 0.0, 0.7, 0.35))
    assert values == pytest.approx({"t1": 10e-12, "t2": 20e-12, "t3": 30e-12, "t4": 40e-12,
                                    "v0": 0.0, "v1": 0.7, "v2": 0.35}, rel=1e-12, abs=0)


# Step check of a bisected figure

ONE_POINT = [(20.0, 80.0)]


def step_values(values):
    """measure(step) from a value a step, or from a list of values a step (one a check point)."""
    return lambda step: values[step] if isinstance(values[step], list) else [values[step]]


def one_point_check(values):
    return bisected_step_check(step_values(values), "case", ONE_POINT)


def test_bisected_step_check_keeps_5ps_inside_tolerance():
    record = one_point_check({1.0: 10.0, 5.0: 10.2, 2.0: 99.0})
    assert record["step"] == 5.0 and "values_2ps" not in record


def test_bisected_step_check_falls_back_to_2ps():
    record = one_point_check({1.0: 10.0, 5.0: 9.79, 2.0: 10.19})
    assert record["step"] == 2.0 and record["values_5ps"] == [9.79]


@pytest.mark.parametrize("finest", [10.2, 9.8])
def test_bisected_step_check_falls_back_to_1ps(finest):
    record = one_point_check({1.0: 10.0, 5.0: 10.3, 2.0: 10.21, 0.5: finest})
    assert record["step"] == 1.0 and record["values_0.5ps"] == [finest] and "values_0.25ps" not in record


@pytest.mark.parametrize("last", [10.4, 10.02])
def test_bisected_step_check_falls_back_to_half_a_ps(last):
    # DFFASRHQNx1's non_seq_hold of RESETN at 320 and 5 ps: 29.74 at 1 ps, 29.94 at 0.5, 30.06 at 0.25
    record = one_point_check({1.0: 10.0, 5.0: 10.3, 2.0: 10.21, 0.5: 10.21, 0.25: last})
    assert record["step"] == 0.5 and record["values_0.25ps"] == [last]


@pytest.mark.parametrize("finest, last", [(10.21, 10.42), (9.79, 9.58)])
def test_bisected_step_check_raises_when_no_step_agrees(finest, last):
    with pytest.raises(CharacteriseError, match="no step"):
        one_point_check({1.0: 10.0, 5.0: 10.3, 2.0: 10.21, 0.5: finest, 0.25: last})


def test_each_step_runs_once():
    asked = []
    record = bisected_step_check(
        lambda step: asked.append(step) or [{1.0: 10.0, 5.0: 10.3, 2.0: 10.21, 0.5: 10.21, 0.25: 10.3}[step]],
        "case", ONE_POINT)
    assert record["step"] == 0.5 and sorted(asked) == [0.25, 0.5, 1.0, 2.0, 5.0]


TABLE_POINTS = [(40.0, 40.0), (5.0, 5.0), (5.0, 320.0), (320.0, 5.0), (320.0, 320.0)]


def five_points(centre, corner, at):
    return [corner if index == at else centre for index in range(len(TABLE_POINTS))]


def test_bisected_step_check_holds_a_step_at_every_corner():
    # DFFHQNx2's setup fall_constraint kept 5 ps at its centre and missed 1 ps by 0.48 ps at 320, 320
    record = bisected_step_check(
        step_values({1.0: five_points(10.0, 20.0, 4), 5.0: five_points(10.0, 20.21, 4),
                     2.0: five_points(10.1, 20.19, 4)}), "case", TABLE_POINTS)
    assert record["step"] == 2.0
    assert record["worst_5ps"] == [pytest.approx(0.21), (320.0, 320.0)]


@pytest.mark.parametrize("at", [1, 3])
def test_bisected_step_check_names_the_worst_corner_in_both_orders(at):
    other = 3 if at == 1 else 1
    fine = five_points(10.0, 10.0, 0)
    coarse = list(fine)
    coarse[at] += 0.3
    coarse[other] -= 0.25
    record = bisected_step_check(step_values({1.0: fine, 5.0: coarse, 2.0: fine}), "case",
                                              TABLE_POINTS)
    assert record["step"] == 2.0 and record["worst_5ps"] == [pytest.approx(0.3), TABLE_POINTS[at]]


def test_bisected_step_check_fails_on_a_missing_point():
    with pytest.raises(CharacteriseError, match="4 values at 1 ps for 5 check points"):
        bisected_step_check(step_values({1.0: [10.0] * 4, 5.0: [10.0] * 5, 2.0: [10.0] * 5}),
                                         "case", TABLE_POINTS)


def test_table_check_points_and_their_two_runs():
    rows, columns = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert table_check_points(rows, columns) == TABLE_POINTS
    asked = []

    def measure_table(these_rows, these_columns, folder, step, near):
        asked.append((these_rows, these_columns, near))
        return [[row * 1000 + column for column in these_columns] for row in these_rows]

    values = checked_table(measure_table, rows, columns, Path("unused"), 5.0)
    assert values == [row * 1000 + column for row, column in TABLE_POINTS]
    assert asked == [([40.0], [40.0], [None]), ([5.0, 320.0], [5.0, 320.0], [None] * 4)]
    # another step's values centre the brackets, the centre's first and the corners' in row order
    asked.clear()
    checked_table(measure_table, rows, columns, Path("unused"), 2.0, [1.0, 2.0, 3.0, 4.0, 5.0])
    assert [near for *_, near in asked] == [[1.0], [2.0, 3.0, 4.0, 5.0]]


def test_pulse_check_slews_are_the_centre_and_both_ends():
    assert pulse_check_slews([5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]) == [40.0, 5.0, 320.0]


# Held output (R13)

def held(least, greatest, final=0.0):
    return Result({"GCLK": final}, {"GCLK": None}, extremes={"GCLK": (least, greatest)})


@pytest.mark.parametrize("rail", [0, 1])
def test_output_holds_limits(rail):
    base = VDD * rail
    inward = 1 - 2 * rail
    assert output_holds(BENCH, held(base, base + inward * 0.099 * VDD), "GCLK", rail)
    assert not output_holds(BENCH, held(base, base + inward * 0.101 * VDD), "GCLK", rail)
    # beyond the rail by the same margin, either side of the window
    assert output_holds(BENCH, held(base - inward * 0.099 * VDD, base), "GCLK", rail)
    assert not output_holds(BENCH, held(base - inward * 0.101 * VDD, base), "GCLK", rail)


def test_runt_that_returns_fails_the_hold_rule():
    runt = held(0.0, 0.3 * VDD, final=0.0)
    assert probe_passes(BENCH, Result({"GCLK": 0.0}, {"GCLK": (90.0, 80.0, 100.0)}), "GCLK", 0, 64.0, 30.0)
    assert not output_holds(BENCH, runt, "GCLK", 0)


def test_output_holds_needs_a_window():
    with pytest.raises(CharacteriseError, match="window"):
        output_holds(SimpleNamespace(vdd=VDD, cell_name=CELL), Result({"GCLK": 0.0}, {}), "GCLK", 0)


# Output that follows a pulse

def through(start, first, least, greatest, final, reference=20.0):
    case = SimpleNamespace(output="GCLK", expected=start)
    result = Result({"GCLK": final}, {"GCLK": None}, extremes={"GCLK": (least, greatest)}, first={"GCLK": first})
    return pulse_through(BENCH, result, case, 64.0, reference)


@pytest.mark.parametrize("start", [0, 1])
def test_pulse_through_far_rail_limit(start):
    far = VDD * (1 - start)
    inward = 2 * start - 1
    rail = VDD * start
    assert through(start, 80.0, min(rail, far + inward * 0.099 * VDD), max(rail, far + inward * 0.099 * VDD), rail)
    assert not through(start, 80.0, min(rail, far + inward * 0.101 * VDD), max(rail, far + inward * 0.101 * VDD),
                       rail)


def test_pulse_through_delay_limit():
    # 1.10 x 20 ps after 64 ps
    assert through(0, 86.0, 0.0, VDD, 0.0)
    assert not through(0, 86.01, 0.0, VDD, 0.0)


@pytest.mark.parametrize("start", [0, 1])
def test_pulse_through_must_come_back(start):
    rail = VDD * start
    inward = 1 - 2 * start
    assert through(start, 80.0, 0.0, VDD, rail + inward * 0.099 * VDD)
    assert not through(start, 80.0, 0.0, VDD, rail + inward * 0.101 * VDD)


def test_pulse_through_never_crossed():
    assert not through(0, None, 0.0, 0.95 * VDD, 0.0)


def test_pulse_rule_is_the_one_of_its_case():
    # GCLK pulses and returns to 0 V: a followed pulse passes, a capture that never crossed fails
    result = Result({"GCLK": 0.0}, {"GCLK": None}, extremes={"GCLK": (0.0, VDD)}, first={"GCLK": 80.0})
    assert pulse_passes(BENCH, SimpleNamespace(output="GCLK", expected=0, through=True), result, 64.0, 20.0)
    assert not pulse_passes(BENCH, SimpleNamespace(output="GCLK", expected=0, through=False), result, 64.0, 20.0)


def test_relaxed_pulse_that_is_not_followed_raises():
    case = SimpleNamespace(output="GCLK", expected=0)
    result = Result({"GCLK": 0.0}, {"GCLK": None}, extremes={"GCLK": (0.0, 0.2)}, first={"GCLK": 90.0})
    with pytest.raises(CharacteriseError, match="does not follow"):
        through_delay(BENCH, result, case, 64.0, "relaxed")
    result.extremes["GCLK"] = (0.0, VDD)
    assert through_delay(BENCH, result, case, 64.0, "relaxed") == pytest.approx(26.0)


# What a pulse or a capture must do, from the switch-level machine

ICG = "ICGx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def gate_bench():
    from rudas.switchlevel import Analysis
    analysis = Analysis(netlist.read_cell(ICG, kit.netlist_path()))
    analysis.storage()
    bench = SimpleNamespace(analysis=analysis, inputs=analysis.inputs, outputs=analysis.outputs, cell_name=ICG,
                            vdd=VDD, ramp=lambda slew: slew / 0.8)
    bench.after = lambda state, moves: Bench.after(bench, state, moves)
    return bench


def state_index(bench, vector, gclk):
    return next(index for index, state in enumerate(bench.analysis.states)
                if state.vector == vector and state.values["GCLK"] == gclk)


@pytest.mark.parametrize("vector, gclk, through, edge_index, expected", [
    ({"ENA": 0, "SE": 0, "CLK": 1}, 1, False, 0, 0),     # the latch takes 0 while CLK is low
    ({"ENA": 1, "SE": 0, "CLK": 1}, 0, False, 1, 1),     # the latch takes 1, GCLK rises with CLK
    ({"ENA": 1, "SE": 0, "CLK": 0}, 0, True, 0, 0),      # a high pulse passes to GCLK
    ({"ENA": 0, "SE": 1, "CLK": 1}, 1, True, 0, 1),      # a low pulse passes to GCLK
])
def test_pulse_case_from_the_machine(gate_bench, vector, gclk, through, edge_index, expected):
    case = pulse_case(gate_bench, "CLK", state_index(gate_bench, vector, gclk))
    assert (case.through, case.edge_index, case.expected) == (through, edge_index, expected)


def test_pulse_that_moves_no_output_is_not_built(gate_bench, monkeypatch):
    index = state_index(gate_bench, {"ENA": 1, "SE": 0, "CLK": 0}, 0)
    state = gate_bench.analysis.states[index]
    monkeypatch.setattr(gate_bench, "after", lambda start, moves: dict(state.values))
    with pytest.raises(NotBuiltError, match="never GCLK"):
        pulse_case(gate_bench, "CLK", index)


def test_held_case_of_the_clock_gate(gate_bench):
    case = held_case(gate_bench, "setup", "ENA", {"SE": 0}, False)
    assert case.holds and case.expected == case.initial == 0 and case.active == 1
    assert case.state.vector == {"ENA": 1, "SE": 0, "CLK": 0} and case.state.values["GCLK"] == 0
    # a rising ENA moves GCLK at the edge: no held case
    with pytest.raises(NotBuiltError, match="rising decides GCLK"):
        held_case(gate_bench, "setup", "ENA", {"SE": 0}, True)
    # under SE the capture never depends on ENA
    with pytest.raises(NotBuiltError):
        held_case(gate_bench, "setup", "ENA", {"SE": 1}, False)


@pytest.mark.parametrize("kind, rises, expected", [("setup", True, 1), ("setup", False, 0),
                                                    ("hold", True, 0), ("hold", False, 1)])
def test_clock_gate_constraints_take_the_latch_rule(gate_bench, kind, rises, expected):
    case = constraint_case(gate_bench, kind, "ENA", {"SE": 0}, rises)
    assert (case.output, case.cause, case.initial, case.expected) == ("GCLK", "clock", 0, expected)
    assert case.state.vector == {"ENA": 0 if rises else 1, "SE": 0, "CLK": 0}


def test_held_probe_watches_the_whole_window(gate_bench):
    case = held_case(gate_bench, "setup", "ENA", {"SE": 0}, False)
    transient, clock_at = constraint_transient(gate_bench, case, 20.0, 80.0, 30.0, 0.72)
    assert transient.window == (pytest.approx(FIRST_EDGE), transient.stop)
    assert clock_at == pytest.approx(FIRST_EDGE + 50.0)


# Default arc of one-edge arcs

def test_composed_default_takes_the_worst_of_both_edges():
    arc = {"pin": "GCLK", "related_pin": "CLK", "timing_type": "combinational", "timing_sense": "positive_unate",
           "tables": ["cell_rise", "rise_transition", "cell_fall", "fall_transition"],
           "default_of": ["combinational_rise", "combinational_fall"]}
    every_of = {("GCLK", "CLK", "combinational_rise"): {"cell_rise": [[[1.0]], [[3.0]]], "rise_transition": [[[2.0]]]},
                ("GCLK", "CLK", "combinational_fall"): {"cell_fall": [[[5.0]], [[4.0]]], "fall_transition": [[[6.0]]]}}
    group = composed_default(arc, every_of, [20.0], [0.72])
    assert group["when"] is None and group["timing_type"] == "combinational"
    assert {name: table["values"] for name, table in group["tables"].items()} == {
        "cell_rise": [[3.0]], "rise_transition": [[2.0]], "cell_fall": [[5.0]], "fall_transition": [[6.0]]}
    del every_of[("GCLK", "CLK", "combinational_fall")]
    with pytest.raises(CharacteriseError, match="no measured combinational_fall"):
        composed_default(arc, every_of, [20.0], [0.72])
    every_of[("GCLK", "CLK", "combinational_fall")] = {"cell_fall": [[[5.0]]]}
    with pytest.raises(CharacteriseError, match="no fall_transition"):
        composed_default(arc, every_of, [20.0], [0.72])


def fake_deck_bench():
    return SimpleNamespace(outputs=["GCLK"], vdd=VDD, storage_nets=lambda state: ["IQ"], node=lambda net: f"xdut.{net}",
                           header=SimpleNamespace(attributes={"slew_lower_threshold_pct_rise": "10.0",
                                                              "slew_upper_threshold_pct_rise": "90.0"}))


def windowed():
    return Transient({"CLK": edge(True, 60.0, 20.0, VDD)}, 1.0, 400.0, window=(50.0, 400.0),
                     measures=(("enter", "when v(GCLK)=0.63 cross=1"),))


def test_window_measures():
    measures = deck.transient_measures(fake_deck_bench(), None, windowed(), 3)
    lines = [meas.line() for key, meas in measures.items() if key[0] in ("least", "greatest", "first")]
    assert lines == ["meas tran xl_gclk_3 min v(GCLK) from=50p to=400p",
                     "meas tran xh_gclk_3 max v(GCLK) from=50p to=400p",
                     "meas tran c_gclk_3 when v(GCLK)=0.35 cross=1"]
    assert measures["check", "IQ"].line() == "meas tran k0_3 find v(xdut.IQ) at=48p"
    assert measures["low", "GCLK"].line() == "meas tran l_gclk_3 when v(GCLK)=0.07 cross=LAST"


def test_results_are_read_back_by_the_names_written():
    bench = fake_deck_bench()
    state = SimpleNamespace(values={"IQ": 1})
    values = {"k0_0": VDD, "f_gclk_0": 0.0, "m_gclk_0": 100e-12, "l_gclk_0": 110e-12, "xl_gclk_0": -0.01,
              "xh_gclk_0": 0.69, "c_gclk_0": 95e-12, "enter_0": 120e-12}
    (result,) = deck.read_results(bench, state, [windowed()], values, "window", Path("unused"))
    assert result.crossing["GCLK"][:2] == pytest.approx((100.0, 110.0)) and result.crossing["GCLK"][2] is None
    assert result.extremes["GCLK"] == (-0.01, 0.69) and result.first["GCLK"] == pytest.approx(95.0)
    assert result.measured == {"enter": 120e-12}

    # a required measure that is missing fails; a storage net off its rail fails
    with pytest.raises(CharacteriseError, match="xh_gclk_0 was not measured"):
        deck.read_results(bench, state, [windowed()], {k: v for k, v in values.items() if k != "xh_gclk_0"},
                          "window", Path("unused"))
    with pytest.raises(CharacteriseError, match="storage net IQ"):
        deck.read_results(bench, state, [windowed()], dict(values, k0_0=0.5 * VDD), "window", Path("unused"))


def test_assemble_writes_the_clock_gate_form():
    slews, loads = [5.0, 20.0], [0.72, 1.44]
    table = {"index_1": slews, "index_2": loads, "values": [[10.0, 11.0], [12.0, 13.0]]}
    delay = {"timing": [{"pin": "GCLK", "related_pin": "CLK", "timing_type": "combinational",
                         "timing_sense": "positive_unate", "when": None,
                         "tables": {name: table for name in ("cell_rise", "rise_transition", "cell_fall",
                                                             "fall_transition")}}],
             "max_capacitance": loads[-1]}
    pins = {pin: {"capacitance": 0.5, "rise_capacitance": 0.5, "fall_capacitance": 0.4,
                  "rise_capacitance_range": [0.45, 0.5], "fall_capacitance_range": [0.38, 0.4]}
            for pin in ("ENA", "SE", "CLK")}
    made = [{"cell": ICG, "corner": CORNER, "task": task, "timing": []} for task in TASKS]
    made[TASKS.index("delay")].update(delay)
    made[TASKS.index("capacitance")] = {"cell": ICG, "corner": CORNER, "task": "capacitance", "pins": pins}
    made[TASKS.index("leakage")] = {"cell": ICG, "corner": CORNER, "task": "leakage", "leakage": [
        {"state": {"ENA": 0, "SE": 0, "CLK": 0, "GCLK": 0}, "power_nw": 0.2},
        {"state": {"ENA": 1, "SE": 0, "CLK": 1, "GCLK": 1}, "power_nw": 0.3}]}
    cell = assemble.assemble(ICG, CORNER, made)
    assert cell["leakage"][1] == {"value": 300.0, "when": "ENA * !SE * CLK * GCLK"}
    assert cell["cell_leakage_power"] == 250.0
    assert cell["cell_attributes"] == {"clock_gating_integrated_cell": "latch_posedge_precontrol"}
    assert cell["storage"] == [{"group": "statetable", "variables": ["CLK ENA SE", "IQ"],
                                "attributes": {"table": "L L L : - : L, L L H : - : H, L H - : - : H, H - - : - : N"}}]
    by_name = {pin["name"]: pin for pin in cell["pins"]}
    assert by_name["GCLK"]["state_function"] == "(CLK * IQ)" and "function" not in by_name["GCLK"]
    assert by_name["IQ"] == {"name": "IQ", "direction": "internal", "internal_node": "IQ"}
    assert cell["pin_attributes"]["SE"] == {"clock_gate_test_pin": True}
    text = liberty.write_cell(kit.read_header(kit.liberty_path(CORNER)), cell, "rudas_tt")
    assert "clock_gating_integrated_cell : latch_posedge_precontrol;" in text
    assert "cell_leakage_power : 250;" in text and 'when : "!ENA * !SE * !CLK * !GCLK";' in text


def test_a_followed_pulse_is_judged_at_the_lightest_load_only():
    bench = Bench("ICGx1_ASAP7_75t_R", "tt")
    loads = grid(bench, "delay")[1]
    through = SimpleNamespace(through=True)
    stored = SimpleNamespace(through=False)
    assert pulse_loads(bench, through) == [loads[0]]
    assert pulse_loads(bench, stored) == [loads[0], loads[len(loads) // 2]]
    assert pulse_loads(bench) == [loads[0], loads[len(loads) // 2]]


def delay_step_check(monkeypatch, figures, points=((40.0, 5.76),)):
    """figures: step to one (delay, transition) pair, or to one pair a point."""
    def measure_points(bench, case, asked, folder, step):
        found = figures[step]
        return [found] if len(asked) == 1 else found
    monkeypatch.setattr("rudas.measure.delay.measure_points", measure_points)
    return step_check(SimpleNamespace(cell_name=CELL), {}, list(points), Path("unused"))


def test_delay_step_check_keeps_2ps(monkeypatch):
    record = delay_step_check(monkeypatch, {1.0: (50.0, 30.0), 5.0: (50.0, 30.21), 2.0: (50.19, 29.81)})
    assert record["step"] == 2.0 and "figures_0.5ps" not in record


@pytest.mark.parametrize("finest, last, step", [
    ((50.19, 29.81), None, 1.0),
    ((50.0, 30.21), (50.0, 30.4), 0.5), ((50.0, 30.21), (50.0, 30.02), 0.5),
    ((50.0, 30.21), (50.0, 30.42), None), ((49.79, 30.0), (49.58, 30.0), None)])
def test_delay_step_check_last_resort(monkeypatch, finest, last, step):
    figures = {1.0: (50.0, 30.0), 5.0: (50.0, 30.21), 2.0: (50.21, 30.0), 0.5: finest, 0.25: last}
    if step is None:
        with pytest.raises(CharacteriseError, match="no step"):
            delay_step_check(monkeypatch, figures)
    else:
        assert delay_step_check(monkeypatch, figures)["step"] == step


CHECK_POINTS = ((40.0, 5.76), (5.0, 0.72), (5.0, 46.08), (320.0, 0.72), (320.0, 46.08))


def corner_figures(centre, corner, at=3):
    """One (delay, transition) pair a check point: all as the centre but the point at `at`."""
    return [corner if index == at else centre for index in range(len(CHECK_POINTS))]


def test_delay_step_check_holds_a_step_at_every_point(monkeypatch):
    # 5 ps agrees at the centre and misses by 0.21 ps at one corner: 2 ps, within 0.2 ps there, is taken
    figures = {1.0: corner_figures((50.0, 30.0), (60.0, 40.0)),
               5.0: corner_figures((50.0, 30.0), (60.0, 40.21)),
               2.0: corner_figures((50.1, 30.1), (60.0, 40.19))}
    record = delay_step_check(monkeypatch, figures, CHECK_POINTS)
    assert record["step"] == 2.0
    assert record["worst_5ps"] == [pytest.approx(0.21), [320.0, 0.72]]


@pytest.mark.parametrize("at", [1, 4])
def test_delay_step_check_names_the_worst_point_in_both_orders(monkeypatch, at):
    other = 4 if at == 1 else 1
    fine = corner_figures((50.0, 30.0), (60.0, 40.0))
    coarse = [list(pair) for pair in fine]
    coarse[at][0] += 0.3
    coarse[other][1] += 0.25
    record = delay_step_check(monkeypatch, {1.0: fine, 5.0: coarse, 2.0: fine}, CHECK_POINTS)
    assert record["step"] == 2.0
    assert record["worst_5ps"] == [pytest.approx(0.3), list(CHECK_POINTS[at])]


def test_delay_step_check_fails_on_a_missing_point(monkeypatch):
    figures = {step: corner_figures((50.0, 30.0), (60.0, 40.0))[:-1] for step in (1.0, 5.0, 2.0, 0.5)}
    with pytest.raises(CharacteriseError, match="results for 5 points"):
        delay_step_check(monkeypatch, figures, CHECK_POINTS)


def test_step_points_are_the_table_in_its_own_order(monkeypatch):
    slews, loads = [5.0, 40.0, 320.0], [0.72, 5.76, 46.08]
    asked = []
    monkeypatch.setattr("rudas.measure.delay.measure_points",
                        lambda bench, case, points, folder, jobs=1, step=5.0: asked.append(points) or
                        [(1.0, 2.0)] * len(points))
    measure_delay(None, {}, slews, loads, Path("unused"))
    assert step_points(slews, loads) == asked[0]
    assert len(asked[0]) == 9

def test_pulse_decks_start_from_the_held_operating_point(tmp_path):
    # uic would leave BSIM-CMG's internal drain and source nodes at 0 V, which drains the floating
    # stack nodes that no pulse edge drives again; the delay decks keep uic
    bench = Bench(CELL, "tt", build=tmp_path / "build")
    state = bench.analysis.states[0]
    arcs = [arc for arc in constraint_arcs(bench.analysis) if arc["timing_type"] == "min_pulse_width"]
    case = pulse_case(bench, "CLK", arcs[0]["minterms"][0]["cases"][0]["state"])
    narrow, _ = pulse_transient(bench, case, 20.0, 60.0, 0.72)
    delay, _ = delay_transient(bench, state, "CLK", 20.0, 0.72, "x")
    # no write cycle is needed to render the decks
    bench.snapshots[id(case.state)] = {}
    bench.snapshots[id(state)] = {}
    pulse_deck = deck.transient_deck(bench, case.state, [narrow], 5.0, "pulse", tmp_path)
    delay_deck = deck.transient_deck(bench, state, [delay], 5.0, "delay", tmp_path)
    assert " uic" in delay_deck and " uic" not in pulse_deck


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_decks_start_from_the_held_operating_point(tmp_path, kind):
    # the write cycle's voltages held through the operating point: .ic on every node, no uic
    bench = Bench(CELL, "tt", build=tmp_path / "build")
    case = constraint_case(bench, kind, "D", {}, False)
    transient, _ = constraint_transient(bench, case, 320.0, 320.0, 40.0, 0.72)
    bench.snapshots[id(case.state)] = {"xdut.N1": 0.45}
    text = deck.transient_deck(bench, case.state, [transient], 5.0, kind, tmp_path)
    assert transient.start == "held"
    assert ".ic v(xdut.N1)=0.45" in text and " uic" not in text and ".nodeset" not in text


def test_settled_start_guides_known_nets_and_leaves_floating_nets_free(tmp_path):
    # the state's own operating point: .nodeset at the rail on each net the switch-level model knows,
    # nothing on a net it leaves floating, no .ic and no uic, and the raised DC iteration limit
    bench = Bench(CELL, "tt", build=tmp_path / "build")
    state = bench.analysis.states[0]
    delay, _ = delay_transient(bench, state, "CLK", 20.0, 0.72, "x")
    settled = Transient(delay.waves, delay.load, delay.stop, start="settled")
    text = deck.transient_deck(bench, state, [settled], 5.0, "settled", tmp_path)
    known = [net for net, value in state.values.items()
             if value in (0, 1) and net not in bench.inputs and net not in ("VDD", "VSS")]
    assert known and ".ic " not in text and " uic" not in text
    assert f".option itl1={deck.SETTLED_ITERATIONS}" in text.splitlines()
    guided = {line.split("=")[0] for line in text.splitlines() if line.startswith(".nodeset ")}
    assert guided == {f".nodeset v({node})" for net in known for node in bench.net_nodes(net)}
    for net in known:
        for node in bench.net_nodes(net):
            assert f".nodeset v({node})={state.values[net] * bench.vdd:g}" in text


def test_one_deck_has_one_start(tmp_path):
    bench = Bench(CELL, "tt", build=tmp_path / "build")
    state = bench.analysis.states[0]
    bench.snapshots[id(state)] = {}
    delay, _ = delay_transient(bench, state, "CLK", 20.0, 0.72, "x")
    held = Transient(delay.waves, delay.load, delay.stop, start="held")
    with pytest.raises(CharacteriseError, match="start from"):
        deck.transient_deck(bench, state, [delay, held], 5.0, "mixed", tmp_path)
    with pytest.raises(CharacteriseError, match="start from"):
        deck.transient_deck(bench, state, [Transient(delay.waves, delay.load, delay.stop, start="cold")], 5.0,
                            "unknown", tmp_path)


@pytest.mark.parametrize("start, failures, outcome", [
    ("settled", 0, [100000]),                  # one run, at the raised limit
    ("settled", 1, "raises"),                  # no second run at another limit
    ("held", 0, [None]),                       # the held start keeps ngspice's own limit
    ("held", 1, "raises"),
])
def test_settled_operating_point_runs_once_at_the_raised_limit(tmp_path, monkeypatch, start, failures, outcome):
    bench = Bench(CELL, "tt", build=tmp_path / "build")
    state = bench.analysis.states[0]
    bench.snapshots[id(state)] = {}
    delay, _ = delay_transient(bench, state, "CLK", 20.0, 0.72, "x")
    transient = Transient(delay.waves, delay.load, delay.stop, start=start)
    limits = []

    def fake_run(render_step, step, folder, **kwargs):
        text = render_step(step)
        limits.append(next((int(line.split("=")[1]) for line in text.splitlines()
                            if line.startswith(".option itl1=")), None))
        if len(limits) <= failures:
            raise spice.TimestepError("timestep too small")
        return {}

    monkeypatch.setattr(spice, "run_with_retry", fake_run)
    monkeypatch.setattr(deck, "read_results", lambda *args: ["read"])
    if outcome == "raises":
        with pytest.raises(spice.TimestepError):
            bench.simulate(state, [transient], tmp_path / "runs", "retry")
        assert len(limits) == 1
    else:
        assert bench.simulate(state, [transient], tmp_path / "runs", "retry") == ["read"]
        assert limits == outcome
