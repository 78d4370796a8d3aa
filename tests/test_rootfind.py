import math
from types import SimpleNamespace

import pytest

from rudas.bisect import bisect
from rudas.measure.common import CharacteriseError
from rudas.measure.probe import (EXCESS_FLOOR, excess_margin, glitch_margin, holds, predicted, probe_passes, push_out_margin,
                                 search_points, seeded_waves)
from rudas.measure.waves import Result
from rudas.rootfind import RootError, solve, solve_many

RESOLUTION = 0.2


def counted(measure):
    calls = []

    def probe(value):
        calls.append(value)
        return measure(value)
    return probe, calls


# Convergence

@pytest.mark.parametrize("root", [3.3, -41.7, 97.05])
def test_smooth_measure_converges_within_the_resolution_in_eight_probes(root):
    # log of a push-out that grows tenfold every 2 ps toward the limit
    probe, calls = counted(lambda x: (x - root) * math.log(10) / 2)
    value, probes = solve(probe, root - 8.0, root + 5.0, RESOLUTION)
    assert root <= value <= root + RESOLUTION and probes == len(calls) <= 8


def test_smooth_measure_passes_below_the_root_with_pass_above_false():
    value, probes = solve(lambda x: 2.7 - x, -10.0, 10.0, RESOLUTION, pass_above=False)
    assert 2.7 - RESOLUTION <= value <= 2.7 and probes <= 8


def test_step_measure_falls_back_to_bisection_and_ends_within_the_resolution():
    # a margin that jumps from -5 to +0.01: false position alone would crawl from the pass end
    probe, calls = counted(lambda x: 0.01 if x >= 12.34 else -5.0)
    value, probes = solve(probe, -100.0, 200.0, RESOLUTION)
    assert 12.34 <= value <= 12.34 + RESOLUTION
    found, bisected = bisect(lambda x: x >= 12.34, -100.0, 200.0, RESOLUTION)
    assert probes <= bisected + 2


def test_fail_probe_inside_the_bracket_lies_beyond_the_limit():
    # the cell fails outright below 8 ps and has a margin above it, with the root at 9.5 ps
    def measure(x):
        if x < 8.0:
            return None
        return math.log(2.0) - math.log(max(2.0 * math.exp((9.5 - x) / 1.5), 0.02))
    value, _ = solve(measure, -75.0, 225.0, RESOLUTION)
    assert 9.5 <= value <= 9.5 + RESOLUTION


def test_fail_end_without_a_margin_takes_the_secant_through_two_pass_points():
    # the cell fails outright below 8 ps: the ends' pass margin alone says nothing, and after one
    # bisection step the secant through the two pass points lands on the root
    value, probes = solve(lambda x: (x - 9.5) * 0.5 if x >= 8.0 else None, -12.0, 32.0, 0.5)
    _, bisected = bisect(lambda x: x >= 9.5, -12.0, 32.0, 0.5)
    assert 9.5 <= value <= 10.0 and probes == 5 and bisected == 9


def test_fail_probe_at_the_end_that_should_pass_raises():
    with pytest.raises(RootError, match="passes at the end that should fail"):
        solve_many(lambda points: [1.0 if value < 0 else None for _, value in points], [(-1.0, 1.0)], RESOLUTION)


def test_bracket_that_does_not_straddle_doubles_until_it_does():
    probe, calls = counted(lambda x: x - 37.0)
    value, _ = solve(probe, 0.0, 4.0, RESOLUTION)
    assert 37.0 <= value <= 37.0 + RESOLUTION
    # widened upward from 4 by 4, 8, 16 and 32 ps, as bisection widens, and 64 straddles
    assert calls[2:6] == [8.0, 16.0, 32.0, 64.0]


@pytest.mark.parametrize("margin", [-1.0, 1.0])
def test_bracket_that_never_straddles_raises_after_six_doublings(margin):
    probe, calls = counted(lambda x: margin)
    with pytest.raises(RootError, match="after widening 6 times"):
        solve(probe, 0.0, 1.0, RESOLUTION)
    assert len(calls) == 2 + 6


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), "0.3", True])
def test_garbled_margin_fails_the_search(garbled):
    with pytest.raises(RootError, match="margin reads"):
        solve(lambda x: garbled if x > 5 else -1.0, 0.0, 10.0, RESOLUTION)


