"""The current tolerance of the decks (ABSTOL) against ngspice's default of 1 pA, on
SDFHx2's CLK to QN delay, the cell whose decks the default slowed by about 20 times."""

import pytest


from rudas.measure.bench import Bench
from rudas.measure.common import MAX_STEP, STEP_TOLERANCE, grid
from rudas.measure.delay import delay_arcs, measure_points

pytestmark = pytest.mark.spice

CELL = "SDFHx2_ASAP7_75t_R"
DEFAULT_ABSTOL = 1e-12
CLOSE = 0.02                     # ps: a tenth of the step check's tolerance


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return Bench(CELL, "tt", build=tmp_path_factory.mktemp("build"))


def both_tolerances(bench, folder, points):
    arc = next(arc for arc in delay_arcs(bench.analysis) if arc["related_pin"] == "CLK")
    case = dict(arc["minterms"][0]["cases"][0], output=arc["pin"])
    used = measure_points(bench, case, points, folder / "used", step=MAX_STEP)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr("rudas.measure.bench.ABSTOL", DEFAULT_ABSTOL)
        default = measure_points(bench, case, points, folder / "default", step=MAX_STEP)
    return {point: (max(abs(a - b) for a, b in zip(these, those)), these, those)
            for point, these, those in zip(points, used, default)}


@pytest.fixture(scope="module")
def nine_points(bench, tmp_path_factory):
    """Both tolerances at the corners, edge middles and centre of the grid, run once for both
    tests, as each run at 1 pA takes seconds on this cell."""
    slews, loads = grid(bench, "delay")
    points = [(slew, load) for slew in (slews[0], slews[3], slews[-1]) for load in (loads[0], loads[3], loads[-1])]
    return both_tolerances(bench, tmp_path_factory.mktemp("tolerance"), points)


def test_tolerance_within_the_step_tolerance(nine_points):
    assert len(nine_points) == 9
    for point, (difference, these, those) in nine_points.items():
        assert difference <= STEP_TOLERANCE, (point, these, those)


TOLERANCE_MISS = ("at 320 ps and 46.08 fF the 100 pA tolerance moves the CLK to QN transition by 0.0202 ps "
                  "(215.3751 against 215.3597 ps at 1 pA); over nine points the worst move is 0.089 ps, as "
                  "large at 10 pA, so it comes from the time points ngspice picks and not from Newton's stop")


@pytest.mark.xfail(strict=True, reason=TOLERANCE_MISS)
def test_tolerance_within_a_tenth_of_the_step_tolerance(bench, nine_points):
    slews, loads = grid(bench, "delay")
    for point in [(slews[0], loads[0]), (slews[-1], loads[-1])]:
        difference, these, those = nine_points[point]
        assert difference <= CLOSE, (point, these, those)
