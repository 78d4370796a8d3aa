import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from rudas import spice
from rudas.measure import latch
from rudas.measure.bench import Bench
from rudas.measure.common import FINE_STEP, MAX_STEP, RESOLUTION, CharacteriseError, NotBuiltError
from rudas.measure.constraint import constraint_case, measure_constraint
from rudas.measure.latch import band_level, probe_passes, settles

VDD = 0.7
PS = 1e-12
CASES = Path(__file__).parent / "cases" / "latch"
LATCHES = {"DLLx1_ASAP7_75t_R": 0, "DHLx1_ASAP7_75t_R": 1}      # cell: level at which it is open


def measured(final, middle=None, enter=None, leave="same"):
    """Fake measures of the observed net; times in ps, as ngspice prints them in s."""
    if leave == "same":
        leave = enter
    return {"final": final, "middle": None if middle is None else middle * PS,
            "enter": None if enter is None else enter * PS, "leave": None if leave is None else leave * PS}


# Band

def test_band_level():
    assert band_level(VDD, 1) == pytest.approx(0.63)
    assert band_level(VDD, 0) == pytest.approx(0.07)


# Setup: delay from the data edge within 10 % of the relaxed one

def test_setup_delay_limit():
    # 1.10 x 20 ps after the data edge at 100 ps
    assert probe_passes(VDD, measured(VDD, 122.0, 125.0), 1, 0, 100.0, 20.0)
    assert not probe_passes(VDD, measured(VDD, 122.01, 125.0), 1, 0, 100.0, 20.0)


@pytest.mark.parametrize("expected", [0, 1])
def test_final_limit(expected):
    rail = VDD * expected
    inward = 1 - 2 * expected
    for initial in (0, 1):
        enter = None if initial == expected else 125.0
        assert settles(VDD, measured(rail + inward * 0.099 * VDD, 118.0, enter), expected, initial)
        assert not settles(VDD, measured(rail + inward * 0.101 * VDD, 118.0, enter), expected, initial)


def test_moving_net_that_leaves_the_band_after_closing_fails():
    assert settles(VDD, measured(VDD, 118.0, 125.0, 125.0), 1, 0)
    assert not settles(VDD, measured(VDD, 118.0, 125.0, 181.0), 1, 0)


@pytest.mark.parametrize("middle, enter", [(None, 125.0), (118.0, None), (None, None)])
def test_setup_missing_crossing_fails(middle, enter):
    assert not probe_passes(VDD, measured(VDD, middle, enter), 1, 0, 100.0, 20.0)


# Hold: the held value with a glitch below 10 % of VDD

@pytest.mark.parametrize("expected", [0, 1])
def test_hold_glitch(expected):
    rail = VDD * expected
    assert probe_passes(VDD, measured(rail), expected, expected)
    # a glitch past 10 % of VDD crosses the band level twice and comes back
    assert not probe_passes(VDD, measured(rail, None, 140.0, 152.0), expected, expected)


def test_held_net_with_a_crossing_at_its_middle_still_needs_the_band():
    assert not probe_passes(VDD, measured(0.0, 150.0, 140.0, 160.0), 0, 0)


# Garbled measures

@pytest.mark.parametrize("given", [
    {"final": VDD, "middle": None, "enter": None},
    {"final": None, "middle": None, "enter": None, "leave": None},
    {"final": float("nan"), "middle": None, "enter": None, "leave": None},
    {"final": VDD, "middle": "1.2e-10", "enter": None, "leave": None},
    {"final": VDD, "middle": True, "enter": None, "leave": None},
    {"final": VDD, "middle": None, "enter": 1.2e-10, "leave": None},
    {"final": 7.0, "middle": None, "enter": None, "leave": None},
    None,
])
def test_garbled_measures_raise(given):
    with pytest.raises(CharacteriseError):
        probe_passes(VDD, given, 1, 1)


# Cases and transients from the switch-level machine

@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return {cell: Bench(cell, "tt", build=build) for cell in LATCHES}


@pytest.mark.parametrize("cell", LATCHES)
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rises", [True, False])
def test_case_from_the_machine(benches, cell, kind, rises):
    case = constraint_case(benches[cell], kind, "D", {}, rises)
    before = 0 if rises else 1
    assert isinstance(case, latch.LatchConstraintCase)
    assert case.state.vector == {"CLK": LATCHES[cell], "D": before}
    assert case.active == 1 - LATCHES[cell]
    assert case.initial == before
    assert case.expected == (1 - before if kind == "setup" else before)
    assert case.cause == "data" and case.output == "Q"


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rises", [True, False])
def test_reference_delay_on_every_moving_net(tmp_path, kind, rises):
    # ICGx1 with SE low: GCLK rises with CLK after the latch closes on ENA at 1, so ENA's falling hold
    # moves GCLK (caused by the clock) and is timed against its relaxed delay as setup is; a net that
    # is held has no reference delay
    bench = Bench("ICGx1_ASAP7_75t_R", "tt", build=tmp_path)
    case = latch.constraint_case(bench, kind, "ENA", {"SE": 0}, rises)
    moving = (kind == "setup") == rises
    assert case.moves == moving
    assert latch.needs_reference(case) == moving
    if kind == "hold" and moving:
        assert (case.initial, case.expected, case.cause) == (0, 1, "clock")