def test_wrong_count_of_answers_fails():
    with pytest.raises(RootError, match="answers for"):
        solve_many(lambda points: [1.0], [(0.0, 1.0), (0.0, 2.0)], RESOLUTION)


@pytest.mark.parametrize("bracket", [(1.0, 1.0), (2.0, 1.0), (float("nan"), 1.0)])
def test_bad_bracket_fails(bracket):
    with pytest.raises(RootError, match="bad bracket"):
        solve(lambda x: x, *bracket, RESOLUTION)


def test_searches_advance_together_one_probe_each_a_round():
    rounds = []

    def probe(points):
        rounds.append([index for index, _ in points])
        return [value - (1.0, 20.0)[index] for index, value in points]
    values, probes = solve_many(probe, [(-10.0, 10.0), (15.0, 30.0)], RESOLUTION)
    assert 1.0 <= values[0] <= 1.0 + RESOLUTION and 20.0 <= values[1] <= 20.0 + RESOLUTION
    assert rounds[0] == [0, 1, 0, 1] and all(sorted(set(found)) == sorted(found) for found in rounds[1:])


# The rules' margins against the pass rules

BENCH = SimpleNamespace(vdd=0.7, cell_name="cell")


def result(final, middle):
    return Result({"QN": final}, {"QN": None if middle is None else (middle, middle - 5.0, middle + 5.0)})


@pytest.mark.parametrize("middle", [121.99, 122.0, 122.01, 140.0, 101.0, 90.0])
def test_push_out_margin_agrees_with_the_pass_rule(middle):
    # 1.10 x 20 ps after the edge at 100 ps: the limit is 2 ps of push-out
    found = result(0.7, middle)
    margin = push_out_margin(BENCH, found, "QN", 1, 100.0, 20.0)
    assert (margin >= 0) == probe_passes(BENCH, found, "QN", 1, 100.0, 20.0) == (middle <= 122.0)


def test_push_out_margin_by_hand():
    # 1.5 ps of push-out against the 2 ps limit: log(2 / 1.5); none at all meets the floor
    assert push_out_margin(BENCH, result(0.7, 121.5), "QN", 1, 100.0, 20.0) == pytest.approx(math.log(2 / 1.5))
    assert push_out_margin(BENCH, result(0.7, 119.0), "QN", 1, 100.0, 20.0) == pytest.approx(-math.log(EXCESS_FLOOR))


@pytest.mark.parametrize("final, middle", [(0.0, 110.0), (0.7, None)])
def test_push_out_margin_of_an_outright_fail_is_none(final, middle):
    assert push_out_margin(BENCH, result(final, middle), "QN", 1, 100.0, 20.0) is None


@pytest.mark.parametrize("final", [None, float("nan")])
def test_push_out_margin_of_a_garbled_final_voltage_fails(final):
    with pytest.raises(CharacteriseError, match="final voltage"):
        push_out_margin(BENCH, Result({"QN": final}, {"QN": (110.0, 105.0, 115.0)}), "QN", 1, 100.0, 20.0)


def window(lowest, highest, final):
    return Result({"QN": final}, {"QN": None}, extremes={"QN": (lowest, highest)})


@pytest.mark.parametrize("highest, passes", [(0.0699, True), (0.0701, False), (0.3, False)])
def test_glitch_margin_agrees_with_the_held_rule(highest, passes):
    # RAIL of 0.7 V: the output may come 70 mV off its rail
    found = window(0.0, highest, 0.0)
    assert (glitch_margin(BENCH, found, "QN", 0) >= 0) == holds(BENCH, found, "QN", 0) == passes


def test_glitch_margin_of_an_output_that_flips_is_none_and_garbled_fails():
    assert glitch_margin(BENCH, window(0.0, 0.7, 0.7), "QN", 0) is None
    with pytest.raises(CharacteriseError, match="not numbers"):
        glitch_margin(BENCH, window(0.0, float("nan"), 0.0), "QN", 0)
    with pytest.raises(CharacteriseError, match="no window"):
        glitch_margin(BENCH, Result({"QN": 0.0}, {"QN": None}), "QN", 0)


@pytest.mark.parametrize("excess, limit", [(1.0, 0.0), (1.0, -2.0), (float("nan"), 1.0), (None, 1.0)])
def test_excess_margin_needs_numbers_and_a_positive_limit(excess, limit):
    with pytest.raises(CharacteriseError):
        excess_margin(excess, limit, "test")


