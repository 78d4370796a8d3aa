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
def eight_points(bench, tmp_path_factory):
    """Both tolerances at the corners, edge middles and centre of the grid, run once for both
    tests, as each run at 1 pA takes seconds on this cell. The corner of the slowest ramp and the
    heaviest load is left out: at 1 pA its one transient ran for 300 s, 25 times the other eight
    together, and it moved by 0.008 ps, inside both bounds."""
    slews, loads = grid(bench, "delay")
    points = [(slew, load) for slew in (slews[0], slews[3], slews[-1]) for load in (loads[0], loads[3], loads[-1])
              if (slew, load) != (slews[-1], loads[-1])]
    return both_tolerances(bench, tmp_path_factory.mktemp("tolerance"), points)


def test_tolerance_within_the_step_tolerance(eight_points):
    assert len(eight_points) == 8
    for point, (difference, these, those) in eight_points.items():
        assert difference <= STEP_TOLERANCE, (point, these, those)


TOLERANCE_MISS = ("at 5 ps and 0.72 fF the 100 pA tolerance moves the CLK to QN rise transition by 0.087 ps "
                  "(18.0650 against 18.1517 ps at 1 pA); over the eight points the worst move is 0.157 ps, the "
                  "transition at 5 ps and 5.76 fF (42.9772 against 43.1341 ps), and 10 pA moves them as much")


@pytest.mark.xfail(strict=True, reason=TOLERANCE_MISS)
def test_tolerance_within_a_tenth_of_the_step_tolerance(bench, eight_points):
    slews, loads = grid(bench, "delay")
    for point in [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0])]:
        difference, these, those = eight_points[point]
        assert difference <= CLOSE, (point, these, those)