def test_case_under_a_side_state_no_state_has(benches):
    with pytest.raises(NotBuiltError):
        latch.constraint_case(benches["DLLx1_ASAP7_75t_R"], "setup", "D", {"CLK": 1}, True)


def test_case_of_an_unknown_kind(benches):
    with pytest.raises(CharacteriseError, match="no removal"):
        latch.constraint_case(benches["DLLx1_ASAP7_75t_R"], "removal", "D", {}, True)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_transient_offset_and_closing_edge(benches, kind):
    bench = benches["DHLx1_ASAP7_75t_R"]
    case = constraint_case(bench, kind, "D", {}, True)
    transient, cause_at = latch.closing_transient(bench, case, 20.0, 80.0, 7.5, 0.72)
    clock, data = transient.waves["CLK"], transient.waves["D"]
    assert (clock.v0, clock.v2) == (VDD, 0.0)
    assert (data.v0, data.v2) == (0.0, VDD)
    clock_at, data_at = (clock.t1 + clock.t2) / 2, (data.t1 + data.t2) / 2
    assert cause_at == pytest.approx(data_at)
    assert (clock_at - data_at if kind == "setup" else data_at - clock_at) == pytest.approx(7.5)
    names = [name for name, _ in transient.measures]
    # a held net is also watched for its least and greatest voltage, from the first input move
    held = [] if case.moves else ["least", "greatest"]
    assert names == list(latch.OBSERVED) + held
    for name, text in transient.measures[len(latch.OBSERVED):]:
        assert text.endswith(f"from={spice.format_value(min(clock.t1, data.t1) * 1e-12)} "
                             f"to={spice.format_value((transient.stop - 1.0) * 1e-12)}")
    band = spice.format_value(band_level(VDD, case.expected))
    assert dict(transient.measures)["enter"] == f"when v(Q)={band} cross=1"


# The measures in ngspice on a driven node

def run_wave(tmp_path, points, expected, stop=300.0):
    fake = SimpleNamespace(node=lambda net: net, vdd=VDD)
    # a net that ends where it started is held, and is also watched for its extremes from 50 ps on
    case = SimpleNamespace(output="Q", expected=expected, moves=points[0][1] != VDD * expected)
    measures = latch.observed_measures(fake, case, stop, 50.0)
    runs = [f"meas tran {name} {text}" for name, text in measures]
    names = [name for name, _ in measures]
    deck = spice.render((CASES / "observed.sp").read_text(), {
        "WAVE": " ".join(f"{t * PS!r} {v!r}" for t, v in points), "STOP": stop * PS, "RUNS": "\n".join(runs)})
    values = spice.Ngspice(cache=tmp_path / "cache").run(deck, tmp_path / "run", optional=names)
    return {name: values.get(name) for name in names}


@pytest.mark.spice
@pytest.mark.parametrize("height, passes", [(0.099, True), (0.101, False)])
def test_glitch_in_ngspice(tmp_path, height, passes):
    wave = [(0, 0.0), (100, 0.0), (110, height * VDD), (120, 0.0)]
    found = run_wave(tmp_path, wave, 0)
    assert probe_passes(VDD, found, 0, 0) is passes
    # the root finder's margin of the same run: log(70 mV / the glitch's height), its sign the rule's
    assert found["greatest"] == pytest.approx(height * VDD, abs=1e-4)
    margin = latch.held_margin(VDD, found, 0, 0)
    assert (margin >= 0) is passes and margin == pytest.approx(math.log(0.1 / height), abs=2e-3)


@pytest.mark.spice
@pytest.mark.parametrize("dip, passes", [(0.099, True), (0.101, False)])
def test_dip_after_arrival_in_ngspice(tmp_path, dip, passes):
    wave = [(0, 0.0), (100, 0.0), (120, VDD), (180, VDD), (190, VDD * (1 - dip)), (200, VDD)]
    found = run_wave(tmp_path, wave, 1)
    assert found["middle"] / PS == pytest.approx(110.0, abs=0.01)
    assert probe_passes(VDD, found, 1, 0, 100.0, 10.0 / 1.1) is passes


# Setup and hold at one point against a second bisection at 0.05 ps and a 1 ps step

@pytest.mark.spice
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rises", [True, False])
def test_constraint_against_finer_bisection(benches, tmp_path, kind, rises):
    bench = benches["DLLx1_ASAP7_75t_R"]
    case = constraint_case(bench, kind, "D", {}, rises)
    found = {}
    for resolution, step in ((RESOLUTION, MAX_STEP), (0.05, FINE_STEP)):
        table, _ = measure_constraint(bench, case, [20.0], [80.0], tmp_path / f"{resolution:g}",
                                                   resolution=resolution, step=step)
        found[resolution] = table[0][0]
    assert abs(found[0.05] - found[RESOLUTION]) <= 1.0, found