# Seeded brackets over a table

def test_prediction_from_a_plane_a_line_and_a_point():
    found = {(0, 0): 10.0, (0, 1): 7.0, (1, 0): 13.0, (0, 2): 5.0}
    assert predicted(found, 1, 1) == (10.0, 1.0)          # 7 + 13 - 10
    assert predicted(found, 0, 3) == (3.0, 4.0)           # 2 x 5 - 7
    assert predicted(found, 2, 0) == (16.0, 4.0)          # 2 x 13 - 10 down the column
    assert predicted(found, 1, 2) == (5.0, 10.0)          # one neighbour above
    assert predicted(found, 3, 3) is None


def test_seeded_waves_find_every_point_of_a_curved_table():
    rows, columns = 4, 5
    truth = {(i, j): 9.0 + 4.0 * i - 2.5 * j + 0.3 * i * j - 0.2 * j * j for i in range(rows) for j in range(columns)}
    waves = []

    def probe(asked):
        waves.append(len(asked))
        return [(value - truth[divmod(index, columns)]) * 1.2 for index, value in asked]
    wide = [(-100.0, 150.0)] * (rows * columns)
    values, probes = seeded_waves(probe, wide, (rows, columns), RESOLUTION,
                                  [str(index) for index in range(rows * columns)])
    for index, value in enumerate(values):
        assert truth[divmod(index, columns)] <= value <= truth[divmod(index, columns)] + RESOLUTION
    # the first point alone from its wide bracket, both ends, then at most four points a round along
    # the anti-diagonals, each from a bracket of a few ps
    assert waves[0] == 2 and max(waves) <= 2 * 4
    assert max(probes[1:]) <= 6


def test_search_points_dispatch():
    truth = [3.0, 5.0, 7.0]

    def probe(asked):
        return [value - truth[index] for index, value in asked]
    pairs = [(5.0, 5.0), (5.0, 10.0), (5.0, 20.0)]
    for search in ("bisect", "root"):
        values, probes = search_points(probe, [200.0] * 3, pairs, RESOLUTION, "test", search=search)
        assert all(t <= v <= t + RESOLUTION for t, v in zip(truth, values)) and len(probes) == 3
    with pytest.raises(CharacteriseError, match="no search named"):
        search_points(probe, [200.0] * 3, pairs, RESOLUTION, "test", search="golden")
    with pytest.raises(CharacteriseError, match="a 2 x 2 table of 3 points"):
        search_points(probe, [200.0] * 3, pairs, RESOLUTION, "test", shape=(2, 2), search="root")


def test_the_rules_comparison_decides_a_margin_on_the_limit():
    # 1.5 ps of excess against a limit computed as 1.4999999999999998: the rule's own comparison
    # (passes) wins over the rounding of the logs
    assert excess_margin(1.5, 1.5 - 2e-16, "test", passes=True) == 0.0
    assert excess_margin(1.5, 1.5, "test", passes=False) < 0
    assert excess_margin(1.0, 2.0, "test", passes=True) == pytest.approx(math.log(2.0))


# The latch's held net

def held(final, least, greatest, enter=None):
    return {"final": final, "middle": None, "enter": enter, "leave": enter, "least": least, "greatest": greatest}


def test_held_margin_by_hand_and_by_the_band_rule():
    from rudas.measure.latch import held_margin, settles
    # 35 mV off the low rail against 70 mV: log 2, and the band never entered
    found = held(0.001, -0.002, 0.035)
    assert held_margin(0.7, found, 0, 0) == pytest.approx(math.log(0.07 / 0.035))
    # a glitch that entered the band: negative, as settles has it
    glitched = held(0.001, -0.002, 0.2, enter=1.5e-10)
    assert not settles(0.7, glitched, 0, 0) and held_margin(0.7, glitched, 0, 0) < 0


def test_held_margin_of_a_net_that_flips_is_none_and_a_garbled_extreme_fails():
    from rudas.measure.latch import held_margin
    assert held_margin(0.7, held(0.69, 0.0, 0.7, enter=1.5e-10), 0, 0) is None
    with pytest.raises(CharacteriseError, match="extremes read"):
        held_margin(0.7, held(0.0, None, 0.01), 0, 0)
    with pytest.raises(CharacteriseError, match="held net only"):
        held_margin(0.7, held(0.0, 0.0, 0.01), 1, 0)
