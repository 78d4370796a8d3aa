from types import SimpleNamespace

import pytest

from rudas import characterise, kit, netlist
from rudas.characterise import Bench, CharacteriseError, Result, Transient, Wave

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
    assert characterise.constant(VDD).start is None
    assert Wave(10, 20, 21, 22, 0.0, VDD, VDD).start == 10
    assert Wave(10, 20, 30, 40, VDD, VDD, 0.0).start == 30


@pytest.mark.parametrize("rising", [True, False])
def test_edge(rising):
    wave = characterise.edge(rising, 100.0, 30.0, VDD)
    assert level(wave, 100.0) == pytest.approx(VDD / 2)
    assert (wave.v0, wave.v1, wave.v2) == ((0.0, VDD, VDD) if rising else (VDD, 0.0, 0.0))
    assert wave.t2 - wave.t1 == pytest.approx(30.0)
    assert wave.start == wave.t1


@pytest.mark.parametrize("start_level", [0, 1])
def test_wide_pulse(start_level):
    wave = characterise.pulse(start_level, 100.0, 180.0, 20.0, VDD)
    far = VDD * (1 - start_level)
    assert (wave.v0, wave.v1, wave.v2) == (VDD * start_level, far, VDD * start_level)
    assert level(wave, 100.0) == pytest.approx(VDD / 2)
    assert level(wave, 180.0) == pytest.approx(VDD / 2)
    assert level(wave, 140.0) == pytest.approx(far)


@pytest.mark.parametrize("start_level", [0, 1])
def test_narrow_pulse_is_a_triangle(start_level):
    # 10 ps wide with a 20 ps ramp: the ramp runs from 90 ps for 15 ps, 3/4 of the swing
    wave = characterise.pulse(start_level, 100.0, 110.0, 20.0, VDD)
    peak = VDD * 0.75 if start_level == 0 else VDD * 0.25
    assert wave.v1 == pytest.approx(peak)
    assert wave.t1 == pytest.approx(90.0) and wave.t2 == pytest.approx(105.0)
    assert wave.t4 == pytest.approx(120.0)
    assert level(wave, 100.0) == pytest.approx(VDD / 2)
    assert level(wave, 110.0) == pytest.approx(VDD / 2, abs=1e-4)


@pytest.mark.parametrize("second", [100.0, 99.0])
def test_pulse_width_not_positive(second):
    with pytest.raises(CharacteriseError):
        characterise.pulse(0, 100.0, second, 20.0, VDD)


# Worst of tables

def test_worst():
    a = [[1.0, 5.0], [3.0, -2.0]]
    b = [[2.0, 4.0], [3.0, -1.0]]
    assert characterise.worst([a, b]) == [[2.0, 5.0], [3.0, -1.0]]
    assert characterise.worst([b, a]) == [[2.0, 5.0], [3.0, -1.0]]


@pytest.mark.parametrize("tables", [[], [[[1.0, 2.0]], [[1.0]]], [[[1.0]], [[1.0], [2.0]]]])
def test_worst_bad_tables(tables):
    with pytest.raises(CharacteriseError):
        characterise.worst(tables)


# Probe pass rule

BENCH = SimpleNamespace(vdd=VDD)


def probe(final, crossing, expected=1, reference_at=64.0, reference=20.0):
    result = Result({"QN": final}, {"QN": crossing})
    return characterise.probe_passes(BENCH, result, "QN", expected, reference_at, reference)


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
    return characterise.edge_figures(BENCH, result, "QN", expected, t50, "test")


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
    made = [{"cell": CELL, "corner": CORNER, "task": task} for task in characterise.TASKS]
    for task, change in changes.items():
        made[characterise.TASKS.index(task)].update(change)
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
    ([], "no delay, setup, hold, pulse, capacitance, recovery, removal, non_seq results"),
    ([part for part in parts() if part["task"] != "non_seq"], "no non_seq results"),
])
def test_assemble_refuses(no_kit, given, match):
    with pytest.raises(CharacteriseError, match=match):
        characterise.assemble(CELL, CORNER, given)


# Check time of the stored state

def test_check_time():
    waves = {"D": characterise.edge(True, 100.0, 20.0, VDD), "CLK": characterise.edge(False, 60.0, 10.0, VDD),
             "SE": characterise.constant(0.0)}
    assert Bench._check_time(Transient(waves, 1.0, 400.0)) == pytest.approx(53.0)
    waves["D"], waves["CLK"] = waves["CLK"], characterise.edge(True, 40.0, 30.0, VDD)
    assert Bench._check_time(Transient(waves, 1.0, 400.0)) == pytest.approx(23.0)


def test_check_time_all_constant():
    waves = {"D": characterise.constant(VDD), "CLK": characterise.constant(0.0)}
    assert Bench._check_time(Transient(waves, 1.0, 400.0)) == pytest.approx(398.0)


# Step check of a bisected figure

def step_values(values):
    return lambda step: values[step]


def test_bisected_step_check_keeps_5ps_inside_tolerance():
    record = characterise.bisected_step_check(step_values({1.0: 10.0, 5.0: 10.2, 2.0: 99.0}), "case")
    assert record["step"] == 5.0 and "value_2ps" not in record


def test_bisected_step_check_falls_back_to_2ps():
    record = characterise.bisected_step_check(step_values({1.0: 10.0, 5.0: 9.79, 2.0: 10.19}), "case")
    assert record["step"] == 2.0 and record["value_5ps"] == 9.79


def test_bisected_step_check_raises_when_no_step_agrees():
    with pytest.raises(CharacteriseError, match="no step"):
        characterise.bisected_step_check(step_values({1.0: 10.0, 5.0: 10.3, 2.0: 10.21}), "case")
